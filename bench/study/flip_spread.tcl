#!/usr/bin/env tclsh
# Mismatch spread of the flip current

source [file join [file dirname [info script]] study.tcl]
source [file join [file dirname [info script]] skew_step.tcl]
source [file join [file dirname [info script]] cell_point.tcl]

namespace eval study::flip {
    variable samples 40
    variable range 4e-6
    variable steps 20
    variable stop_time 2e-9
}

proc study::flip::mismatch {deck corner} {
    lassign [study::corner $corner] section
    return [string map [list "cornerMOSlv.lib $section\n" \
        "cornerMOSlv.lib ${section}_mismatch\n"] $deck]
}

proc study::flip::nodes {index} {
    if {$index == 0} {
        return {q qb}
    }
    return [list q$index qb$index]
}

# One transient with every sample cell at its own constant current into Q
proc study::flip::evaluation_deck {corner seed currents {alters {}} {section mismatch}} {
    variable stop_time
    set vdd [lindex [study::corner $corner] 1]
    set body [list "VR r 0 pulse($vdd 0 50p 30p 30p 10n 20n)"]
    set control [concat $alters [list "tran 2p $stop_time" "let last = length(time) - 1"]]
    set index 0
    foreach current $currents {
        lassign [nodes $index] q qb
        if {$index > 0} {
            lappend body "X1_$index $q $qb r wl bl blb vdd 0 puf_bitcell"
        }
        lappend body "INULL$index 0 $q dc $current"
        lappend control \
            "let difference = v($q)\[last\] - v($qb)\[last\]" \
            "echo \"eval_difference = \$&difference\""
        incr index
    }
    set deck [study::cell_deck "flip current spread" $corner \
        [join $body \n] [join $control \n] $seed]
    if {$section eq "mismatch"} {
        set deck [mismatch $deck $corner]
    }
    return $deck
}

# Current of each sample cell into its pair with both nodes held at balance.
# The cells come in the same order as in the transient, so each one draws
# the same mismatch.
proc study::flip::static_deck {corner seed balance count} {
    set body [list "VR r 0 0"]
    set control [list "op"]
    for {set index 0} {$index < $count} {incr index} {
        lassign [nodes $index] q qb
        if {$index > 0} {
            lappend body "X1_$index $q $qb r wl bl blb vdd 0 puf_bitcell"
        }
        lappend body "VQ$index $q 0 $balance" "VQB$index $qb 0 $balance"
        lappend control \
            "let current = i(vqb$index) - i(vq$index)" \
            "echo \"static_current = \$&current\""
    }
    return [mismatch [study::cell_deck "static offset spread" $corner \
        [join $body \n] [join $control \n] $seed] $corner]
}

proc study::flip::decisions {corner folder kit seed currents {alters {}} {section mismatch}} {
    set text [study::run_deck $folder flip \
        [evaluation_deck $corner $seed $currents $alters $section] $kit]
    set vdd [lindex [study::corner $corner] 1]
    set signs {}
    foreach difference [study::series $text eval_difference [llength $currents]] {
        lappend signs [study::decision $difference [expr {$vdd / 2.0}]]
    }
    return $signs
}

# Bisect every sample cell at once, one transient a step
proc study::flip::bisect_all {corner folder kit seed count {alters {}} {section mismatch}} {
    variable range
    variable steps
    set low [lrepeat $count -$range]
    set high [lrepeat $count $range]
    set low_signs [decisions $corner $folder $kit $seed $low $alters $section]
    set high_signs [decisions $corner $folder $kit $seed $high $alters $section]
    for {set index 0} {$index < $count} {incr index} {
        if {[lindex $low_signs $index] == [lindex $high_signs $index]} {
            error "sample $index does not change its decision within $range A"
        }
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle {}
        foreach a $low b $high {
            lappend middle [expr {($a + $b) / 2.0}]
        }
        set signs [decisions $corner $folder $kit $seed $middle $alters $section]
        for {set index 0} {$index < $count} {incr index} {
            if {[lindex $signs $index] == [lindex $low_signs $index]} {
                lset low $index [lindex $middle $index]
            } else {
                lset high $index [lindex $middle $index]
            }
        }
    }
    set result {}
    foreach a $low b $high {
        lappend result [expr {($a + $b) / 2.0}]
    }
    return $result
}

proc study::flip::correlation {first second} {
    if {[llength $first] != [llength $second] || [llength $first] < 2} {
        error "correlation needs two lists of equal length, two values or more"
    }
    lassign [study::skew::mean_sigma $first] first_mean first_sigma
    lassign [study::skew::mean_sigma $second] second_mean second_sigma
    if {$first_sigma == 0 || $second_sigma == 0} {
        error "correlation of a constant list"
    }
    set sum 0.0
    foreach a $first b $second {
        set sum [expr {$sum + ($a - $first_mean) * ($b - $second_mean)}]
    }
    return [expr {$sum / ([llength $first] - 1) / $first_sigma / $second_sigma}]
}

# Flip current of each device's threshold step on a cell without mismatch,
# the first cell unchanged and one device stepped in each of the others
proc study::flip::weights {corner folder kit step} {
    set devices $study::point::devices
    set alters {}
    set index 1
    foreach {path type} $devices {
        lappend alters "alter @n.x1_$index.$path.nsg13_lv_$type\[delvto\] = $step"
        incr index
    }
    set count [expr {[llength $devices] / 2 + 1}]
    set flips [bisect_all $corner $folder $kit 1 $count $alters plain]
    set base [lindex $flips 0]
    set weights [dict create]
    set index 1
    foreach {path type} $devices {
        dict set weights $path [expr {([lindex $flips $index] - $base) / $step}]
        incr index
    }
    return $weights
}

proc study::flip::run {corner folder kit point seed} {
    variable samples
    set cell [study::read_figures $point {balance g_node sigma_meta}]
    set conductance [dict get $cell g_node]

    puts "flip_spread: static currents of $samples sample cells"
    set text [study::run_deck $folder static \
        [static_deck $corner $seed [dict get $cell balance] $samples] $kit]
    set static [study::series $text static_current $samples]

    puts "flip_spread: flip currents of $samples sample cells"
    set flips [bisect_all $corner $folder $kit $seed $samples]

    puts "flip_spread: flip current of each device's threshold step"
    set weights [weights $corner $folder $kit 5e-3]
    set names {}
    foreach {path type} $study::point::devices {
        lappend names sigma_vth_[study::point::label $path]
    }
    set sigmas [study::read_figures $point $names]
    set terms {}
    foreach {path type} $study::point::devices {
        lappend terms [list [dict get $weights $path] \
            [dict get $sigmas sigma_vth_[study::point::label $path]]]
    }
    set hand_flip [study::offset_sigma 1.0 $terms]

    lassign [study::skew::mean_sigma $static] static_mean static_sigma
    lassign [study::skew::mean_sigma $flips] flip_mean flip_sigma
    set figures [dict create \
        static_mean $static_mean static_sigma $static_sigma \
        flip_mean $flip_mean flip_sigma $flip_sigma hand_flip_sigma $hand_flip \
        correlation [correlation $static $flips] \
        flip_over_static [expr {$flip_sigma / $static_sigma}] \
        static_offset [expr {$static_sigma / $conductance}] \
        flip_offset [expr {$flip_sigma / $conductance}] \
        flip_ratio_meta [expr {$flip_sigma / $conductance / [dict get $cell sigma_meta]}]]
    dict for {path weight} $weights {
        dict set figures weight_[string map {. _} $path] $weight
    }
    set index 0
    foreach a $static b $flips {
        dict set figures static_$index $a
        dict set figures flip_$index $b
        incr index
    }
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set options [study::options flip_spread $argv {-seed 1}]
    set corner [dict get $options -corner]
    set folder [dict get $options -out]
    set kit [dict get $options -kit]
    set seed [dict get $options -seed]
    set folder [file join $folder $corner]
    set start [clock milliseconds]
    if {[catch {
        study::flip::run $corner $folder $kit [file join $folder point.txt] $seed
    } figures]} {
        puts stderr "flip_spread: $figures"
        exit 1
    }
    study::write_figures [file join $folder flip.txt] $figures
    dict for {name value} $figures {
        if {![regexp {_[0-9]+$} $name]} {
            puts "$name = $value"
        }
    }
    puts "flip_spread: wrote [file join $folder flip.txt] in\
        [expr {([clock milliseconds] - $start) / 1000.0}] s"
}
