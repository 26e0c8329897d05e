# Balancing current of every cell of the array

set here [file dirname [file normalize [info script]]]
source [file join $here eval.tcl]

namespace eval balance {
    variable rows 8
    variable columns 8

    # Bisection range and halvings: 8 halvings of +-500 nA leave 3.9 nA
    variable span 500e-9
    variable steps 8

    # A pair this far apart at the end of an evaluation is decided, in V
    variable decided 0.1

    # Every evaluation starts from the operating point with RST high and releases
    # it at 0.2 ns, so no stored data has to be erased first.
    variable start reset
    variable width 0.12e-9

    # Step cap of the eval bench
    variable cap 10p
}

# Cells in row-major order, each as {row column}
proc balance::cells {} {
    variable rows
    variable columns
    set cells {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} { lappend cells [list $row $column] }
    }
    return $cells
}

# Bisect every cell's balancing current at once
# decide takes one current a cell and returns one decision a cell, 1 where Q wins.
# A cell whose decision never changes has no flip inside the range, which fails.
proc balance::settle {decide count low high steps} {
    if {![string is double -strict $low] || ![string is double -strict $high] || $low >= $high} {
        error "bisection range $low to $high is not increasing"
    }
    if {![string is integer -strict $steps] || $steps < 1} { error "halvings '$steps' is no positive count" }
    if {![string is integer -strict $count] || $count < 1} { error "cell count '$count' is no positive count" }
    set lows [lrepeat $count $low]
    set highs [lrepeat $count $high]
    set seen [lrepeat $count {}]
    for {set step 0} {$step < $steps} {incr step} {
        set middles [lmap a $lows b $highs { expr {($a + $b) / 2.0} }]
        set decisions [{*}$decide $middles]
        if {[llength $decisions] != $count} {
            error "evaluation [expr {$step + 1}] gave [llength $decisions] decisions for $count cells"
        }
        set index 0
        foreach decision $decisions middle $middles {
            if {$decision ni {0 1}} { error "decision '$decision' of cell $index is neither 0 nor 1" }
            if {$decision} { lset highs $index $middle } else { lset lows $index $middle }
            if {$decision ni [lindex $seen $index]} { lset seen $index end+1 $decision }
            incr index
        }
    }

    # Check that every cell flipped inside the range
    set stuck {}
    set index 0
    foreach decisions $seen {
        if {[llength $decisions] < 2} { lappend stuck "$index ([expr {[lindex $decisions 0] ? "Q" : "QB"}] always)" }
        incr index
    }
    if {[llength $stuck] > 0} {
        error "no flip between [format %.4g $low] and [format %.4g $high] A in cell [join $stuck {, }]"
    }
    return [lmap a $lows b $highs { expr {($a + $b) / 2.0} }]
}

# Largest absolute current and the index of its cell
proc balance::worst {currents} {
    if {[llength $currents] == 0} { error "no balancing current to judge" }
    set worst ""
    set index 0
    foreach current $currents {
        if {![string is double -strict $current]} { error "balancing current '$current' is no number" }
        if {$worst eq "" || abs($current) > abs([lindex $worst 1])} { set worst [list $index $current] }
        incr index
    }
    return $worst
}

# Table of the currents in nA, a line a row
proc balance::map {currents} {
    variable rows
    variable columns
    if {[llength $currents] != $rows * $columns} {
        error "map needs [expr {$rows * $columns}] currents, not [llength $currents]"
    }
    set header row
    for {set column 0} {$column < $columns} {incr column} { append header [format " %8s" c$column] }
    set lines [list $header]
    for {set row 0} {$row < $rows} {incr row} {
        set values [lrange $currents [expr {$row * $columns}] [expr {($row + 1) * $columns - 1}]]
        lappend lines [join [concat [format %3d $row] [lmap value $values { format %8.2f [expr {$value * 1e9}] }]]]
    }
    return [join $lines \n]
}

# Copy of the netlist with a current source into Q of every cell
# The sources sit inside the array's subcircuit, because a deck cannot reach its inner nodes.
proc balance::insert_sources {text} {
    set lines {}
    set placed 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.ends\s+puf_array8x8\s*$} $line]} {
            if {$placed} { error "the netlist holds puf_array8x8 twice" }
            foreach cell [cells] {
                lassign $cell row column
                lappend lines "Ibal_${row}_$column VSS q_${row}_$column dc 0"
            }
            set placed 1
        }
        lappend lines $line
    }
    if {!$placed} { error "the netlist holds no subcircuit puf_array8x8" }
    return [join $lines \n]
}

# Read the end splits that one evaluation printed, one a cell, v(q) - v(qb)
proc balance::read_splits {lines} {
    set values [dict create]
    set stopped ""
    set paused 0
    foreach line $lines {
        # Drop the message of the stop condition's pause
        # ngspice prints the last message of its step control with the pause, which can be a
        # convergence failure that a smaller step already cured, so it is no error there.
        if {[regexp {condition met: stop} $line]} {
            set paused 1
            regsub {doAnalyses:.*$} $line "" line
        } elseif {$paused && [regexp {^\s*doAnalyses:} $line]} {
            set paused 0
            continue
        } elseif {[string trim $line] ne ""} {
            set paused 0
        }
        if {[regexp {^\s*(Error|ERROR)\M} $line] || [regexp -nocase {too many iterations|timestep too small|aborted|failed!\s*$} $line] \
                || [string match "*doAnalyses:*" $line]} {
            error "ngspice reported: [string trim $line]"
        }
        if {[regexp {^time\[last\] = (\S+)$} $line -> value]} {
            if {![string is double -strict $value]} { error "end time '$value' is no number" }
            set stopped $value
            continue
        }
        if {![regexp {^v\(xdut\.(qb?)_(\d+)_(\d+)\)\[last\] = (\S+)$} $line -> node row column value]} continue
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "node $node of cell $row $column has no number: '$value'"
        }
        set key [list $row $column $node]
        if {[dict exists $values $key]} { error "node $node of cell $row $column was printed twice" }
        dict set values $key $value
    }
    if {$stopped eq ""} { error "the evaluation printed no end time" }
    set splits {}
    foreach cell [cells] {
        lassign $cell row column
        foreach node {q qb} {
            if {![dict exists $values [list $row $column $node]]} { error "node $node of cell $row $column was not printed" }
        }
        lappend splits [expr {[dict get $values [list $row $column q]] - [dict get $values [list $row $column qb]]}]
    }
    if {[dict size $values] != 2 * [llength $splits]} { error "the evaluation printed nodes of unknown cells" }
    return [list $stopped $splits]
}

# Decisions from the end splits, 1 where Q wins
proc balance::decisions {splits} {
    variable decided
    set decisions {}
    set index 0
    foreach split $splits {
        if {abs($split) < $decided} {
            error "cell $index is undecided at the end of the evaluation ([format %.3g $split] V)"
        }
        lappend decisions [expr {$split > 0}]
        incr index
    }
    return $decisions
}

# Start one ngspice in pipe mode on the deck, so the netlist is loaded once
proc balance::open_session {run deck} {
    set dir [dict get $run dir]
    set here [pwd]
    cd $dir
    set channel [open |[list ngspice -p $deck 2>@1] r+]
    cd $here
    fconfigure $channel -buffering line
    return [dict create channel $channel count 0 log [open [file rootname $deck].log w]]
}

# Send commands and collect the lines up to a marker of our own
proc balance::send {commands} {
    variable session
    set channel [dict get $session channel]
    dict incr session count
    set marker "balance-done-[dict get $session count]"
    foreach command $commands { puts $channel $command }
    puts $channel "echo $marker"
    set lines {}
    while {1} {
        if {[gets $channel line] < 0} {
            error "ngspice ended before it answered (last line: '[lindex $lines end]')"
        }
        puts [dict get $session log] $line
        if {$line eq $marker} break
        lappend lines $line
    }
    return $lines
}

proc balance::close_session {} {
    variable session
    set channel [dict get $session channel]
    puts $channel quit
    flush $channel
    set status [catch {close $channel} message]
    close [dict get $session log]
    if {$status && [lindex $::errorCode 0] ne "NONE"} { error "ngspice failed at the end: $message" }
}

# Run one noise-free evaluation with a current into Q of every cell
proc balance::evaluate {pulse currents} {
    variable session
    set commands {}
    foreach cell [cells] current $currents {
        lassign $cell row column
        lappend commands "alter i.xdut.ibal_${row}_$column [format %.6e $current]"
    }
    lappend commands "tran 5p [format %.6g [dict get $pulse stop]] 0 [dict get $session cap]" \
        "let last = length(time) - 1" "print time\[last\]"
    foreach cell [cells] {
        lassign $cell row column
        lappend commands "print v(xdut.q_${row}_$column)\[last\] v(xdut.qb_${row}_$column)\[last\]"
    }
    set started [clock milliseconds]
    lassign [read_splits [send $commands]] stopped splits
    dict incr session evaluations
    puts stderr [format "evaluation %d ended at %.3f ns in %.1f s" [dict get $session evaluations] \
        [expr {$stopped * 1e9}] [expr {([clock milliseconds] - $started) / 1000.0}]]
    return [decisions $splits]
}

# Testbench of the eval bench with the current sources in the array
proc balance::prepare {run} {
    variable width
    variable start
    variable decided
    set handle [open [dict get $run netlist]]
    set text [read $handle]
    close $handle
    set netlist [file join [dict get $run dir] balance_netlist.spice]
    set handle [open $netlist w]
    puts $handle [insert_sources $text]
    close $handle
    set vdd [dict get $run vdd]
    set pulse [evaluation::pulse $width]

    # Stop once every pair is decided after RST has fallen
    set deck [file join [dict get $run dir] balance.sp]
    set handle [open $deck w]
    puts $handle "* balancing currents of the array"
    puts $handle ".include [dict get $run header]"
    puts $handle ".include $netlist"
    puts $handle [evaluation::testbench XDUT $width $vdd $start]
    puts $handle ".control"
    puts $handle "set num_threads=1"
    puts $handle "set numdgt=10"
    puts $handle "stop when time > [format %.6g [dict get $pulse fall_end]] when v(least) > $decided"
    puts $handle ".endc"
    puts $handle ".end"
    close $handle
    return [list $deck $pulse]
}

# Balancing current of every cell, in A
proc balance::currents {run cap} {
    variable span
    variable steps
    variable session
    lassign [prepare $run] deck pulse
    set session [open_session $run $deck]
    dict set session cap $cap
    dict set session evaluations 0
    set status [catch {
        set result [settle [list balance::evaluate $pulse] [llength [cells]] -$span $span $steps]
    } message options]
    catch {close_session}
    if {$status} { return -options $options $message }
    return $result
}

proc balance::main {argv} {
    variable span
    variable steps
    variable start
    variable width
    set rest {}
    set cap [set [namespace current]::cap]
    foreach {key value} $argv {
        switch -- $key {
            -span { set span $value }
            -steps { set steps $value }
            -cap { set cap $value }
            -start {
                set start $value
                if {$start eq "stored"} { set width $evaluation::width }
            }
            default { lappend rest $key $value }
        }
    }
    set run [spice::setup $rest]
    set started [clock milliseconds]
    puts stderr "balance bench at [dict get $run corner], +-[format %.4g [expr {$span * 1e9}]] nA in $steps halvings"
    set currents [currents $run $cap]

    # Write the map and print the worst cell
    set table [map $currents]
    set handle [open [file join [dict get $run dir] balance_map.txt] w]
    puts $handle "# balancing current into Q in nA, [dict get $run corner]"
    puts $handle $table
    close $handle
    puts stderr $table
    lassign [worst $currents] index current
    lassign [lindex [cells] $index] row column
    puts stderr [format "worst cell row %d column %d, %.2f nA, in %.1f s" $row $column [expr {$current * 1e9}] \
        [expr {([clock milliseconds] - $started) / 1000.0}]]
    spice::report bias_worst_na [expr {abs($current) * 1e9}] %.3f
}

if {[info script] eq $::argv0} {
    if {[catch {balance::main $argv} message]} {
        puts stderr "balance bench failed: $message"
        exit 1
    }
}
