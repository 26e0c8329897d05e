# Two arrays of one sample evaluated once

set here [file dirname [file normalize [info script]]]
source [file join $here eval.tcl]

namespace eval pair {}

# Share of the positions where two responses differ, in percent
proc pair::distance {first second} {
    foreach bits [list $first $second] {
        if {![regexp {^[01]+$} $bits]} { error "response '$bits' is not a string of bits" }
    }
    if {[string length $first] != [string length $second]} {
        error "responses of [string length $first] and [string length $second] bits"
    }
    set differ 0
    foreach a [split $first ""] b [split $second ""] {
        if {$a ne $b} { incr differ }
    }
    return [expr {100.0 * $differ / [string length $first]}]
}

proc pair::main {argv} {
    lassign [evaluation::options $argv] chosen rest
    set run [spice::setup $rest]
    set width [dict get $chosen width]
    set cap [dict get $chosen cap]
    puts stderr "pair bench at [dict get $run corner], reset [format %.3g [expr {$width * 1e9}]] ns, step cap $cap"

    # Evaluate both chips in one run
    # Every device instance draws its own mismatch, so XA and XB are two chips.
    set result [evaluation::simulate $run {XA XB} $width $cap pair]
    lassign [dict get $result responses] first second
    puts "response_a $first"
    puts "response_b $second"
    spice::report hd_percent [distance $first $second] %.6g
    spice::report pair_cycle_ns [expr {[dict get $result cycle] * 1e9}]
}

if {[info script] eq $::argv0} {
    if {[catch {pair::main $argv} message]} {
        puts stderr "pair bench failed: $message"
        exit 1
    }
}
