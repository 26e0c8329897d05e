# Systematic decision bias of the bit cell

set here [file dirname [file normalize [info script]]]
source [file join $here spice.tcl]

namespace eval bias {
    # 19 halvings of +-5 uA leave 20 pA, well inside one sample's spread
    variable steps 19
    variable span 5e-6
}

# Bisect the value where a decision flips; decide returns 0 or 1
proc bias::bisect {decide low high steps} {
    if {![string is double -strict $low] || ![string is double -strict $high] || $low >= $high} {
        error "bisection range $low to $high is not increasing"
    }
    set at_low [{*}$decide $low]
    set at_high [{*}$decide $high]
    if {$at_low == $at_high} {
        error "the decision does not flip between $low and $high"
    }
    for {set i 0} {$i < $steps} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[{*}$decide $middle] == $at_low} { set low $middle } else { set high $middle }
    }
    return [expr {($low + $high) / 2.0}]
}

# Decide from the end voltages of the storage nodes
# A pair 0.1 V apart is decided, because noise can no longer turn it.
proc bias::winner {figures} {
    foreach name {vq vqb} {
        if {![dict exists $figures $name]} { error "the run printed no node voltages" }
    }
    set vq [dict get $figures vq]
    set vqb [dict get $figures vqb]
    if {abs($vq - $vqb) < 0.1} {
        error "the cell is undecided at the end of the run (q $vq, qb $vqb)"
    }
    return [expr {$vq > $vqb}]
}

# Run one evaluation with a DC current into Q
proc bias::decide {run current} {
    set vdd [dict get $run vdd]
    set deck [spice::deck $run bias "bit cell decision with a current into Q" \
"Xcell q qb r wl bl blb vdd 0 puf_bitcell
Vdd vdd 0 $vdd
Vbl bl 0 $vdd
Vblb blb 0 $vdd
Vwl wl 0 0
Vr r 0 pwl(0 $vdd 1n $vdd 1.05n 0)
Iq 0 q $current
.tran 2p 12n" \
"run
meas tran vq find v(q) at=12n
meas tran vqb find v(qb) at=12n
echo fig vq \$&vq
echo fig vqb \$&vqb"]
    return [winner [spice::figures [spice::run $run $deck] {vq vqb}]]
}

# Current into Q at which the decision flips, in A
proc bias::flip_current {run} {
    variable steps
    variable span
    return [bisect [list bias::decide $run] -$span $span $steps]
}

proc bias::main {argv} {
    set run [spice::setup $argv]
    set started [clock milliseconds]
    set current [flip_current $run]
    spice::report bias_current_na [expr {$current * 1e9}]
    puts stderr [format "bias bench at %s in %.1f s" [dict get $run corner] \
        [expr {([clock milliseconds] - $started) / 1000.0}]]
}

if {[info script] eq $::argv0} {
    if {[catch {bias::main $argv} message]} {
        puts stderr "bias bench failed: $message"
        exit 1
    }
}
