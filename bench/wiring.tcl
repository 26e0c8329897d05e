# Wiring balance of the storage nodes

namespace eval wiring {}

# Sum the wiring capacitance of each net in an extracted netlist, in F
proc wiring::totals {path} {
    if {![file readable $path]} {
        error "netlist $path cannot be read"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set totals [dict create]
    set count 0
    foreach line [split $text \n] {
        if {![string match {C*} $line]} { continue }
        if {![regexp {^C\S+\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> a b value] ||
            ![string is double -strict $value] || $value < 0} {
            error "unparsed capacitor line: $line"
        }
        foreach net [list $a $b] {
            if {![dict exists $totals $net]} { dict set totals $net 0.0 }
            dict set totals $net [expr {[dict get $totals $net] + $value}]
        }
        incr count
    }
    if {$count == 0} {
        error "netlist $path holds no capacitor"
    }
    return $totals
}

# Figures of Q against QB, in aF
proc wiring::figures {path} {
    set totals [totals $path]
    foreach net {Q QB} {
        if {![dict exists $totals $net]} {
            error "netlist $path has no wiring on $net"
        }
    }
    set q [expr {[dict get $totals Q] * 1e18}]
    set qb [expr {[dict get $totals QB] * 1e18}]
    return [dict create q_wiring_af $q qb_wiring_af $qb wiring_diff_af [expr {$q - $qb}]]
}


if {[info exists argv0] && [file tail $argv0] eq "wiring.tcl"} {
    set path [lindex [concat $argv build/extracted/puf_bitcell.spice] 0]
    if {[catch {wiring::figures $path} result]} {
        puts stderr "wiring: $result"
        exit 1
    }
    dict for {name value} $result { puts [format "%s = %.2f" $name $value] }
}
