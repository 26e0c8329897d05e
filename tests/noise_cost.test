# Cost study of the noisy evaluations
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set argv0 [info script]
source [file join $root bench study noise_cost.tcl]

# Round each value to picoseconds
proc picoseconds {values} { lmap value $values { format %.1f [expr {$value * 1e12}] } }

puts "noise_cost: timeline and stimulus"

test timeline-hand {two evaluations at a 0.47 ns reset, a 324 ps window and a 27 ps step} {
    set evaluations [noise_cost::timeline 2 0.47e-9 324e-12 27e-12]
    set first [lindex $evaluations 0]
    list [picoseconds [lmap key {rise fall_start fall decision first quiet} { dict get $first $key }]] \
        [dict get $first points] [picoseconds [dict get [lindex $evaluations 1] rise]]
} {{50.0 550.0 565.0 889.0 511.0 916.0} 15 916.0}

test timeline-longer {a window just past a grid point takes one point more} {
    dict get [lindex [noise_cost::timeline 1 0.47e-9 325e-12 27e-12] 0] points
} 16

test reset-pulse {the RST source rises and falls once an evaluation} {
    set text [noise_cost::reset_source [noise_cost::timeline 2 0.47e-9 324e-12 27e-12] ""]
    regexp {pwl\((.*)\)} $text -> corners
    list [llength $corners] [string match "0 0 5.000000e-11 0 8.000000e-11 {vdd} 5.500000e-10 {vdd} 5.800000e-10 0 *" $corners]
} {18 1}

puts "noise_cost: judging the windows"

# The floor is 20 sigma_meta exp(-6), 72.1 uV, at a window of 6 tau
test judge-floor {a pair under 0.1 V above the floor counts, one below it repeats the evaluation} {
    set verdict [noise_cost::judge {{0.5 -0.5 0.05} {0.5 -70e-6 0.2}} 6.0 1.0]
    list [format %.1f [expr {[dict get $verdict floor] * 1e6}]] [dict get $verdict under] \
        [dict get $verdict repeats] [dict get $verdict responses]
} {72.1 2 1 {101 101}}

test judge-just-inside {a pair just above the floor repeats nothing} {
    dict get [noise_cost::judge {{0.5 73e-6}} 6.0 1.0] repeats
} {}

test judge-least-orders {the least split is found whichever order the pairs come in} {
    list [dict get [noise_cost::judge {{0.3 -0.02} {0.4 0.5}} 6.0 1.0] least] \
        [dict get [noise_cost::judge {{0.4 0.5} {-0.02 0.3}} 6.0 1.0] least]
} {0.02 0.02}

test judge-twice {two evaluations that miss are both listed} {
    dict get [noise_cost::judge {{1e-6 0.5} {0.5 0.5} {0.5 -2e-6}} 6.0 1.0] repeats
} {0 2}

puts "noise_cost: series and sources"

test series-prefix {the series of the first evaluation does not change when a second follows} {
    lassign [noise_cost::series [noise_cost::timeline 1 0.47e-9 324e-12 27e-12] 1 27e-12 54e-12] amplitude one
    lassign [noise_cost::series [noise_cost::timeline 2 0.47e-9 324e-12 27e-12] 1 27e-12 54e-12] amplitude two
    expr {[dict get $one 5 0] eq [dict get $two 5 0]}
} 1

test series-seed {a second seed changes the series} {
    set evaluations [noise_cost::timeline 1 0.47e-9 324e-12 27e-12]
    lassign [noise_cost::series $evaluations 1 27e-12 54e-12] amplitude one
    lassign [noise_cost::series $evaluations 2 27e-12 54e-12] amplitude two
    expr {[dict get $one 0 0] ne [dict get $two 0 0]}
} 1

test sources-forms {the joined form holds the same stretches as the split form} {
    set evaluations [noise_cost::timeline 2 0.47e-9 324e-12 27e-12]
    lassign [noise_cost::series $evaluations 1 27e-12 54e-12] amplitude series
    set joined [noise_cost::sources $evaluations $series 27e-12 joined]
    set split [noise_cost::sources $evaluations $series 27e-12 split]
    regexp {I=pwl\(time, (.*)\)$} [lindex $joined 0] -> whole
    regexp {I=pwl\(time, (.*)\)$} [lindex $split 0] -> first
    regexp {I=pwl\(time, (.*)\)$} [lindex $split 1] -> second
    list [llength $joined] [llength $split] [lrange [lindex $joined 0] 0 2] [expr {$whole eq "$first, $second"}]
} {64 128 {Bn_0_0 qb_0_0 q_0_0} 1}

test insert-once {lines go in once, before the end of the array} {
    set text [noise_cost::insert ".subckt puf_array8x8 A\nR1 A 0 1\n.ends puf_array8x8" [list "B1 A 0 I=0"]]
    lindex [split $text \n] 2
} {B1 A 0 I=0}

test insert-missing {a netlist without the array fails} -body {
    noise_cost::insert ".subckt other A\n.ends other" [list "B1 A 0 I=0"]
} -returnCodes error -match glob -result {*no subcircuit puf_array8x8*}

test insert-twice {a netlist with the array twice fails} -body {
    noise_cost::insert ".ends puf_array8x8\n.ends puf_array8x8" [list "B1 A 0 I=0"]
} -returnCodes error -match glob -result {*twice*}

puts "noise_cost: options"

test seconds-units {times with and without a scale are read} {
    list [noise_cost::seconds 12p] [noise_cost::seconds 0.47n] [noise_cost::seconds 2e-9]
} {1.2e-11 4.7e-10 2e-9}

test seconds-garbled {a time with an unknown unit fails} -body {
    noise_cost::seconds 12ps
} -returnCodes error -match glob -result {*no time*}

test options-unknown {an unknown option fails} -body {
    noise_cost::options {-dir x -speed 2}
} -returnCodes error -match glob -result {*unknown option -speed*}

test options-folder {a run without a folder fails} -body {
    noise_cost::options {-cap 12p}
} -returnCodes error -match glob -result {*-dir*}

test options-evaluations {no evaluations fails} -body {
    noise_cost::options {-dir x -evaluations 0}
} -returnCodes error -match glob -result {*positive count*}

cleanupTests
