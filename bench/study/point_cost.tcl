# Time point cost of the extracted array

source [file join [file dirname [file dirname [file normalize [info script]]]] spice.tcl]

namespace eval point_cost {
    variable netlist [file join $spice::root build extracted puf_array8x8.spice]
    variable rows 8
    variable columns 8
    variable edge 30e-12
    variable step 5p
    variable sample_seed 1
    variable noise_seed 1

    # Window, noise grid and cell noise current of each corner
    # The grid is the step cap NT of the noise runs. The current is the order of the
    # cell conductance times its noise sigma.
    variable corners {
        tt      {window 2e-9 grid 18e-12 noise 130e-9}
        ss_cold {window 6e-9 grid 112e-12 noise 40e-9}
    }

    # Step cap of the evaluation bench
    variable eval_cap 10e-12

    # Figures read from the rusage block
    variable transient_labels {
        points     {Accepted timepoints}
        rejected   {Rejected timepoints}
        iterations {Transient iterations}
        analysis   {Total analysis time (seconds)}
        tran       {Transient analysis time}
        total      {Total elapsed time (seconds)}
        fill       {Circuit fill-in non-zeroes}
    }
    variable load_labels {
        loading    {Netlist loading time}
        expansion  {Subckt and Param expansion time}
        parsing    {Netlist parsing time}
        iterations {Total iterations}
        analysis   {Total analysis time (seconds)}
        total      {Total elapsed time (seconds)}
    }
}

proc point_cost::seconds {value} {
    return [format %.6g $value]
}

proc point_cost::picoseconds {value} {
    return [format %gp [expr {round($value * 1e12)}]]
}

# Read the load average of the machine
proc point_cost::load {} {
    set handle [open /proc/loadavg]
    set text [read $handle]
    close $handle
    return [lrange $text 0 2]
}

# Draw standard normal samples by Box-Muller
proc point_cost::gaussian {count} {
    set values {}
    while {[llength $values] < $count} {
        set first [expr {rand()}]
        set second [expr {rand()}]
        if {$first <= 0.0} continue
        set radius [expr {sqrt(-2.0 * log($first))}]
        lappend values [expr {$radius * cos(6.283185307179586 * $second)}] \
            [expr {$radius * sin(6.283185307179586 * $second)}]
    }
    return [lrange $values 0 [expr {$count - 1}]]
}

# Write one PWL noise current across every latch
# Each cell gets its own series, drawn in row order from one seed, so every pass
# and every run of the script sees the same noise.
proc point_cost::noise_sources {window grid amplitude} {
    variable rows
    variable columns
    variable noise_seed
    expr {srand($noise_seed)}
    set count [expr {int(ceil($window / $grid - 1e-9)) + 1}]
    set lines {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set points {}
            set index 0
            foreach value [gaussian $count] {
                lappend points [format %.6g [expr {$index * $grid}]] \
                    [format %.5g [expr {$amplitude * $value}]]
                incr index
            }
            lappend lines "IN_${row}_$column xdut.q_${row}_$column xdut.qb_${row}_$column\
                pwl([join $points])"
        }
    }
    return [join $lines \n]
}

# Hold the array in evaluation with RST released from t = 0
proc point_cost::testbench {noise} {
    variable rows
    variable columns
    variable edge
    set lines [list "VDD vdd 0 {vdd}" "VRST rst 0 pwl(0 {vdd} [format %.6g $edge] 0)" \
        "VPRE pre_n 0 0" "VWE we 0 0"]
    for {set row 0} {$row < $rows} {incr row} { lappend lines "VSEL$row sel$row 0 0" }
    for {set column 0} {$column < $columns} {incr column} { lappend lines "VD$column d$column 0 0" }
    lappend lines "XDUT [join [spice::array_pins $rows $columns]] puf_array8x8"
    if {$noise ne ""} { lappend lines $noise }
    return [join $lines \n]
}

# Count the ones and the least split at the end of the window
proc point_cost::outcome {} {
    variable rows
    variable columns
    set lines [list "let last = length(time) - 1" "let stop = time\[last\]" \
        "let split = 10" "let ones = 0"]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set q "v(xdut.q_${row}_$column)\[last\]"
            set qb "v(xdut.qb_${row}_$column)\[last\]"
            lappend lines "let d = abs($q - $qb)" "if d < split" "let split = d" "end" \
                "if $q > $qb" "let ones = ones + 1" "end"
        }
    }
    lappend lines {echo fig stop $&stop} {echo fig split $&split} {echo fig ones $&ones}
    return [join $lines \n]
}

# Read labelled numbers of the rusage block
proc point_cost::usage {text labels deck} {
    set found [dict create]
    foreach line [split $text \n] {
        set mark [string first = $line]
        if {$mark < 0} continue
        set label [string trim [string range $line 0 [expr {$mark - 1}]]]
        set value [string trim [string range $line [expr {$mark + 1}] end]]
        dict set found $label $value
    }
    set figures [dict create]
    dict for {name label} $labels {
        if {![dict exists $found $label]} { error "'$label' is missing from the log of $deck" }
        set value [dict get $found $label]
        if {![string is double -strict $value]} {
            error "'$label' in the log of $deck is not a number: '$value'"
        }
        dict set figures $name [expr {double($value)}]
    }
    return $figures
}

# Run a deck and time it from outside
proc point_cost::run_deck {run deck} {
    puts "  ngspice -b $deck"
    flush stdout
    set start [clock milliseconds]
    set text [spice::run $run $deck]
    dict set result wall [expr {([clock milliseconds] - $start) / 1000.0}]
    dict set result text $text
    return $result
}

# Time the loading of the netlist and models with an operating point
proc point_cost::load_run {run corner pass} {
    variable load_labels
    set deck [spice::deck $run load_$pass "load of puf_array8x8 at $corner" [testbench ""] \
        "op\nrusage all\necho fig ran 1"]
    set result [run_deck $run $deck]
    set text [dict get $result text]
    spice::figures $text ran
    set figures [usage $text $load_labels [file tail $deck]]
    dict set figures wall [dict get $result wall]
    return $figures
}

# Time one evaluation transient over a fixed window
proc point_cost::transient_run {run corner case cap window noise pass} {
    variable step
    variable transient_labels
    set name ${case}_[picoseconds $cap]_$pass
    set deck [spice::deck $run $name "evaluation of puf_array8x8 at $corner, $case" \
        [testbench $noise] \
        "tran $step [seconds $window] 0 [seconds $cap]\nrusage all\n[outcome]\necho fig ran 1"]
    set result [run_deck $run $deck]
    set text [dict get $result text]
    set figures [spice::figures $text {stop split ones ran}]
    if {[dict get $figures stop] < $window * (1 - 1e-9)} {
        error "$name stopped at [dict get $figures stop] s, short of $window s"
    }
    set figures [dict merge $figures [usage $text $transient_labels [file tail $deck]]]
    if {[dict get $figures points] < 2} {
        error "$name accepted [dict get $figures points] time points"
    }
    dict set figures wall [dict get $result wall]
    return $figures
}

proc point_cost::main {argv} {
    variable netlist
    variable corners
    variable eval_cap
    variable sample_seed
    set options [dict create -dir "" -corners {tt ss_cold} -passes 2]
    foreach {key value} $argv {
        if {![dict exists $options $key]} { error "unknown option $key" }
        dict set options $key $value
    }
    set folder [dict get $options -dir]
    if {$folder eq ""} { error "give a run folder with -dir" }
    set passes [dict get $options -passes]
    if {![string is integer -strict $passes] || $passes < 1} { error "-passes must be a positive count" }
    file mkdir $folder
    set folder [file normalize $folder]
    puts "point_cost: load average [load] at start"

    # Copy the netlist before it can be rebuilt
    if {![file readable $netlist]} { error "netlist $netlist is missing" }
    set copy [file join $folder puf_array8x8.spice]
    file copy -force $netlist $copy
    set handle [open $copy]
    set devices [llength [regexp -all -inline -line {^[Xx]\S*\s} [read $handle]]]
    close $handle
    puts "point_cost: copied $netlist with $devices devices"

    # Run every case of every corner, one pass after another
    set loads {}
    set transients {}
    foreach corner [dict get $options -corners] {
        if {![dict exists $corners $corner]} { error "no window is set for corner $corner" }
    }
    for {set pass 1} {$pass <= $passes} {incr pass} {
        foreach corner [dict get $options -corners] {
            set run [spice::setup [list -corner $corner -netlist $copy \
                -dir [file join $folder $corner] -seed $sample_seed]]
            set window [dict get $corners $corner window]
            set grid [dict get $corners $corner grid]
            set noise [noise_sources $window $grid [dict get $corners $corner noise]]

            puts "point_cost: $corner pass $pass, load"
            set figures [load_run $run $corner $pass]
            puts [format "  netlist %.3f s, op %.3f s, total %.3f s" [dict get $figures loading] \
                [dict get $figures analysis] [dict get $figures total]]
            lappend loads [list $corner $pass $figures]

            foreach {case cap source} [list clean $grid "" noise $grid $noise clean $eval_cap ""] {
                puts "point_cost: $corner pass $pass, $case at cap [picoseconds $cap]"
                set figures [transient_run $run $corner $case $cap $window $source $pass]
                puts [format "  %d points, %d iterations, analysis %.3f s, total %.3f s,\
                    %d ones, least split %.3g V" [expr {int([dict get $figures points])}] \
                    [expr {int([dict get $figures iterations])}] [dict get $figures analysis] \
                    [dict get $figures total] [expr {int([dict get $figures ones])}] \
                    [dict get $figures split]]
                lappend transients [list $corner $case [picoseconds $cap] \
                    [format %gn [expr {$window * 1e9}]] $pass $figures]
            }
        }
    }

    # Print the tables
    puts ""
    puts [format "%-8s %-5s %5s %6s %4s %6s %5s %6s %6s %9s %7s %7s %7s %8s %8s" corner case \
        cap window pass points rej iters fill analysis_s tran_s total_s wall_s ms_point tran_ms]
    foreach entry $transients {
        lassign $entry corner case cap window pass figures
        dict with figures {
            puts [format "%-8s %-5s %5s %6s %4d %6d %5d %6d %6d %9.3f %7.3f %7.3f %7.3f %8.2f %8.2f" \
                $corner $case $cap $window $pass [expr {int($points)}] [expr {int($rejected)}] \
                [expr {int($iterations)}] [expr {int($fill)}] $analysis $tran $total $wall \
                [expr {1e3 * $analysis / $points}] [expr {1e3 * $tran / $points}]]
        }
    }
    puts ""
    puts [format "%-8s %4s %9s %8s %7s %6s %6s %7s %7s %7s" corner pass netlist_s expand_s \
        parse_s load_s op_s op_iter total_s wall_s]
    foreach entry $loads {
        lassign $entry corner pass figures
        dict with figures {
            puts [format "%-8s %4d %9.3f %8.3f %7.3f %6.3f %6.3f %7d %7.3f %7.3f" $corner $pass \
                $loading $expansion $parsing [expr {$total - $analysis}] $analysis \
                [expr {int($iterations)}] $total $wall]
        }
    }
    puts ""
    puts "point_cost: load average [load] at end"
}

if {[info script] eq $::argv0} {
    if {[catch {point_cost::main $argv} message]} {
        puts stderr "point_cost failed: $message"
        exit 1
    }
}
