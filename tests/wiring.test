# Wiring balance tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench wiring.tcl]
set cases [file join $root tests cases wiring]
puts "wiring.test: cases in tests/cases/wiring"

# Q 1.0 + 0.2 fF and QB 0.97 + 0.2 fF, summed by hand
test q-heavier {Q heavier by 30 aF gives +30 aF} {
    set figures [wiring::figures [file join $cases q_heavy.spice]]
    list [format %.2f [dict get $figures q_wiring_af]] [format %.2f [dict get $figures qb_wiring_af]] \
        [format %.2f [dict get $figures wiring_diff_af]]
} {1200.00 1170.00 30.00}
test qb-heavier {QB heavier by 30 aF gives -30 aF} {
    format %.2f [dict get [wiring::figures [file join $cases qb_heavy.spice]] wiring_diff_af]
} -30.00
test missing {a missing netlist fails} -body {
    wiring::figures [file join $cases nothing.spice]
} -returnCodes error -match glob -result {netlist * cannot be read}
test garbled {a capacitor value that is no number fails} -body {
    wiring::figures [file join $cases garbled.spice]
} -returnCodes error -result {unparsed capacitor line: Cw0 Q QB 2fF}
test no-qb {a netlist without QB wiring fails} -body {
    wiring::figures [file join $cases no_qb.spice]
} -returnCodes error -match glob -result {netlist * has no wiring on QB}
test empty {a netlist without capacitors fails} -body {
    wiring::figures [file join $cases empty.spice]
} -returnCodes error -match glob -result {netlist * holds no capacitor}

cleanupTests
