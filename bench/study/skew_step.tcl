#!/usr/bin/env tclsh
# Skew load step against the noise sigma

source [file join [file dirname [info script]] study.tcl]

namespace eval study::skew {
    # Gate loads on Q, width and length in um
    variable loads {
        w150 {0.15 0.13}
        w160 {0.16 0.13}
        w170 {0.17 0.13}
        l140 {0.15 0.14}
    }
    # Loads swapped by one code bit in the difference scheme
    variable pairs {
        w150_w160 {w150 w160}
        w150_w170 {w150 w170}
        w150_l140 {w150 l140}
    }
    variable ideal_load 20e-18
    variable null_range 20e-6
    variable null_steps 28
    variable stop_time 2e-9
    variable samples 40
}

proc study::skew::load_line {name load code {node q} {suffix ""}} {
    lassign $load width length
    set source s$name$suffix
    return "XL$name$suffix $source $node $source 0 sg13_lv_nmos w=${width}u l=${length}u\nVS$name$suffix $source 0 $code"
}

# Gate capacitance of each load at the balance voltage, channel on and off
proc study::skew::capacitance_deck {corner balance} {
    variable loads
    set vdd [lindex [study::corner $corner] 1]
    set body [list "VR r 0 0"]
    set control [list "op"]
    dict for {name load} $loads {
        lassign $load width length
        lappend body \
            "VG$name g$name 0 dc $balance ac 1" \
            "VS$name s$name 0 0" \
            "XL$name s$name g$name s$name 0 sg13_lv_nmos w=${width}u l=${length}u"
    }
    foreach {state code} [list on 0 off $vdd] {
        dict for {name load} $loads {
            lappend control "alter vs$name dc = $code"
        }
        lappend control "ac lin 1 1e8 1e8"
        dict for {name load} $loads {
            lappend control \
                "let c_${state}_$name = real(imag(-i(vg$name))/(2*pi*frequency))" \
                "print c_${state}_$name"
        }
    }
    return [study::cell_deck "skew load capacitance" $corner \
        [join $body \n] [join $control \n]]
}

# One evaluation from R high with a constant current into Q
proc study::skew::evaluation_deck {corner current extra} {
    variable stop_time
    set vdd [lindex [study::corner $corner] 1]
    set body [join [concat \
        [list "VR r 0 pulse($vdd 0 50p 30p 30p 10n 20n)" \
              "INULL 0 q dc $current"] \
        $extra] \n]
    set sample [expr {$stop_time * 0.95}]
    set control [join [list \
        "tran 2p $stop_time" \
        "let difference = v(q) - v(qb)" \
        "meas tran pair_difference find difference at=$sample"] \n]
    return [study::cell_deck "skew evaluation" $corner $body $control]
}

proc study::skew::decide {corner folder kit extra current} {
    set text [study::run_deck $folder evaluation \
        [evaluation_deck $corner $current $extra] $kit]
    set figures [study::parse_figures $text pair_difference evaluation.log]
    set vdd [lindex [study::corner $corner] 1]
    return [study::decision [dict get $figures pair_difference] [expr {$vdd / 2.0}]]
}

# Current into Q at which the decision changes sign
proc study::skew::null {corner folder kit extra} {
    variable null_range
    variable null_steps
    return [study::bisect [list study::skew::decide $corner $folder $kit $extra] \
        -$null_range $null_range $null_steps]
}

# Mismatch of the swapped pair, each sample its own pair of devices
proc study::skew::mismatch_deck {corner balance pair} {
    variable loads
    variable samples
    set vdd [lindex [study::corner $corner] 1]
    lassign [study::corner $corner] section
    lassign $pair first second
    lassign [dict get $loads $first] first_width first_length
    lassign [dict get $loads $second] second_width second_length
    set body [list "VR r 0 0" "VSA sa 0 0" "VSB sb 0 $vdd"]
    for {set index 0} {$index < $samples} {incr index} {
        lappend body \
            "VGA$index ga$index 0 dc $balance ac 1" \
            "XA$index sa ga$index sa 0 sg13_lv_nmos w=${first_width}u l=${first_length}u" \
            "VGB$index gb$index 0 dc $balance ac 1" \
            "XB$index sb gb$index sb 0 sg13_lv_nmos w=${second_width}u l=${second_length}u"
    }
    set control [list "op"]
    foreach {state first_code second_code} [list one 0 $vdd two $vdd 0] {
        lappend control \
            "alter vsa dc = $first_code" \
            "alter vsb dc = $second_code" \
            "ac lin 1 1e8 1e8"
        for {set index 0} {$index < $samples} {incr index} {
            lappend control \
                "let c_${state}_$index = real(imag(-i(vga$index)-i(vgb$index))/(2*pi*frequency))" \
                "print c_${state}_$index"
        }
    }
    set deck [study::cell_deck "skew pair mismatch" $corner \
        [join $body \n] [join $control \n]]
    return [string map [list "cornerMOSlv.lib $section\n" \
        "cornerMOSlv.lib ${section}_mismatch\n"] $deck]
}

proc study::skew::mean_sigma {values} {
    if {[llength $values] < 2} {
        error "need two values or more for a sigma"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + [study::number value $value]}]
    }
    set mean [expr {$sum / [llength $values]}]
    set power 0.0
    foreach value $values {
        set power [expr {$power + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($power / ([llength $values] - 1))}]]
}

proc study::skew::run {corner folder kit point} {
    variable loads
    variable pairs
    variable ideal_load
    variable samples

    set cell [study::read_figures $point \
        {balance c_node c_common g_node sigma_meta}]
    foreach name {balance c_node c_common g_node sigma_meta} {
        study::positive $name [dict get $cell $name]
    }
    set balance [dict get $cell balance]
    set conductance [dict get $cell g_node]
    set noise [dict get $cell sigma_meta]
    set vdd [lindex [study::corner $corner] 1]
    set figures [dict create]

    puts "skew_step: load capacitance at $balance V"
    set names {}
    dict for {name load} $loads {
        lappend names c_on_$name c_off_$name
    }
    set text [study::run_deck $folder capacitance \
        [capacitance_deck $corner $balance] $kit]
    set capacitance [study::parse_figures $text $names capacitance.log]
    set figures [dict merge $figures $capacitance]
    dict for {name load} $loads {
        dict set figures switched_$name [expr {[dict get $capacitance c_on_$name] \
            - [dict get $capacitance c_off_$name]}]
    }

    # Unit that the plan asks for, from the hand formula
    dict set figures unit_target [expr {1.5 * $noise}]
    dict set figures load_target \
        [expr {1.5 * $noise * [dict get $cell c_common] / $balance}]

    # Rise of the balanced pair from R at half swing to 95 percent of balance
    puts "skew_step: rise time of the balanced pair"
    set control [join [list \
        "tran 1p 0.5n" \
        "meas tran rise_time trig v(r) val=[expr {$vdd / 2.0}] fall=1 targ v(q) val=[expr {0.95 * $balance}] rise=1"] \n]
    set body [join [list "VR r 0 pulse($vdd 0 50p 30p 30p 10n 20n)"] \n]
    set text [study::run_deck $folder rise \
        [study::cell_deck "skew rise time" $corner $body $control] $kit]
    set rise [study::positive rise_time \
        [dict get [study::parse_figures $text rise_time rise.log] rise_time]]
    dict set figures rise_time $rise

    puts "skew_step: null without a load"
    dict set figures null_none [null $corner $folder $kit {}]

    puts "skew_step: null with an ideal [expr {$ideal_load * 1e18}] aF on Q"
    set current [null $corner $folder $kit [list "CIDEAL q 0 $ideal_load"]]
    dict set figures null_ideal $current
    dict set figures ideal_shift [expr {$current / $conductance}]
    dict set figures ideal_hand_voltage [expr {$balance * $ideal_load / [dict get $cell c_common]}]
    dict set figures ideal_hand_current [expr {$ideal_load * $balance / $rise}]

    # Step of a single switched load
    foreach {state code} [list on 0 off $vdd] {
        puts "skew_step: null with the w150 load $state"
        dict set figures null_w150_$state [null $corner $folder $kit \
            [list [load_line w150 [dict get $loads w150] $code]]]
    }
    set step [expr {abs([dict get $figures null_w150_on] - [dict get $figures null_w150_off])}]
    dict set figures step_single [expr {$step / $conductance}]
    dict set figures step_single_sigma [expr {$step / $conductance / $noise}]

    # Step of two loads swapped by one code bit
    dict for {pair members} $pairs {
        lassign $members first second
        set nulls {}
        foreach {first_code second_code} [list 0 $vdd $vdd 0] {
            puts "skew_step: null with $first at $first_code V and $second at $second_code V"
            lappend nulls [null $corner $folder $kit [list \
                [load_line $first [dict get $loads $first] $first_code] \
                [load_line $second [dict get $loads $second] $second_code]]]
        }
        set step [expr {abs([lindex $nulls 0] - [lindex $nulls 1])}]
        dict set figures step_$pair [expr {$step / $conductance}]
        dict set figures step_${pair}_sigma [expr {$step / $conductance / $noise}]
        dict set figures swap_$pair [expr {abs([dict get $figures switched_$first] \
            - [dict get $figures switched_$second])}]
    }

    # Spread of the swapped step over device mismatch
    dict for {pair members} $pairs {
        puts "skew_step: mismatch of $pair over $samples device pairs"
        set text [study::run_deck $folder mismatch_$pair \
            [mismatch_deck $corner $balance $members] $kit]
        set names {}
        for {set index 0} {$index < $samples} {incr index} {
            lappend names c_one_$index c_two_$index
        }
        set values [study::parse_figures $text $names mismatch_$pair.log]
        set steps {}
        for {set index 0} {$index < $samples} {incr index} {
            lappend steps [expr {[dict get $values c_one_$index] - [dict get $values c_two_$index]}]
        }
        lassign [mean_sigma $steps] mean sigma
        dict set figures mismatch_${pair}_mean $mean
        dict set figures mismatch_${pair}_sigma $sigma
    }
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set options [study::options skew_step $argv]
    set corner [dict get $options -corner]
    set folder [dict get $options -out]
    set kit [dict get $options -kit]
    set folder [file join $folder $corner]
    set start [clock milliseconds]
    if {[catch {
        study::skew::run $corner $folder $kit [file join $folder point.txt]
    } figures]} {
        puts stderr "skew_step: $figures"
        exit 1
    }
    study::write_figures [file join $folder skew.txt] $figures
    dict for {name value} $figures {
        puts "$name = $value"
    }
    puts "skew_step: wrote [file join $folder skew.txt] in\
        [expr {([clock milliseconds] - $start) / 1000.0}] s"
}
