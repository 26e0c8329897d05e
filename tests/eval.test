# Evaluation and pair bench procedures
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench pair.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Build made-up waveforms of one or two arrays
# cells maps a cell index to {q qb} levels, and overrides sets a value of
# column at a time, and base gives the levels of every other cell. Columns: time, least, rst, supply current, then q and qb of each cell.
proc waves {times least current {cells {}} {instances 1} {overrides {}} {base {0.0 1.2}}} {
    set rows {}
    foreach time $times value $least {
        set row [list $time $value 0.0 $current]
        for {set cell 0} {$cell < 64 * $instances} {incr cell} {
            if {[dict exists $cells $cell]} {
                lappend row {*}[dict get $cells $cell]
            } else {
                lappend row {*}$base
            }
        }
        lappend rows $row
    }
    foreach {index column value} $overrides {
        lset rows $index $column $value
    }
    return $rows
}

set vdd 1.2
set pulse [evaluation::pulse 1.0e-9]
set rise [dict get $pulse rise]
set fall [dict get $pulse fall]
set start [dict get $pulse fall_start]

puts "eval: stimulus"

test pulse-times {RST rises at 65 ps and falls a width plus an edge later} -body {
    lmap key {rise_start rise fall_start fall fall_end stop} {
        format %.4g [expr {[dict get $pulse $key] * 1e12}]
    }
} -result {50 65 1080 1095 1110 1.206e+04}

test pulse-bad {a reset width that is not a positive time fails} -body {
    evaluation::pulse -1e-9
} -returnCodes error -result {reset width '-1e-9' is not a positive time}

test pulse-garbled {a reset width that is no number fails} -body {
    evaluation::pulse 1ns
} -returnCodes error -result {reset width '1ns' is not a positive time}

test checkerboard {cell 0 0 stores a 0 and its neighbours a 1} -body {
    list [evaluation::stored 0 0] [evaluation::stored 0 1] [evaluation::stored 1 0] [evaluation::stored 7 7]
} -result {0 1 1 0}

test testbench-ic {the initial condition writes the checkerboard on both nodes} -body {
    set text [evaluation::testbench XDUT 1e-9 1.2]
    list [regexp {v\(XDUT\.q_0_0\)=0 v\(XDUT\.qb_0_0\)=1\.2 v\(XDUT\.q_0_1\)=1\.2 v\(XDUT\.qb_0_1\)=0} $text] \
        [regexp -all {v\(XDUT\.q_\d_\d\)=} $text]
} -result {1 64}

test testbench-pins {each instance has 37 pins and bitlines of its own} -body {
    set text [evaluation::testbench {XA XB} 1e-9 1.2]
    set lines [lsearch -all -inline -regexp [split $text \n] {^X[AB] }]
    list [lmap line $lines { expr {[llength $line] - 2} }] \
        [lindex [lindex $lines 0] 20] [lindex [lindex $lines 1] 20]
} -result {{37 37} bla0 blb0}

test array-pins {the pins follow the port order of the block, with the suffix on the bitlines only} -body {
    set pins [spice::array_pins 8 8 a]
    list [llength $pins] [lrange $pins 0 1] [lrange $pins 9 11] [lindex $pins 19] [lindex $pins 27] [lrange $pins end-1 end]
} -result {37 {rst sel0} {pre_n we d0} bla0 blba0 {vdd 0}}

test testbench-rst {RST has its 30 ps edges at the pulse times} -body {
    set text [evaluation::testbench XDUT 1e-9 1.2]
    regexp -line {^VRST rst 0 pwl\((.*)\)$} $text -> points
    set points
} -result {0 0 5e-11 0 8e-11 {vdd} 1.08e-09 {vdd} 1.11e-09 0}

test testbench-reset {a start from reset holds RST high from the operating point and sets no stored data} -body {
    set text [evaluation::testbench XDUT 0.12e-9 1.2 reset]
    regexp -line {^VRST rst 0 pwl\((.*)\)$} $text -> points
    list $points [regexp {\.ic } $text]
} -result {{0 {vdd} 2e-10 {vdd} 2.3e-10 0} 0}

test testbench-start {an unknown start fails} -body {
    evaluation::testbench XDUT 1e-9 1.2 warm
} -returnCodes error -result {start 'warm' is neither stored nor reset}

test least-tree {the least of five terms nests min() pairwise} -body {
    evaluation::least {a b c d e}
} -result {min(min(min(a,b),min(c,d)),e)}

test least-empty {no term fails} -body {
    evaluation::least {}
} -returnCodes error -result {no term to take the least of}

puts "eval: waveform analysis"

set times {0 1.0e-9 1.1e-9 1.5e-9 1.6e-9 12.065e-9}

test reached-crossing {a crossing is interpolated between points} -body {
    set rows [waves {0 1e-9 2e-9} {0 0 1.2} 0]
    format %.4g [evaluation::reached $rows 1 0.96 0.5e-9]
} -result 1.8e-09

test reached-above {a column already at the level gives the moment itself} -body {
    set rows [waves {0 1e-9 2e-9} {1.2 1.2 1.2} 0]
    evaluation::reached $rows 1 0.96 0.5e-9
} -result 0.5e-9

test reached-never {a column that never reaches the level gives nothing} -body {
    set rows [waves {0 1e-9 2e-9} {0 0.5 0.9} 0]
    evaluation::reached $rows 1 0.96 0.5e-9
} -result {}

test judge-cycle {the cycle runs from the RST rise, so it holds the reset width} -body {
    set rows [waves {0 1.0e-9 1.1e-9 1.5e-9 1.6e-9} {1.2 0 0 0.0 1.2} 0]
    format %.4g [expr {[dict get [evaluation::judge $rows $pulse $vdd 1] cycle] * 1e9}]
} -result 1.515

test judge-just-resolved {a least split just above 0.8 vdd resolves} -body {
    set rows [waves {0 1.0e-9 1.1e-9 1.5e-9 12.065e-9} {1.2 0 0 0.961 0.961} 0]
    format %.4g [expr {[dict get [evaluation::judge $rows $pulse $vdd 1] cycle] * 1e9}]
} -result 1.435

test judge-just-unresolved {a least split just below 0.8 vdd runs to the full length} -body {
    set rows [waves {0 1.0e-9 1.1e-9 1.5e-9 12.065e-9} {1.2 0 0 0.959 0.959} 0]
    format %.4g [expr {[dict get [evaluation::judge $rows $pulse $vdd 1] cycle] * 1e9}]
} -result 12

test judge-cut-short {an unresolved run that ended early fails} -body {
    set rows [waves {0 1.0e-9 1.1e-9 1.5e-9} {1.2 0 0 0.5} 0]
    evaluation::judge $rows $pulse $vdd 1
} -returnCodes error -match glob -result {the run ended at 1.5e-9 s, unresolved and before its length}

test judge-unerased {data that the reset left in place resolves at the RST fall} -body {
    set rows [waves {0 1.0e-9 1.1e-9 1.5e-9} {1.2 1.2 1.2 1.2} 0]
    format %.4g [expr {[dict get [evaluation::judge $rows $pulse $vdd 1] cycle] * 1e9}]
} -result 1.03

test judge-response {bit 8 row + column reads 1 where q is above qb} -body {
    set rows [waves {0 1.0e-9 1.6e-9 12.065e-9} {1.2 0 1.2 1.2} 0 {21 {1.2 0.0} 63 {0.7 0.6}}]
    set bits [lindex [dict get [evaluation::judge $rows $pulse $vdd 1] responses] 0]
    list [string first 1 $bits] [string last 1 $bits] [evaluation::ones $bits]
} -result {21 63 0.03125}

test judge-pair {a second instance has its own response} -body {
    set rows [waves {0 1.0e-9 1.6e-9 12.065e-9} {1.2 0 1.2 1.2} 0 {64 {1.2 0.0}} 2]
    set responses [dict get [evaluation::judge $rows $pulse $vdd 2] responses]
    list [string first 1 [lindex $responses 0]] [string first 1 [lindex $responses 1]]
} -result {-1 0}

# The residual columns of cells 3 and 60 at the start of the fall edge
set fallTimes [list 0 1.0e-9 $start $fall 1.6e-9 12.065e-9]
set fallLeast {1.2 0 0 0 1.2 1.2}

test residual-edge-start {the residual is read where the RST fall begins, not at its midpoint} -body {
    set rows [waves $fallTimes $fallLeast 0 {} 1 {2 10 40e-6 3 10 500e-6} {0.0 0.0}]
    format %.4g [expr {[dict get [evaluation::judge $rows $pulse $vdd 1] residual] * 1e6}]
} -result 40

test residual-largest-first {the larger of two residuals is taken, larger in the first pair} -body {
    set cells {3 {0 0} 60 {0 0}}
    set rows [waves $fallTimes $fallLeast 0 $cells 1 {2 10 40e-6 2 124 -10e-6} {0.0 0.0}]
    format %.4g [expr {[dict get [evaluation::judge $rows $pulse $vdd 1] residual] * 1e6}]
} -result 40

test residual-largest-second {the larger of two residuals is taken, larger in the second pair} -body {
    set cells {3 {0 0} 60 {0 0}}
    set rows [waves $fallTimes $fallLeast 0 $cells 1 {2 10 10e-6 2 124 -40e-6} {0.0 0.0}]
    format %.4g [expr {[dict get [evaluation::judge $rows $pulse $vdd 1] residual] * 1e6}]
} -result 40

test residual-either-sense {a residual with qb above q counts by its size} -body {
    set cells {3 {0 0}}
    set rows [waves $fallTimes $fallLeast 0 $cells 1 {2 11 25e-6} {0.0 0.0}]
    format %.4g [expr {[dict get [evaluation::judge $rows $pulse $vdd 1] residual] * 1e6}]
} -result 25

test energy-constant {1 mA drawn over the cycle gives vdd times the charge over 64} -body {
    set rows [waves {0 1.0e-9 1.1e-9 1.5e-9 1.6e-9} {1.2 0 0 0.0 1.2} -1e-3]
    set result [evaluation::judge $rows $pulse $vdd 1]
    set expected [expr {1.2 * 1e-3 * [dict get $result cycle] / 64}]
    near [dict get $result energy] $expected 1e-9
} -result 1

test energy-window {charge outside the cycle is not counted} -body {
    set rows [waves {0 1.0e-9 1.1e-9 1.5e-9 1.6e-9 2e-9} {1.2 0 0 0.0 1.2 1.2} -1e-3]
    lset rows 5 3 -1.0
    set result [evaluation::judge $rows $pulse $vdd 1]
    near [dict get $result energy] [expr {1.2 * 1e-3 * [dict get $result cycle] / 64}] 1e-9
} -result 1

test energy-sense {charge returned to the supply counts against the energy} -body {
    set rows [waves {0 1.0e-9 1.1e-9 1.5e-9 1.6e-9} {1.2 0 0 0.0 1.2} 1e-3]
    expr {[dict get [evaluation::judge $rows $pulse $vdd 1] energy] < 0}
} -result 1

test charge-trapezoid {a ramp of current integrates to its area} -body {
    set rows {{0 0 0 0} {1e-9 0 0 -2e-3} {2e-9 0 0 -2e-3}}
    format %.4g [evaluation::charge $rows 3 0.5e-9 2e-9]
} -result 2.75e-12

test charge-empty {an empty window fails} -body {
    evaluation::charge {{0 0 0 0} {1e-9 0 0 0}} 3 1e-9 1e-9
} -returnCodes error -result {charge window 1e-9 to 1e-9 is empty}

puts "eval: hand figure of the cycle"

# Cells 3 and 60 resolve late, every other cell at 1.2 ns
proc lateWaves {late3 late60} {
    set times {0 1.0e-9 1.1e-9 1.2e-9 1.3e-9 1.4e-9 1.5e-9 12.065e-9}
    set rows [waves $times {1.2 0 0 0 0 0 1.2 1.2} 0 {} 1 {} {0.0 1.2}]
    foreach index {1 2} { for {set column 4} {$column < 132} {incr column} { lset rows $index $column 0.0 } }
    foreach {cell splits} [list 3 $late3 60 $late60] {
        foreach index {1 2 3 4 5 6 7} split [concat 0 0 $splits] {
            lset rows $index [expr {4 + 2 * $cell}] 0.0
            lset rows $index [expr {5 + 2 * $cell}] $split
        }
    }
    return $rows
}

test slowest-first {the later of two slow pairs is taken, later in the first} -body {
    set rows [lateWaves {0.06 0.12 0.5 1.2 1.2} {0.06 0.12 1.2 1.2 1.2}]
    lmap value [evaluation::slowest $rows 4 $fall 1.2] { format %.4g $value }
} -result {3 1.3e-09 1.466e-09}

test slowest-second {the later of two slow pairs is taken, later in the second} -body {
    set rows [lateWaves {0.06 0.12 1.2 1.2 1.2} {0.06 0.12 0.5 1.2 1.2}]
    lmap value [evaluation::slowest $rows 4 $fall 1.2] { format %.4g $value }
} -result {60 1.3e-09 1.466e-09}

test slowest-anchor {the anchor is the last rise through 0.1 vdd before resolution} -body {
    set rows [lateWaves {0.13 0.06 0.5 1.2 1.2} {0.06 0.12 1.2 1.2 1.2}]
    lmap value [evaluation::slowest $rows 4 $fall 1.2] { format %.4g $value }
} -result {3 1.314e-09 1.466e-09}

test slowest-unresolved {a pair that never resolves has no anchor} -body {
    set rows [lateWaves {0.06 0.12 0.5 0.9 0.9} {0.06 0.12 1.2 1.2 1.2}]
    evaluation::slowest $rows 4 $fall 1.2
} -result {3 {} {}}

test hand-cycle {the hand cycle adds tau ln 8 to the anchor time from the RST rise} -body {
    set rows [lateWaves {0.06 0.12 0.5 1.2 1.2} {0.06 0.12 1.2 1.2 1.2}]
    lassign [evaluation::hand_cycle $rows $pulse 1.2 tt] cell hand
    list $cell [format %.4g [expr {$hand * 1e12}]]
} -result {3 1347}

test hand-corner {a corner without a time constant fails} -body {
    evaluation::hand_cycle {} $pulse 1.2 nokit_corner
} -returnCodes error -result {no regeneration time constant for corner nokit_corner}

puts "eval: responses and logs"

test ones-count {ones over the length} -body {
    list [evaluation::ones 0110] [evaluation::ones 0000] [evaluation::ones 1111]
} -result {0.5 0.0 1.0}

test ones-garbled {a response with another character fails} -body {
    evaluation::ones 01x0
} -returnCodes error -result {response '01x0' is not a string of bits}

test distance-count {differing positions over the length, in percent} -body {
    list [pair::distance 0000 0000] [pair::distance 0000 1111] [pair::distance 0101 0111] [pair::distance 0111 0101]
} -result {0.0 100.0 25.0 25.0}

test distance-lengths {responses of two lengths fail} -body {
    pair::distance 0101 010
} -returnCodes error -result {responses of 4 and 3 bits}

test distance-garbled {a garbled response fails} -body {
    pair::distance 0101 01a1
} -returnCodes error -result {response '01a1' is not a string of bits}

test stopped-kept {the pause of a met stop condition is dropped} -body {
    set log "x : condition met: stop  when time > 1e-09\ndoAnalyses: pause requested\nfig ran 1"
    spice::figures [evaluation::stopped $log] ran
} -result {ran 1.0}

test stopped-unexplained {a pause without a met stop condition still fails} -body {
    spice::figures [evaluation::stopped "doAnalyses: pause requested\nfig ran 1"] ran
} -returnCodes error -result {ngspice reported: doAnalyses: pause requested}

test stopped-other {another message beside the stop still fails} -body {
    set log "condition met: stop\ndoAnalyses: pause requested\nError: no such vector v(least)\nfig ran 1"
    spice::figures [evaluation::stopped $log] ran
} -returnCodes error -result {ngspice reported: Error: no such vector v(least)}

test options-split {the bench's own options are taken out} -body {
    evaluation::options {-corner tt -width 2e-9 -dir x -cap 2p}
} -result {{width 2e-9 cap 2p} {-corner tt -dir x}}

cleanupTests
