# SRAM timing and pattern bench procedures
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench sram.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Swap in an event table for one test
proc withEvents {table script} {
    set saved $pattern::events
    set pattern::events $table
    set status [catch {uplevel 1 $script} result options]
    set pattern::events $saved
    return -options $options $result
}

set good {precharge 1e-9 lead 2e-9 wordline 3e-9 off 4e-9 sense 1e-9}

puts "sram: cycle table"

test phases-known {every corner of the full run has a cycle} {
    lmap corner {tt ss_cold ff_hot ss_hot ff_cold sf_cold sf_hot fs_cold fs_hot} {
        expr {[pattern::cycle [pattern::phases $corner]] > 0}
    }
} {1 1 1 1 1 1 1 1 1}

test phases-rule {each phase is its event times 1.25, rounded up to 10 ps} -body {
    withEvents {tt {precharge 128.0 drive 200.0 write 231.4 off 8.1 read 96.1}} {
        lmap {name value} [pattern::phases tt] { list $name [format %.0f [expr {$value * 1e12}]] }
    }
} -result {{precharge 160} {lead 250} {wordline 290} {off 20} {sense 130}}

test phases-unknown {a corner without events fails} -body {
    pattern::phases nokit_corner
} -returnCodes error -result {no SRAM cycle is set for corner nokit_corner}

test phases-missing {an event left out fails} -body {
    withEvents {tt {precharge 1 drive 2 write 3 read 1}} { pattern::phases tt }
} -returnCodes error -result {corner tt has no off event}

test phases-zero {an event of zero fails} -body {
    withEvents {tt {precharge 0 drive 2 write 3 off 4 read 1}} { pattern::phases tt }
} -returnCodes error -result {event precharge of corner tt is not a positive time: '0'}

test phases-garbled {an event that is not a number fails} -body {
    withEvents {tt {precharge 1 drive 2ps write 3 off 4 read 1}} { pattern::phases tt }
} -returnCodes error -result {event drive of corner tt is not a positive time: '2ps'}

test phases-sense-limit {a sample as the wordline closes fails, one a step before passes} -body {
    set inside [withEvents {tt {precharge 8 drive 8 write 80 off 8 read 72}} { pattern::phases tt }]
    list [format %.0f [expr {[dict get $inside sense] * 1e12}]] [catch {
        withEvents {tt {precharge 8 drive 8 write 80 off 8 read 80}} { pattern::phases tt }
    } message] $message
} -result {90 1 {the read of corner tt is sampled after its wordline closes}}

puts "sram: pin waves"

test waves-write {a write raises WE with PRE_N, SEL a lead later, and drops WE at the end} -body {
    set waves [pattern::waves {{write 3 10000001}} $good]
    set points [dict get $waves points]
    set edge $pattern::edge
    set access [expr {$edge + 1e-9}]
    set select [expr {$access + 2e-9}]
    set release [expr {$select + 3e-9}]
    set end [expr {$edge + 10e-9}]
    list [expr {[dict get $points PRE_N] eq [list 0 0 $access 0 [expr {$access + $edge}] 1]}] \
        [expr {[dict get $points WE] eq [list 0 0 $access 0 [expr {$access + $edge}] 1 \
            [expr {$end - $edge}] 1 $end 0]}] \
        [expr {[dict get $points SEL3] eq [list 0 0 $select 0 [expr {$select + $edge}] 1 \
            $release 1 [expr {$release + $edge}] 0]}] \
        [dict get $points SEL2] [expr {[dict get $points D0] eq [list 0 0 $edge 0 [expr {2 * $edge}] 1]}] \
        [dict get $points D1] [dict get $waves samples] \
        [expr {[dict get $waves stop] == $end + $edge}]
} -result {1 1 1 {0 0} 1 {0 0} {} 1}

test waves-read {a read keeps WE low and is sampled a sense delay after SEL passes vdd/2} -body {
    set waves [pattern::waves {{write 0 11111111} {read 0 11111111}} $good]
    set second [expr {$pattern::edge + 10e-9}]
    set opened [expr {$second + 1e-9 + 2e-9 + $pattern::edge / 2}]
    lassign [lindex [dict get $waves samples] 0] time row word at
    list [llength [dict get $waves samples]] [near $time [expr {$opened + 1e-9}] 1e-12] \
        [near $at $opened 1e-12] $row $word \
        [expr {[llength [dict get $waves points WE]] / 2}] \
        [expr {[lindex [dict get $waves points PRE_N] 6] == $second}]
} -result {1 1 1 0 11111111 5 1}

test sources-levels {a PWL source holds 0 or vdd at each breakpoint} {
    pattern::sources {WE {0 0 1e-9 0 1.03e-9 1}}
} {VWE we 0 pwl(0 0 1e-09 0 1.03e-09 {vdd})}

test testbench-ports {the instance follows the port order of the block} -body {
    set handle [open [file join $root schematic puf_array8x8.spice]]
    set text [read $handle]
    close $handle
    regexp -line {^\.subckt puf_array8x8 (.*)$} $text -> ports
    regexp -line {^XDUT (.*) puf_array8x8$} [pattern::testbench ""] -> pins
    set expected [string map {[ "" ] "" vss 0} [string tolower $ports]]
    list [llength $pins] [expr {$pins eq $expected}]
} -result {37 1}

puts "sram: reads"

# Waveform rows: time, BL0..BL7, BLB0..BLB7 (vdd 1.0, threshold 0.1)
proc rows {bl blb} {
    set low [concat 0.0 [lrepeat 8 1.0] [lrepeat 8 1.0]]
    set high [concat 1e-9 $bl $blb]
    return [list $low $high]
}

test sample-between {a sample is interpolated between two rows} {
    format %.6f [spice::at {{0 0.0} {1e-9 1.0} {2e-9 3.0}} 1 1.5e-9]
} 2.000000

test sample-edges {a sample on the first, a middle and the last row takes that row} {
    lmap time {0 1e-9 2e-9} { spice::at {{0 0.0} {1e-9 1.0} {2e-9 3.0}} 1 $time }
} {0.0 1.0 3.0}

test sample-outside {a sample after the run fails} -body {
    spice::at {{0 0.0} {1e-9 1.0}} 1 1.1e-9
} -returnCodes error -match glob -result {time * lies outside the run*}

test judge-limit {a split just over 0.1 vdd reads right, one just under reads wrong} {
    set rows [rows [lrepeat 8 1.0] [concat 0.899999 0.900001 [lrepeat 6 0.0]]]
    dict get [pattern::judge $rows {{1e-9 0 11111111 0}} 1.0] errors
} 1

test judge-sense {a 0 needs BLB above BL, a 1 needs BL above BLB} {
    set rows [rows [lrepeat 8 1.0] [lrepeat 8 0.5]]
    list [dict get [pattern::judge $rows {{1e-9 0 11111111 0}} 1.0] errors] \
        [dict get [pattern::judge $rows {{1e-9 0 00000000 0}} 1.0] errors] \
        [dict get [pattern::judge $rows {{1e-9 0 01010101 0}} 1.0] errors]
} {0 8 4}

test judge-least {the least split is found in either column order} {
    set first [rows [lrepeat 8 1.0] [concat 0.7 0.4 [lrepeat 6 0.0]]]
    set second [rows [lrepeat 8 1.0] [concat 0.4 0.7 [lrepeat 6 0.0]]]
    lmap rows [list $first $second] {
        format %.3f [dict get [pattern::judge $rows {{1e-9 0 11111111 0}} 1.0] least]
    }
} {0.300 0.300}

test judge-read-time {the read time is the latest crossing of 0.1 vdd, in either column order} {
    # Column a's split reaches 0.1 at 0.1 ns, column b's at 0.4 ns, the rest from the start
    lmap {a b} {0 1 1 0} {
        set end [lrepeat 8 0.0]
        lset end $a 0.0
        lset end $b 0.75
        set start [lrepeat 8 0.0]
        lset start $a 1.0
        lset start $b 1.0
        set rows [list [concat 0 [lrepeat 8 1.0] $start] [concat 1e-9 [lrepeat 8 1.0] $end]]
        format %.3g [dict get [pattern::judge $rows {{1e-9 0 11111111 0}} 1.0] read]
    }
} {4e-10 4e-10}

test judge-read-opened {a split already reached when SEL passes vdd/2 reads in no time} {
    set rows [list [concat 0 [lrepeat 8 1.0] [lrepeat 8 1.0]] [concat 1e-9 [lrepeat 8 1.0] [lrepeat 8 0.0]]]
    format %.3g [dict get [pattern::judge $rows {{1e-9 0 11111111 0.5e-9}} 1.0] read]
} 0

test judge-read-wrong {a bit read wrong adds no read time} {
    set rows [rows [lrepeat 8 1.0] [lrepeat 8 1.0]]
    dict get [pattern::judge $rows {{1e-9 0 11111111 0}} 1.0] read
} {}

test judge-garbled {a sample without its opening time fails} -body {
    pattern::judge [rows [lrepeat 8 1.0] [lrepeat 8 0.0]] {{1e-9 0 11111111}} 1.0
} -returnCodes error -result {sample is not {time row word opened}: '1e-9 0 11111111'}

test judge-empty {no sample fails} -body {
    pattern::judge [rows [lrepeat 8 1.0] [lrepeat 8 0.0]] {} 1.0
} -returnCodes error -result {no sample to judge}

puts "sram: events"

set ramp {{0 0.0} {1e-9 1.0} {2e-9 0.0}}

test crossing-rise {a rise is interpolated} {
    format %.3g [sram::crossing $ramp 1 0.25 0 rise]
} 2.5e-10

test crossing-fall {a fall after a time is interpolated} {
    format %.3g [sram::crossing $ramp 1 0.25 1e-9 fall]
} 1.75e-09

test crossing-none {a level never reached fails} -body {
    sram::crossing $ramp 1 1.5 0 rise
} -returnCodes error -match glob -result {column 1 does not rise through 1.5 after 0}

test crossing-sense {an unknown sense fails} -body {
    sram::crossing $ramp 1 0.5 0 up
} -returnCodes error -result {unknown sense 'up'}

test worst-order {the largest delay is found in either order} {
    list [sram::worst {1 3 2}] [sram::worst {3 1 2}]
} {3 3}

test worst-empty {no delay fails} -body {
    sram::worst {}
} -returnCodes error -result {no delay to compare}

test worst-garbled {a delay that is not a number fails} -body {
    sram::worst {1 x}
} -returnCodes error -result {delay is not a number: x}

set events {precharge 1e-9 drive 1e-9 write 1e-9 off 1e-9 read 1e-9}

test margin-least {the least ratio of a phase to its event is found} {
    list [format %.2f [sram::margin {precharge 2 lead 3 wordline 4 off 5 sense 1.5} \
            [dict replace $events precharge 1 drive 1 write 1 off 1 read 1]]] \
        [format %.2f [sram::margin {precharge 1.5 lead 3 wordline 4 off 5 sense 2} \
            [dict replace $events precharge 1 drive 1 write 1 off 1 read 1]]]
} {1.50 1.50}

test margin-read-against-wordline {the sense delay is held to the read and the wordline to the write} {
    format %.2f [sram::margin {precharge 2 lead 2 wordline 2 off 2 sense 2} \
        {precharge 1 drive 1 write 1.6 off 1 read 1.25}]
} 1.25

test margin-zero {an event of no time fails} -body {
    sram::margin $good [dict replace $events off 0]
} -returnCodes error -result {event off has no positive time: 0}

puts "sram: events of a made-up run"

# Value of a PWL breakpoint list at a time, held flat outside it
proc pwl {points time} {
    set previous ""
    foreach {t v} $points {
        if {$time <= $t} {
            if {$previous eq ""} { return $v }
            lassign $previous t0 v0
            return [expr {$v0 + ($v - $v0) * ($time - $t0) / ($t - $t0)}]
        }
        set previous [list $t $v]
    }
    return [lindex $points end]
}

# Rows of the sram bench's probes from PWL columns, at every breakpoint
proc pwlRows {columns} {
    set times {}
    foreach points $columns {
        foreach {t v} $points { lappend times $t }
    }
    set rows {}
    foreach time [lsort -real -unique $times] {
        set row [list $time]
        foreach points $columns { lappend row [pwl $points $time] }
        lappend rows $row
    }
    return $rows
}

# Waves of the write, flipping write and read of the sram bench, with vdd 1
# Delays per column, in s: drive to 0.1, write to 0.8 apart, restore to 0.98, read to 0.1.
# A drive of "never" leaves the written bitline high.
proc madeUpRun {drives writes restores reads off} {
    set e $pattern::edge
    set cycle [pattern::cycle $sram::phases]
    set second [expr {$e + $cycle}]
    set third [expr {$second + $cycle}]
    set we50 [expr {$second + 0.6e-9 + $e / 2}]
    set sel2 [expr {$we50 + 0.6e-9}]
    set pre50 [expr {$third + $e / 2}]
    set sel3 [expr {$third + 1.2e-9 + $e / 2}]
    set release [expr {$sel3 + 0.8e-9}]
    set word $sram::word
    set flipped [pattern::complement $word]
    set end 9e-9
    set h [expr {$e / 2}]

    # Pins and the wordline
    set columns [list \
        [list 0 0 [expr {$we50 - $h}] 0 [expr {$we50 + $h}] 1 [expr {$pre50 - $h}] 1 [expr {$pre50 + $h}] 0 $end 0] \
        [list 0 0 [expr {$we50 - $h}] 0 [expr {$we50 + $h}] 1 [expr {$third - $e}] 1 $third 0 $end 0] \
        [list 0 0 [expr {$sel2 - $h}] 0 [expr {$sel2 + $h}] 1 [expr {$sel2 + 0.8e-9}] 1 \
            [expr {$sel2 + 0.8e-9 + $e}] 0 [expr {$sel3 - $h}] 0 [expr {$sel3 + $h}] 1 \
            [expr {$release - $h}] 1 [expr {$release + $h}] 0 $end 0] \
        [list 0 0 [expr {$sel3 + 40e-12}] 0 [expr {$sel3 + 80e-12}] 1 [expr {$release + 10e-12}] 1 \
            [expr {$release + 10e-12 + ($off - 10e-12) / 0.9}] 0 $end 0]]

    # Bitlines, the written one pulled low and restored
    foreach side {bl blb} {
        for {set c 0} {$c < 8} {incr c} {
            set one [expr {[string index $flipped $c] eq "1"}]
            if {($side eq "blb") == $one && [lindex $drives $c] ne "never"} {
                set low [expr {$we50 + [lindex $drives $c] / 0.9}]
                set high [expr {$pre50 + [lindex $restores $c] / 0.98}]
                lappend columns [list 0 1 $we50 1 $low 0 $pre50 0 $high 1 $end 1]
            } else {
                lappend columns [list 0 1 $end 1]
            }
        }
    }

    # Storage pairs, from the first word to the flipped one
    for {set c 0} {$c < 8} {incr c} {
        set new [expr {[string index $flipped $c] eq "1" ? 1.0 : -1.0}]
        lappend columns [list 0 [expr {-$new}] $sel2 [expr {-$new}] \
            [expr {$sel2 + [lindex $writes $c] / 0.9}] $new $end $new]
    }

    # Bitline differences of the read
    for {set c 0} {$c < 8} {incr c} {
        set sign [expr {[string index $flipped $c] eq "1" ? 1.0 : -1.0}]
        lappend columns [list 0 0 $sel3 0 [expr {$sel3 + [lindex $reads $c] / 0.1}] $sign $end $sign]
    }
    return [pwlRows $columns]
}

set flat [lrepeat 8 100e-12]

test analyse-events {every event is the worst of its columns} -body {
    set events [sram::analyse [madeUpRun [lreplace $flat 3 3 300e-12] [lreplace $flat 5 5 250e-12] \
        [lreplace $flat 1 1 150e-12] [lreplace $flat 6 6 120e-12] 90e-12] 1.0]
    lmap name {drive write precharge read off} { format %.1f [expr {[dict get $events $name] * 1e12}] }
} -result {300.0 250.0 150.0 120.0 90.0}

test analyse-order {the worst is found with the slow columns swapped} -body {
    set events [sram::analyse [madeUpRun [lreplace $flat 6 6 300e-12] [lreplace $flat 2 2 250e-12] \
        [lreplace $flat 7 7 150e-12] [lreplace $flat 0 0 120e-12] 90e-12] 1.0]
    lmap name {drive write precharge read off} { format %.1f [expr {[dict get $events $name] * 1e12}] }
} -result {300.0 250.0 150.0 120.0 90.0}

test analyse-open {the read opens when the wordline passes vdd/2, 60 ps after SEL} -body {
    set events [sram::analyse [madeUpRun $flat $flat $flat $flat 90e-12] 1.0]
    format %.1f [expr {([dict get $events opened] - [dict get $events select]) * 1e12}]
} -result 60.0

test split-instant {the split is sampled the sense delay after SEL passes vdd/2} -body {
    # Column 0 reads 0 with its split reaching 0.1 in 200 ps, so it is 0.05 after 100 ps
    set rows [madeUpRun $flat $flat $flat [lreplace $flat 0 0 200e-12] 90e-12]
    format %.4f [sram::column_split $rows [sram::analyse $rows 1.0] 100e-12]
} -result 0.0500

test analyse-missing {a written bitline that never falls fails} -body {
    sram::analyse [madeUpRun [lreplace $flat 4 4 never] $flat $flat $flat 90e-12] 1.0
} -returnCodes error -match glob -result {column * does not fall through 0.1 after *}

test analyse-label-sense {a storage pair whose labels read the written value inverted fails} -body {
    # Column 5 is mirrored, and a q label on its QB net would invert its split
    set rows [madeUpRun $flat $flat $flat $flat 90e-12]
    for {set index 0} {$index < [llength $rows]} {incr index} {
        lset rows $index 26 [expr {-[lindex $rows $index 26]}]
    }
    sram::analyse $rows 1.0
} -returnCodes error -match glob -result {column 26 does not * through * after *}

puts "sram: bitline load"

set netlist {* two devices and three capacitors
.subckt puf_array8x8 A B G VDD VSS
C1 A VSS 2f
C2 B A 1f
C3 B VSS 5f
X1 A G VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.13u
X2 VDD G A VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.13u
.ends puf_array8x8
}

# Second calculation of the two devices in numpy, at vdd 1.2 V
test load-hand {wiring, junction and overlap of an NMOS drain and a PMOS source} {
    set load [sram::bitline_load $netlist A 1.2]
    list [format %.4g [dict get $load wiring]] [dict get $load count] \
        [near [dict get $load devices] [expr {2.602477616e-16 + 2.756953027e-16}] 1e-6]
} {3e-15 2 1}

test load-no-device {a net without a device fails} -body {
    sram::bitline_load $netlist B 1.2
} -returnCodes error -result {no device drain or source lies on net B}

test load-missing {a device without its junction area fails} -body {
    sram::bitline_load [string map {"ad=0.1p " ""} $netlist] A 1.2
} -returnCodes error -result {device X1 has no ad}

test load-garbled {a short capacitor line fails} -body {
    sram::bitline_load [string map {"C3 B VSS 5f" "C3 B 5f"} $netlist] A 1.2
} -returnCodes error -match glob -result {capacitor line too short*}

test load-no-block {a netlist without the block fails} -body {
    sram::bitline_load [string map {puf_array8x8 other} $netlist] A 1.2
} -returnCodes error -result {netlist has no subcircuit puf_array8x8}

cleanupTests
