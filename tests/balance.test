# Balance bench tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench balance.tcl]
puts "balance.test: bisection, worst cell, map and log reading on made-up input"

# Decide like cells whose flip currents are known, 1 where Q wins
# A reversed cell lets Q win below its flip current.
proc madeUp {flips reversed currents} {
    set decisions {}
    set index 0
    foreach current $currents flip $flips {
        set wins [expr {$current > $flip}]
        if {$index in $reversed} { set wins [expr {!$wins}] }
        lappend decisions $wins
        incr index
    }
    return $decisions
}

# Count the evaluations of a decide command
proc counted {flips currents} {
    incr ::evaluations
    madeUp $flips {} $currents
}

# Bisection
test settle-found {every cell settles within half the last interval of its flip current} -body {
    set flips {-123e-9 0.7e-9 250e-9 -490e-9 490e-9 -1e-9}
    set found [balance::settle [list madeUp $flips {}] 6 -500e-9 500e-9 8]
    lmap value $found flip $flips { expr {abs($value - $flip) <= 1000e-9 / 512 + 1e-15} }
} -result {1 1 1 1 1 1}
test settle-count {one evaluation a halving and no more} -body {
    set ::evaluations 0
    balance::settle [list counted {10e-9 -20e-9}] 2 -500e-9 500e-9 8
    set ::evaluations
} -result 8
test settle-resolution {8 halvings of +-500 nA read a 17 nA cell as 17.58 nA} -body {
    format %.2f [expr {[lindex [balance::settle [list madeUp {17e-9} {}] 1 -500e-9 500e-9 8] 0] * 1e9}]
} -result 17.58
test settle-never-high {a cell that Q never wins inside the range fails} -body {
    balance::settle [list madeUp {5e-9 600e-9} {}] 2 -500e-9 500e-9 8
} -returnCodes error -result {no flip between -5e-07 and 5e-07 A in cell 1 (QB always)}
test settle-never-low {a cell that Q always wins inside the range fails} -body {
    balance::settle [list madeUp {-600e-9 5e-9} {}] 2 -500e-9 500e-9 8
} -returnCodes error -result {no flip between -5e-07 and 5e-07 A in cell 0 (Q always)}
test settle-end {a flip within the last interval of an end counts as none} -body {
    balance::settle [list madeUp {498e-9} {}] 1 -500e-9 500e-9 8
} -returnCodes error -result {no flip between -5e-07 and 5e-07 A in cell 0 (QB always)}
test settle-reversed {a cell whose decision runs the wrong way fails} -body {
    balance::settle [list madeUp {5e-9 40e-9} {1}] 2 -500e-9 500e-9 8
} -returnCodes error -match glob -result {no flip between * in cell 1 (Q always)}
test settle-short {an evaluation that drops a cell fails} -body {
    balance::settle {apply {{currents} { lrange [madeUp {0 0} {} $currents] 0 0 }}} 2 -500e-9 500e-9 8
} -returnCodes error -result {evaluation 1 gave 1 decisions for 2 cells}
test settle-garbled {a decision other than 0 or 1 fails} -body {
    balance::settle {apply {{currents} { list 1 yes }}} 2 -500e-9 500e-9 8
} -returnCodes error -result {decision 'yes' of cell 1 is neither 0 nor 1}
test settle-range {a range that does not increase fails} -body {
    balance::settle [list madeUp {0} {}] 1 500e-9 -500e-9 8
} -returnCodes error -match glob -result {bisection range * is not increasing}
test settle-steps {a halving count of zero fails} -body {
    balance::settle [list madeUp {0} {}] 1 -500e-9 500e-9 0
} -returnCodes error -result {halvings '0' is no positive count}

# Worst cell
test worst-order {the larger magnitude wins in both orders} -body {
    list [balance::worst {30e-9 -40e-9}] [balance::worst {-40e-9 30e-9}]
} -result {{1 -40e-9} {0 -40e-9}}
test worst-positive {a positive current can be the worst} -body {
    balance::worst {-19.9e-9 20.1e-9 3e-9}
} -result {1 20.1e-9}
test worst-empty {no current fails} -body {
    balance::worst {}
} -returnCodes error -result {no balancing current to judge}
test worst-garbled {a current that is no number fails} -body {
    balance::worst {1e-9 2nA}
} -returnCodes error -result {balancing current '2nA' is no number}

# Map
test map-layout {the map has a header and one line a row, in nA} -body {
    set currents {}
    for {set cell 0} {$cell < 64} {incr cell} { lappend currents [expr {$cell * 1e-9}] }
    set lines [split [balance::map $currents] \n]
    list [llength $lines] [lindex $lines 1 0] [lindex $lines 1 1] [lindex $lines 8 8]
} -result {9 0 0.00 63.00}
test map-count {a map of the wrong size fails} -body {
    balance::map {1e-9 2e-9}
} -returnCodes error -result {map needs 64 currents, not 2}

# Log of one evaluation
proc printed {{skip ""} {extra {}}} {
    set lines {"ngspice 5 -> print time[last]" "time[last] = 1.500000e-09"}
    foreach cell [balance::cells] {
        lassign $cell row column
        if {[list $row $column] eq $skip} continue
        set q [expr {($row + $column) % 2 ? 1.2 : 0.0}]
        lappend lines "v(xdut.q_${row}_$column)\[last\] = $q"
        lappend lines "v(xdut.qb_${row}_$column)\[last\] = [expr {1.2 - $q}]"
    }
    return [concat $lines $extra]
}
test read-good {every cell's split is read in row-major order} -body {
    lassign [balance::read_splits [printed]] stopped splits
    list $stopped [llength $splits] [lrange $splits 0 1] [balance::decisions [lrange $splits 0 3]]
} -result {1.500000e-09 64 {-1.2 1.2} {0 1 0 1}}
test read-paused {the pause of the stop condition is no error} -body {
    llength [lindex [balance::read_splits [concat {"1 : condition met: stop  when time > 2.3e-10 when v(least) > 0.1"} \
        {"doAnalyses: pause requested"} [printed]]] 1]
} -result 64
test read-paused-message {a convergence message on the stop condition's line is no error} -body {
    llength [lindex [balance::read_splits [concat \
        {"1 : condition met: stop  when time > 2.3e-10 when v(least) > 0.1doAnalyses: Too many iterations without convergence"} \
        {"" "tran simulation interrupted"} [printed]]] 1]
} -result 64
test read-pause-alone {a pause message without a stop condition fails} -body {
    balance::read_splits [printed "" {"doAnalyses: pause requested"}]
} -returnCodes error -result {ngspice reported: doAnalyses: pause requested}
test read-failure-after-stop {a convergence failure after other lines than the stop fails} -body {
    balance::read_splits [concat {"1 : condition met: stop  when time > 2.3e-10 when v(least) > 0.1"} \
        {"tran simulation interrupted" "doAnalyses: Too many iterations without convergence"} [printed]]
} -returnCodes error -result {ngspice reported: doAnalyses: Too many iterations without convergence}
test read-missing {a cell that was not printed fails} -body {
    balance::read_splits [printed {3 4}]
} -returnCodes error -result {node q of cell 3 4 was not printed}
test read-twice {a node printed twice fails} -body {
    balance::read_splits [printed "" {"v(xdut.qb_2_2)[last] = 0.1"}]
} -returnCodes error -result {node qb of cell 2 2 was printed twice}
test read-unknown {a node of a cell outside the array fails} -body {
    balance::read_splits [printed "" {"v(xdut.q_9_0)[last] = 0.1" "v(xdut.qb_9_0)[last] = 0.1"}]
} -returnCodes error -result {the evaluation printed nodes of unknown cells}
test read-garbled {a node value that is no number fails} -body {
    set lines [printed]
    lset lines 2 "v(xdut.q_0_0)\[last\] = nan"
    balance::read_splits $lines
} -returnCodes error -result {node q of cell 0 0 has no number: 'nan'}
test read-no-time {an evaluation without its end time fails} -body {
    balance::read_splits [lrange [printed] 2 end]
} -returnCodes error -result {the evaluation printed no end time}
test read-error {an ngspice error fails} -body {
    balance::read_splits [printed "" {"Error: no such vector v(xdut.q_0_0)"}]
} -returnCodes error -result {ngspice reported: Error: no such vector v(xdut.q_0_0)}
test read-convergence {a convergence failure fails} -body {
    balance::read_splits [printed "" {"doAnalyses: TRAN:  Timestep too small; time = 1e-09"}]
} -returnCodes error -match glob -result {ngspice reported: doAnalyses: TRAN:*}

# Decisions at the 0.1 V limit, in both senses
test decided-inside {splits just past 0.1 V decide} -body {
    balance::decisions {0.1001 -0.1001}
} -result {1 0}
test decided-outside {a split just under 0.1 V fails} -body {
    balance::decisions {0.5 -0.0999}
} -returnCodes error -result {cell 1 is undecided at the end of the evaluation (-0.0999 V)}

# Sources in the netlist
test sources-placed {64 sources go in before the end of the array} -body {
    set text [balance::insert_sources ".subckt puf_array8x8 A VSS\nR1 A VSS 1k\n.ends puf_array8x8\n"]
    set lines [split $text \n]
    list [llength [lsearch -all $lines Ibal_*]] [lindex $lines 2] [lindex $lines 65] [lindex $lines 66]
} -result {64 {Ibal_0_0 VSS q_0_0 dc 0} {Ibal_7_7 VSS q_7_7 dc 0} {.ends puf_array8x8}}
test sources-no-array {a netlist without the array fails} -body {
    balance::insert_sources ".subckt other A\n.ends other\n"
} -returnCodes error -result {the netlist holds no subcircuit puf_array8x8}
test sources-twice {a netlist with two arrays fails} -body {
    balance::insert_sources ".subckt puf_array8x8 A\n.ends puf_array8x8\n.subckt puf_array8x8 A\n.ends puf_array8x8\n"
} -returnCodes error -result {the netlist holds puf_array8x8 twice}

cleanupTests
