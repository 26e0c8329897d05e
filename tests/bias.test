# Decision bias bench tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench bias.tcl]
puts "bias.test: bisection and decision parsing"

proc above {threshold value} { expr {$value > $threshold} }
proc below {threshold value} { expr {$value < $threshold} }

test bisect-rising {a decision that turns on at +0.3 is found} {
    format %.4f [bias::bisect {above 0.3} -1 1 20]
} 0.3000
test bisect-falling {a decision that turns off at -0.2 is found} {
    format %.4f [bias::bisect {below -0.2} -1 1 20]
} -0.2000
test bisect-edge {a flip just inside the range is found} {
    format %.4f [bias::bisect {above 0.999} -1 1 20]
} 0.9990
test bisect-none {a range without a flip fails} -body {
    bias::bisect {above 2} -1 1 20
} -returnCodes error -result {the decision does not flip between -1 and 1}
test bisect-reversed {a reversed range fails} -body {
    bias::bisect {above 0} 1 -1 20
} -returnCodes error -result {bisection range 1 to -1 is not increasing}
test bisect-garbled {a range that is no number fails} -body {
    bias::bisect {above 0} low 1 20
} -returnCodes error -result {bisection range low to 1 is not increasing}

test winner-q {Q high wins} {
    bias::winner {vq 1.2 vqb 1e-5}
} 1
test winner-qb {QB high wins} {
    bias::winner {vq 2e-5 vqb 1.19}
} 0
test winner-just-decided {a pair 0.1 V apart is decided} {
    bias::winner {vq 0.55 vqb 0.45}
} 1
test winner-undecided {a pair just under 0.1 V apart fails} -body {
    bias::winner {vq 0.5499 vqb 0.45}
} -returnCodes error -match glob -result {the cell is undecided*}
test winner-missing {figures without both node voltages fail} -body {
    bias::winner {vq 1.2}
} -returnCodes error -result {the run printed no node voltages}
test garbled-figure {a printed voltage that is no number fails} -body {
    spice::figures "fig vq high\nfig vqb 0" {vq vqb}
} -returnCodes error -result {figure vq has no number: 'high'}

test corner-unknown {a corner the limits file lacks fails} -body {
    spice::setup {-corner nokit_corner -dir /nonexistent}
} -returnCodes error -result {unknown corner nokit_corner}
test netlist-missing {a missing netlist fails} -body {
    spice::setup [list -corner tt -netlist [file join $root build nothing.spice] -dir [makeDirectory bias_scratch]]
} -returnCodes error -match glob -result {netlist * is missing}

cleanupTests
