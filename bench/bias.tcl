# Systematic decision bias of the bit cell

namespace eval bias {
    variable corners {
        tt      {process tt vdd 1.2  temp 27}
        ss_cold {process ss vdd 1.08 temp -40}
        ff_hot  {process ff vdd 1.32 temp 125}
    }
    variable steps 16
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

# Read the storage node voltages that a run printed and decide
# A pair 0.1 V apart is decided, because noise can no longer turn it.
proc bias::winner {output} {
    if {![regexp {vq\s*=\s*(\S+)} $output -> vq] || ![regexp {vqb\s*=\s*(\S+)} $output -> vqb] ||
        ![string is double -strict $vq] || ![string is double -strict $vqb]} {
        error "the run printed no node voltages"
    }
    if {abs($vq - $vqb) < 0.1} {
        error "the cell is undecided at the end of the run (q $vq, qb $vqb)"
    }
    return [expr {$vq > $vqb}]
}

# Write the deck for one current into Q and run it
proc bias::decide {folder netlist corner current} {
    variable corners
    set spec [dict get $corners $corner]
    set vdd [dict get $spec vdd]
    set deck [file join $folder bias.sp]
    set channel [open $deck w]
    puts $channel "* bit cell decision with a current into Q
.lib cornerMOSlv.lib mos_[dict get $spec process]
.include [file normalize $netlist]
.temp [dict get $spec temp]
Xcell q qb r wl bl blb vdd 0 puf_bitcell
Vdd vdd 0 $vdd
Vbl bl 0 $vdd
Vblb blb 0 $vdd
Vwl wl 0 0
Vr r 0 pwl(0 $vdd 1n $vdd 1.05n 0)
Iq 0 q $current
.tran 2p 12n
.control
run
meas tran vq find v(q) at=12n
meas tran vqb find v(qb) at=12n
.endc
.end"
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b bias.sp 2>@1} output]
    cd $here
    if {$status} {
        error "ngspice failed: [lindex [split $output \n] end]"
    }
    return [winner $output]
}

# Current into Q at which the decision flips, in A
proc bias::flip_current {netlist corner} {
    variable corners
    variable steps
    if {![dict exists $corners $corner]} {
        error "corner $corner is not one of [dict keys $corners]"
    }
    if {![file readable $netlist]} {
        error "netlist $netlist cannot be read"
    }
    set folder [file join build bench bias_$corner]
    file mkdir $folder
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set channel [open [file join $folder .spiceinit] a]
    puts $channel "set num_threads=1"
    close $channel
    return [bisect [list bias::decide $folder $netlist $corner] -1e-6 1e-6 $steps]
}

if {[info exists argv0] && [file tail $argv0] eq "bias.tcl"} {
    set netlist [lindex $argv 0]
    if {$netlist eq ""} { set netlist build/extracted/puf_bitcell.spice }
    set chosen [lrange $argv 1 end]
    if {[llength $chosen] == 0} { set chosen tt }
    foreach corner $chosen {
        set started [clock milliseconds]
        if {[catch {bias::flip_current $netlist $corner} current]} {
            puts stderr "bias: $corner: $current"
            exit 1
        }
        puts [format "bias_current_na_%s = %.3f" $corner [expr {$current * 1e9}]]
        puts [format "bias_seconds_%s = %.1f" $corner [expr {([clock milliseconds] - $started) / 1000.0}]]
    }
}
