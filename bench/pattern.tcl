# Write and read pattern test of the extracted array

set here [file dirname [file normalize [info script]]]
source [file join $here spice.tcl]
source [file join $here pattern_schedule.tcl]

namespace eval pattern {
    # Pin edges of the testbench
    variable edge 30e-12

    # Phases of the SRAM cycle at each corner, in seconds
    # precharge: PRE_N low; lead: WE up before SEL; wordline: SEL high; off: SEL low
    # before the next precharge. A read is sampled a sense delay after SEL rises.
    variable timing {
        tt      {precharge 0.17e-9 lead 0.26e-9 wordline 0.35e-9 off 0.16e-9 sense 0.15e-9}
        ss_cold {precharge 0.22e-9 lead 0.40e-9 wordline 0.55e-9 off 0.25e-9 sense 0.23e-9}
        ff_hot  {precharge 0.13e-9 lead 0.22e-9 wordline 0.30e-9 off 0.12e-9 sense 0.11e-9}
    }

    # Least bitline difference of a good read, in units of vdd
    variable threshold 0.1

    # Step cap of the transient, checked once against a cap five times finer
    variable cap 50p
}

# Look up the cycle of a corner
proc pattern::phases {corner} {
    variable timing
    if {![dict exists $timing $corner]} {
        error "no SRAM cycle is set for corner $corner"
    }
    set phases [dict get $timing $corner]
    foreach name {precharge lead wordline off sense} {
        if {![dict exists $phases $name]} { error "corner $corner has no phase $name" }
        set value [dict get $phases $name]
        if {![string is double -strict $value] || $value <= 0} {
            error "phase $name of corner $corner is not a positive time: '$value'"
        }
    }
    if {[dict get $phases sense] >= [dict get $phases wordline]} {
        error "the read of corner $corner is sampled after its wordline closes"
    }
    return $phases
}

proc pattern::cycle {phases} {
    return [expr {[dict get $phases precharge] + [dict get $phases lead] \
        + [dict get $phases wordline] + [dict get $phases off]}]
}

# Append a step of a pin to its breakpoints
proc pattern::step {waves pin time level} {
    variable edge
    upvar 1 $waves points
    set last [lindex [dict get $points $pin] end]
    if {$last == $level} return
    dict lappend points $pin $time $last [expr {$time + $edge}] $level
}

# Turn a schedule into pin breakpoints, levels 0 and 1, and the read samples
proc pattern::waves {schedule phases} {
    variable rows
    variable columns
    variable edge
    set cycle [cycle $phases]
    set points [dict create PRE_N {0 0} WE {0 0}]
    for {set row 0} {$row < $rows} {incr row} { dict set points SEL$row {0 0} }
    for {set column 0} {$column < $columns} {incr column} { dict set points D$column {0 0} }
    set samples {}
    set start $edge
    foreach operation $schedule {
        lassign $operation kind row word
        set access [expr {$start + [dict get $phases precharge]}]
        set select [expr {$access + [dict get $phases lead]}]
        set release [expr {$select + [dict get $phases wordline]}]
        set end [expr {$start + $cycle}]

        # Precharge, then open the row
        step points PRE_N $start 0
        step points PRE_N $access 1
        if {$kind eq "write"} {
            for {set column 0} {$column < $columns} {incr column} {
                step points D$column $start [string index $word $column]
            }
            step points WE $access 1
        }
        step points SEL$row $select 1
        step points SEL$row $release 0
        if {$kind eq "write"} {
            step points WE [expr {$end - $edge}] 0
        } else {
            lappend samples [list [expr {$select + [dict get $phases sense]}] $row $word]
        }
        set start $end
    }
    return [dict create points $points samples $samples stop [expr {$start + $edge}]]
}

# Write the PWL sources of the pins
proc pattern::sources {points} {
    set lines {}
    dict for {pin breakpoints} $points {
        set values {}
        foreach {time level} $breakpoints {
            lappend values [format %.6g $time] [expr {$level ? "{vdd}" : "0"}]
        }
        lappend lines "V$pin [string tolower $pin] 0 pwl([join $values])"
    }
    return [join $lines \n]
}

# Instantiate the array with its pins in the port order of the block
proc pattern::testbench {sources} {
    set sources [string trim $sources]
    variable rows
    variable columns
    set pins rst
    for {set row 0} {$row < $rows} {incr row} { lappend pins sel$row }
    lappend pins pre_n we
    foreach name {d bl blb} {
        for {set column 0} {$column < $columns} {incr column} { lappend pins $name$column }
    }
    lappend pins vdd 0
    return "VDD vdd 0 {vdd}
VRST rst 0 0
$sources
XDUT [join $pins] puf_array8x8"
}

# Find the value of a column at a time by bisection of the waveform rows
proc pattern::sample {rows column time} {
    set low 0
    set high [expr {[llength $rows] - 1}]
    if {$time < [lindex $rows 0 0] || $time > [lindex $rows $high 0]} {
        error "sample time $time lies outside the run"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rows $middle 0] <= $time} { set low $middle } else { set high $middle }
    }
    set t0 [lindex $rows $low 0]
    set t1 [lindex $rows $high 0]
    set v0 [lindex $rows $low $column]
    if {$t1 == $t0} { return $v0 }
    return [expr {$v0 + ([lindex $rows $high $column] - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Count the wrong bits of the samples, and the least split in the expected sense
# Columns of a row are 1 + c for BL and 1 + columns + c for BLB.
proc pattern::judge {rows samples vdd} {
    variable columns
    variable threshold
    set errors 0
    set least ""
    foreach entry $samples {
        lassign $entry time row word
        for {set column 0} {$column < $columns} {incr column} {
            set split [expr {[sample $rows [expr {1 + $column}] $time] \
                - [sample $rows [expr {1 + $columns + $column}] $time]}]
            if {[string index $word $column] eq "0"} { set split [expr {-$split}] }
            if {$split < $threshold * $vdd} { incr errors }
            if {$least eq "" || $split < $least} { set least $split }
        }
    }
    if {$least eq ""} { error "no sample to judge" }
    return [dict create errors $errors least $least]
}

proc pattern::main {argv} {
    variable columns
    variable cap
    set run [spice::setup $argv]
    set vdd [dict get $run vdd]
    set corner [dict get $run corner]
    set phases [phases $corner]
    set waves [waves [schedule] $phases]
    puts stderr "pattern bench at $corner, cycle [format %.3g [expr {[cycle $phases] * 1e9}]] ns"

    # Run the schedule
    set probes {}
    foreach name {bl blb} {
        for {set column 0} {$column < $columns} {incr column} { lappend probes v($name$column) }
    }
    set data [file join [dict get $run dir] pattern.txt]
    file delete $data
    set deck [spice::deck $run pattern "write and read pattern" \
        [testbench [sources [dict get $waves points]]] \
        "tran 5p [format %.6g [dict get $waves stop]] 0 $cap
wrdata $data [join $probes]
echo fig ran 1"]
    spice::figures [spice::run $run $deck] ran
    set rows [spice::columns $data [llength $probes]]

    # Judge every read
    set result [judge $rows [dict get $waves samples] $vdd]
    spice::report errors [dict get $result errors] %d
    spice::report least_split_mv [expr {[dict get $result least] * 1e3}]
    spice::report cycle_ns [expr {[cycle $phases] * 1e9}]
}

if {[info script] eq $::argv0} {
    if {[catch {pattern::main $argv} message]} {
        puts stderr "pattern bench failed: $message"
        exit 1
    }
}
