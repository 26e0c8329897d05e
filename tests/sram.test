# SRAM timing and pattern bench procedures
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench sram.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Swap in a timing table for one test
proc withTiming {table script} {
    set saved $pattern::timing
    set pattern::timing $table
    set status [catch {uplevel 1 $script} result options]
    set pattern::timing $saved
    return -options $options $result
}

set good {precharge 1e-9 lead 2e-9 wordline 3e-9 off 4e-9 sense 1e-9}

puts "sram: cycle table"

test phases-known {every CI corner has a cycle} {
    lmap corner {tt ss_cold ff_hot} { format %.2f [expr {[pattern::cycle [pattern::phases $corner]] * 1e9}] }
} {0.94 1.42 0.77}

test phases-unknown {a corner without a cycle fails} -body {
    pattern::phases ss_hot
} -returnCodes error -result {no SRAM cycle is set for corner ss_hot}

test phases-missing {a phase left out fails} -body {
    withTiming {tt {precharge 1e-9 lead 2e-9 wordline 3e-9 sense 1e-9}} { pattern::phases tt }
} -returnCodes error -result {corner tt has no phase off}

test phases-zero {a phase of zero fails} -body {
    withTiming {tt {precharge 0 lead 2e-9 wordline 3e-9 off 4e-9 sense 1e-9}} { pattern::phases tt }
} -returnCodes error -result {phase precharge of corner tt is not a positive time: '0'}

test phases-garbled {a phase that is not a number fails} -body {
    withTiming {tt {precharge 1e-9 lead 2ns wordline 3e-9 off 4e-9 sense 1e-9}} { pattern::phases tt }
} -returnCodes error -result {phase lead of corner tt is not a positive time: '2ns'}

test phases-sense-limit {a sample as the wordline closes fails, one just before passes} -body {
    set inside [withTiming {tt {precharge 1e-9 lead 2e-9 wordline 3e-9 off 4e-9 sense 2.999e-9}} {
        pattern::phases tt
    }]
    list [dict get $inside sense] [catch {
        withTiming {tt {precharge 1e-9 lead 2e-9 wordline 3e-9 off 4e-9 sense 3e-9}} { pattern::phases tt }
    } message] $message
} -result {2.999e-9 1 {the read of corner tt is sampled after its wordline closes}}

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

test waves-read {a read keeps WE low and is sampled a sense delay after SEL rises} -body {
    set waves [pattern::waves {{write 0 11111111} {read 0 11111111}} $good]
    set second [expr {$pattern::edge + 10e-9}]
    set sample [expr {$second + 1e-9 + 2e-9 + 1e-9}]
    lassign [lindex [dict get $waves samples] 0] time row word
    list [llength [dict get $waves samples]] [near $time $sample 1e-12] $row $word \
        [expr {[llength [dict get $waves points WE]] / 2}] \
        [expr {[lindex [dict get $waves points PRE_N] 6] == $second}]
} -result {1 1 0 11111111 5 1}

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
    format %.6f [pattern::sample {{0 0.0} {1e-9 1.0} {2e-9 3.0}} 1 1.5e-9]
} 2.000000

test sample-outside {a sample after the run fails} -body {
    pattern::sample {{0 0.0} {1e-9 1.0}} 1 1.1e-9
} -returnCodes error -match glob -result {sample time * lies outside the run}

test judge-limit {a split just over 0.1 vdd reads right, one just under reads wrong} {
    set rows [rows [lrepeat 8 1.0] [concat 0.899999 0.900001 [lrepeat 6 0.0]]]
    dict get [pattern::judge $rows {{1e-9 0 11111111}} 1.0] errors
} 1

test judge-sense {a 0 needs BLB above BL, a 1 needs BL above BLB} {
    set rows [rows [lrepeat 8 1.0] [lrepeat 8 0.5]]
    list [dict get [pattern::judge $rows {{1e-9 0 11111111}} 1.0] errors] \
        [dict get [pattern::judge $rows {{1e-9 0 00000000}} 1.0] errors] \
        [dict get [pattern::judge $rows {{1e-9 0 01010101}} 1.0] errors]
} {0 8 4}

test judge-least {the least split is found in either column order} {
    set first [rows [lrepeat 8 1.0] [concat 0.7 0.4 [lrepeat 6 0.0]]]
    set second [rows [lrepeat 8 1.0] [concat 0.4 0.7 [lrepeat 6 0.0]]]
    lmap rows [list $first $second] {
        format %.3f [dict get [pattern::judge $rows {{1e-9 0 11111111}} 1.0] least]
    }
} {0.300 0.300}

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
