# Power-up evaluation of the extracted array

set here [file dirname [file normalize [info script]]]
source [file join $here spice.tcl]

namespace eval evaluation {
    variable rows 8
    variable columns 8

    # RST pulse at the pin, in seconds
    variable start 50e-12
    variable edge 30e-12
    variable width 0.9e-9

    # Length of a run from the RST 50 percent rise
    variable length 12e-9

    # A pair is resolved at this split, in units of vdd
    variable resolved 0.8

    # Step cap of the transient, checked once against a cap five times finer
    variable cap 10p

    # Regeneration time constant of the extracted bit cell at each corner (latch bench)
    variable tau {tt 54e-12 ss_cold 336e-12 ff_hot 27e-12}

    # The hand figure of the cycle regenerates the slowest pair from this split, in units of vdd
    variable anchor 0.1
}

# Times of the RST pulse
proc evaluation::pulse {width} {
    variable start
    variable edge
    variable length
    if {![string is double -strict $width] || $width <= 0} { error "reset width '$width' is not a positive time" }
    set fall [expr {$start + $edge + $width}]
    return [dict create rise_start $start rise [expr {$start + $edge / 2}] \
        fall_start $fall fall [expr {$fall + $edge / 2}] fall_end [expr {$fall + $edge}] \
        stop [expr {$start + $edge / 2 + $length}]]
}

# Stored value of the checkerboard, 1 for v(q) above v(qb)
proc evaluation::stored {row column} {
    return [expr {($row + $column) % 2}]
}

# Storage node probes of every instance, q then qb of each cell in row-major order
proc evaluation::probes {instances} {
    variable rows
    variable columns
    set probes {}
    foreach instance $instances {
        for {set row 0} {$row < $rows} {incr row} {
            for {set column 0} {$column < $columns} {incr column} {
                lappend probes "v($instance.q_${row}_$column)" "v($instance.qb_${row}_$column)"
            }
        }
    }
    return $probes
}

# Fold a list of terms into one balanced min() expression
proc evaluation::least {terms} {
    if {[llength $terms] == 0} { error "no term to take the least of" }
    while {[llength $terms] > 1} {
        set next {}
        foreach {first second} $terms {
            if {$second eq ""} { lappend next $first } else { lappend next "min($first,$second)" }
        }
        set terms $next
    }
    return [lindex $terms 0]
}

# Testbench around one or more instances of the array
# A start from stored data pulses RST, and a start from reset holds RST high from the operating point.
proc evaluation::testbench {instances width vdd {start stored}} {
    variable rows
    variable columns
    variable edge
    if {$start ni {stored reset}} { error "start '$start' is neither stored nor reset" }
    set pulse [pulse $width]
    set lines [list "VDD vdd 0 {vdd}"]

    # Drive RST and hold the other pins
    if {$start eq "stored"} {
        set levels [list 0 0 [dict get $pulse rise_start] 0 [expr {[dict get $pulse rise_start] + $edge}] 1 \
            [dict get $pulse fall_start] 1 [dict get $pulse fall_end] 0]
    } else {
        set levels [list 0 1 [dict get $pulse fall_start] 1 [dict get $pulse fall_end] 0]
    }
    set points {}
    foreach {time level} $levels {
        lappend points [format %.6g $time] [expr {$level ? "{vdd}" : 0}]
    }
    lappend lines "VRST rst 0 pwl([join $points])"
    lappend lines "VPRE pre_n 0 0" "VWE we 0 0"
    for {set row 0} {$row < $rows} {incr row} { lappend lines "VSEL$row sel$row 0 0" }
    for {set column 0} {$column < $columns} {incr column} { lappend lines "VD$column d$column 0 0" }

    # Place the arrays with stored checkerboards
    set terms {}
    foreach instance $instances suffix [suffixes [llength $instances]] {
        lappend lines "$instance [join [spice::array_pins $rows $columns $suffix]] puf_array8x8"
        set conditions {}
        for {set row 0} {$row < $rows} {incr row} {
            for {set column 0} {$column < $columns} {incr column} {
                set q "$instance.q_${row}_$column"
                set qb "$instance.qb_${row}_$column"
                set one [stored $row $column]
                lappend conditions "v($q)=[expr {$one ? $vdd : 0}]" "v($qb)=[expr {$one ? 0 : $vdd}]"
                lappend terms "abs(v($q)-v($qb))"
            }
        }
        if {$start eq "stored"} { lappend lines ".ic [join $conditions]" }
    }

    # Carry the least split of all pairs on one node
    lappend lines "Bleast least 0 V=[least $terms]"
    return [join $lines \n]
}

# Bitline suffixes of the instances, none for a single array
proc evaluation::suffixes {count} {
    if {$count == 1} { return [list ""] }
    set suffixes {}
    for {set index 0} {$index < $count} {incr index} { lappend suffixes [format %c [expr {97 + $index}]] }
    return $suffixes
}

# Control block that stops once every pair is resolved after RST has fallen
proc evaluation::control {pulse vdd cap data probes} {
    variable resolved
    return "stop when time > [format %.6g [dict get $pulse fall_end]] when v(least) > [format %.6g [expr {$resolved * $vdd}]]
tran 5p [format %.6g [dict get $pulse stop]] 0 $cap
rusage time
wrdata $data v(least) v(rst) i(VDD) [join $probes]
echo fig ran 1"
}

# First time at or after a moment when a waveform column reaches a level, interpolated
# A column already at the level at that moment returns the moment itself.
proc evaluation::reached {waves column level from} {
    set index [spice::after $waves $from]
    if {$index >= [llength $waves]} { return "" }
    set value [spice::at $waves $column $from]
    if {$value >= $level} { return $from }
    set previous [list $from $value]
    for {} {$index < [llength $waves]} {incr index} {
        set row [lindex $waves $index]
        lassign $row t
        set value [lindex $row $column]
        if {$value >= $level} {
            lassign $previous t0 v0
            if {$t == $t0} { return $t }
            return [expr {$t0 + ($t - $t0) * ($level - $v0) / ($value - $v0)}]
        }
        set previous [list $t $value]
    }
    return ""
}

# Bits of one instance at the last time point, q above qb reading 1
# The instance's probes start at column first of the waveform rows.
proc evaluation::response {waves first} {
    variable rows
    variable columns
    set last [lindex $waves end]
    set bits ""
    for {set cell 0} {$cell < $rows * $columns} {incr cell} {
        set q [lindex $last [expr {$first + 2 * $cell}]]
        set qb [lindex $last [expr {$first + 2 * $cell + 1}]]
        if {$q eq "" || $qb eq ""} { error "waveforms hold no storage node of cell $cell" }
        append bits [expr {$q > $qb ? 1 : 0}]
    }
    return $bits
}

# Largest split over the pairs of one instance at a time
proc evaluation::residual {waves first time} {
    variable rows
    variable columns
    set largest 0.0
    for {set cell 0} {$cell < $rows * $columns} {incr cell} {
        set split [expr {abs([spice::at $waves [expr {$first + 2 * $cell}] $time] \
            - [spice::at $waves [expr {$first + 2 * $cell + 1}] $time])}]
        if {$split > $largest} { set largest $split }
    }
    return $largest
}

# Charge drawn from the supply between two times, from the current of its source
# A source that delivers charge carries a negative current in ngspice.
proc evaluation::charge {waves column from to} {
    if {$to <= $from} { error "charge window $from to $to is empty" }
    set charge 0.0
    set previous [list $from [spice::at $waves $column $from]]
    set index [spice::after $waves $from]
    for {} {$index < [llength $waves]} {incr index} {
        set row [lindex $waves $index]
        lassign $row t
        if {$t >= $to} break
        if {$t <= [lindex $previous 0]} continue
        set current [lindex $row $column]
        lassign $previous t0 i0
        set charge [expr {$charge - ($t - $t0) * ($i0 + $current) / 2}]
        set previous [list $t $current]
    }
    lassign $previous t0 i0
    set current [spice::at $waves $column $to]
    return [expr {$charge - ($to - $t0) * ($i0 + $current) / 2}]
}

# Slowest pair of one instance and the times it reaches the anchor and the resolved split
# A pair counts from the RST fall, and the anchor is the last crossing before resolution.
proc evaluation::slowest {waves first from vdd} {
    variable rows
    variable columns
    variable resolved
    variable anchor
    set begin [spice::after $waves $from]
    set slowest ""
    for {set cell 0} {$cell < $rows * $columns} {incr cell} {
        set q [expr {$first + 2 * $cell}]
        set low ""
        set previous ""
        set done ""
        for {set index $begin} {$index < [llength $waves]} {incr index} {
            set row [lindex $waves $index]
            set t [lindex $row 0]
            set split [expr {abs([lindex $row $q] - [lindex $row [expr {$q + 1}]])}]
            if {$previous ne ""} {
                lassign $previous t0 split0
                if {$split0 < $anchor * $vdd && $split >= $anchor * $vdd} {
                    set low [expr {$t0 + ($t - $t0) * ($anchor * $vdd - $split0) / ($split - $split0)}]
                }
                if {$split >= $resolved * $vdd} {
                    set done [expr {$t0 + ($t - $t0) * ($resolved * $vdd - $split0) / ($split - $split0)}]
                    break
                }
            }
            set previous [list $t $split]
        }
        if {$done eq "" || $low eq ""} { return [list $cell "" ""] }
        if {$slowest eq "" || $done > [lindex $slowest 2]} { set slowest [list $cell $low $done] }
    }
    return $slowest
}

# Cycle by hand for the slowest pair: the time to its anchor split, then tau ln(resolved/anchor)
proc evaluation::hand_cycle {waves pulse vdd corner} {
    variable tau
    variable resolved
    variable anchor
    if {![dict exists $tau $corner]} { error "no regeneration time constant for corner $corner" }
    lassign [slowest $waves 4 [dict get $pulse fall] $vdd] cell low
    if {$low eq ""} { return [list $cell ""] }
    return [list $cell [expr {$low - [dict get $pulse rise] \
        + [dict get $tau $corner] * log($resolved / $anchor)}]]
}

# Judge one run of one or more instances
# Waveform columns are 1 least, 2 rst, 3 supply current, then the probes.
proc evaluation::judge {waves pulse vdd instances} {
    variable rows
    variable columns
    variable resolved
    variable length
    set rise [dict get $pulse rise]
    set fall [dict get $pulse fall]
    set end [lindex $waves end 0]

    # Find when the last pair resolves
    set finished [reached $waves 1 [expr {$resolved * $vdd}] $fall]
    if {$finished eq ""} {
        if {$end < [dict get $pulse stop] - 1e-15} {
            error "the run ended at $end s, unresolved and before its length"
        }
        set finished [expr {$rise + $length}]
    }

    # Take responses and residuals instance by instance
    set responses {}
    set residual 0.0
    set cells [expr {$rows * $columns}]
    for {set index 0} {$index < $instances} {incr index} {
        set first [expr {4 + 2 * $cells * $index}]
        lappend responses [response $waves $first]
        set residual [expr {max($residual, [residual $waves $first [dict get $pulse fall_start]])}]
    }
    set charge [charge $waves 3 $rise [expr {min($finished, $end)}]]
    return [dict create cycle [expr {$finished - $rise}] responses $responses waves $waves \
        residual $residual energy [expr {$vdd * $charge / ($cells * $instances)}]]
}

# Share of ones in a response
proc evaluation::ones {bits} {
    if {![regexp {^[01]+$} $bits]} { error "response '$bits' is not a string of bits" }
    return [expr {double([regexp -all 1 $bits]) / [string length $bits]}]
}

# Split the bench's own options from the run options
proc evaluation::options {argv} {
    variable width
    variable cap
    set rest {}
    set chosen [dict create width $width cap $cap]
    foreach {key value} $argv {
        switch -- $key {
            -width { dict set chosen width $value }
            -cap { dict set chosen cap $value }
            default { lappend rest $key $value }
        }
    }
    return [list $chosen $rest]
}

# Drop the pause that the stop condition causes, and no other message
proc evaluation::stopped {log} {
    if {![regexp {condition met: stop} $log]} { return $log }
    set kept {}
    foreach line [split $log \n] {
        if {[regexp {^\s*doAnalyses: pause requested\s*$} $line]} continue
        lappend kept $line
    }
    return [join $kept \n]
}

# Write, run and read one evaluation of some instances
proc evaluation::simulate {run instances width cap name} {
    set vdd [dict get $run vdd]
    set pulse [pulse $width]
    set probes [probes $instances]
    set data [file join [dict get $run dir] $name.txt]
    file delete $data
    set deck [spice::deck $run $name "power-up evaluation" [testbench $instances $width $vdd] \
        [control $pulse $vdd $cap $data $probes]]
    spice::figures [stopped [spice::run $run $deck]] ran
    set waves [spice::columns $data [expr {3 + [llength $probes]}]]
    return [judge $waves $pulse $vdd [llength $instances]]
}

proc evaluation::main {argv} {
    lassign [options $argv] chosen rest
    set run [spice::setup $rest]
    set width [dict get $chosen width]
    set cap [dict get $chosen cap]
    puts stderr "eval bench at [dict get $run corner], reset [format %.3g [expr {$width * 1e9}]] ns, step cap $cap"
    set result [simulate $run XDUT $width $cap eval]
    set bits [lindex [dict get $result responses] 0]
    puts "response $bits"
    spice::report cycle_ns [expr {[dict get $result cycle] * 1e9}]
    spice::report ones_fraction [ones $bits] %.6g
    spice::report energy_fj [expr {[dict get $result energy] * 1e15}]
    spice::report reset_residual_uv [expr {[dict get $result residual] * 1e6}]

    # Compare the cycle with its hand figure
    # A slowest pair that never resolves has no hand figure, and the ratio 0 fails its row.
    lassign [hand_cycle [dict get $result waves] [pulse $width] [dict get $run vdd] [dict get $run corner]] cell hand
    if {$hand eq ""} {
        spice::report cycle_hand_ratio 0
    } else {
        puts stderr "slowest pair is cell $cell, hand cycle [format %.4g [expr {$hand * 1e9}]] ns"
        spice::report cycle_hand_ratio [expr {[dict get $result cycle] / $hand}] %.4f
    }
}

if {[info script] eq $::argv0} {
    if {[catch {evaluation::main $argv} message]} {
        puts stderr "eval bench failed: $message"
        exit 1
    }
}
