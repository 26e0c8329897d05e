# Write and read pattern test of the extracted array

set here [file dirname [file normalize [info script]]]
source [file join $here spice.tcl]
source [file join $here pattern_schedule.tcl]

namespace eval pattern {
    # Pin edges of the testbench
    variable edge 30e-12

    # Events of the extracted array at each corner, in ps
    # precharge, drive, write and off come from the sram bench, read from the worst
    # read of this bench (read_ps). Each phase of the cycle holds its event with margin.
    variable events {
        tt      {precharge 128.0 drive 204.3 write 274.6 off 126.2 read 116.6}
        ss_cold {precharge 172.8 drive 314.6 write 435.2 off 194.2 read 187.0}
        ff_hot  {precharge 100.7 drive 175.3 write 231.4 off 94.9 read 88.3}
        ss_hot  {precharge 189.2 drive 335.2 write 440.6 off 194.4 read 189.8}
        ff_cold {precharge 86.9 drive 142.7 write 188.1 off 85.9 read 78.1}
        sf_cold {precharge 106.6 drive 214.2 write 267.7 off 120.6 read 119.4}
        sf_hot  {precharge 121.6 drive 245.6 write 295.9 off 128.3 read 128.6}
        fs_cold {precharge 130.2 drive 184.1 write 267.8 off 125.1 read 109.3}
        fs_hot  {precharge 152.2 drive 214.0 write 316.1 off 132.7 read 117.7}
    }
    variable margin 1.25
    variable grid 10

    # Least bitline difference of a good read, in units of vdd
    variable threshold 0.1

    # Step cap of the transient, checked once against a cap five times finer
    variable cap 50p
}

# Set the phases of a corner from its events, in seconds
# precharge holds the precharge, lead the drive of the written bitline, wordline the
# write, off the wordline fall, and the sense delay the read. A read is sampled the
# sense delay after SEL passes vdd/2.
proc pattern::phases {corner} {
    variable events
    variable margin
    variable grid
    if {![dict exists $events $corner]} {
        error "no SRAM cycle is set for corner $corner"
    }
    set measured [dict get $events $corner]
    set phases [dict create]
    foreach {phase event} {precharge precharge lead drive wordline write off off sense read} {
        if {![dict exists $measured $event]} { error "corner $corner has no $event event" }
        set value [dict get $measured $event]
        if {![string is double -strict $value] || $value <= 0} {
            error "event $event of corner $corner is not a positive time: '$value'"
        }
        set steps [expr {int(ceil($margin * $value / $grid - 1e-9))}]
        dict set phases $phase [expr {$steps * $grid * 1e-12}]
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
            set opened [expr {$select + $edge / 2}]
            lappend samples [list [expr {$opened + [dict get $phases sense]}] $row $word $opened]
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
    return "VDD vdd 0 {vdd}
VRST rst 0 0
$sources
XDUT [join [spice::array_pins $rows $columns]] puf_array8x8"
}

# Find when a bit's split in its expected sense first reaches a level after a time
# sign is 1 for a bit that reads 1 (BL above BLB) and -1 for a 0.
proc pattern::reached {rows column sign level from to} {
    variable columns
    set previous ""
    for {set index [expr {max([spice::after $rows $from] - 1, 0)}]} {$index < [llength $rows]} {incr index} {
        set row [lindex $rows $index]
        set t [lindex $row 0]
        set split [expr {$sign * ([lindex $row [expr {1 + $column}]] \
            - [lindex $row [expr {1 + $columns + $column}]])}]
        if {$split >= $level} {
            if {$previous eq "" || $t <= $from} { return [expr {max($t, $from)}] }
            lassign $previous t0 split0
            set crossing [expr {$t0 + ($t - $t0) * ($level - $split0) / ($split - $split0)}]
            if {$crossing > $to} break
            return [expr {max($crossing, $from)}]
        }
        if {$t >= $to} break
        set previous [list $t $split]
    }
    return ""
}

# Count the wrong bits of the samples, the least split in the expected sense,
# and the longest time from SEL at vdd/2 to a 0.1 vdd split over the bits read right
# Columns of a row are 1 + c for BL and 1 + columns + c for BLB.
proc pattern::judge {rows samples vdd} {
    variable columns
    variable threshold
    set errors 0
    set least ""
    set read ""
    foreach entry $samples {
        if {[llength $entry] != 4} { error "sample is not {time row word opened}: '$entry'" }
        lassign $entry time row word opened
        for {set column 0} {$column < $columns} {incr column} {
            set sign [expr {[string index $word $column] eq "0" ? -1 : 1}]
            set split [expr {$sign * ([spice::at $rows [expr {1 + $column}] $time] \
                - [spice::at $rows [expr {1 + $columns + $column}] $time])}]
            if {$least eq "" || $split < $least} { set least $split }
            if {$split < $threshold * $vdd} {
                incr errors
                continue
            }
            set reached [reached $rows $column $sign [expr {$threshold * $vdd}] $opened $time]
            if {$reached eq ""} { set reached $time }
            set delay [expr {$reached - $opened}]
            if {$read eq "" || $delay > $read} { set read $delay }
        }
    }
    if {$least eq ""} { error "no sample to judge" }
    return [dict create errors $errors least $least read $read]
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
    # The read margin of an array with no bit read right is 0, which fails its row.
    set result [judge $rows [dict get $waves samples] $vdd]
    spice::report errors [dict get $result errors] %d
    spice::report least_split_mv [expr {[dict get $result least] * 1e3}]
    spice::report cycle_ns [expr {[cycle $phases] * 1e9}]
    set read [dict get $result read]
    if {$read eq "" || $read <= 0} {
        spice::report read_margin 0
    } else {
        spice::report read_ps [expr {$read * 1e12}] %.1f
        spice::report read_margin [expr {[dict get $phases sense] / $read}] %.3f
    }
}

if {[info script] eq $::argv0} {
    if {[catch {pattern::main $argv} message]} {
        puts stderr "pattern bench failed: $message"
        exit 1
    }
}
