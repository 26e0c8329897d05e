# Reset, write and read bench of the bit cell

set here [file dirname [file normalize [info script]]]
source [file join $here spice.tcl]
source [file join $here cellnet.tcl]
source [file join $here latch.tcl]

namespace eval cell {
    variable edge 50p
    variable reset_start 0.2n
    variable reset_width 1n
    variable settle 8n
    variable skew_v 1e-3
    variable pulse 0.5n
}

# Find the first bitline level, going down, at which the cell flips
proc cell::flip_level {rows} {
    lassign [lindex $rows 0] level0 split0
    if {$split0 <= 0} { error "the sweep does not start in the stored state" }
    for {set i 1} {$i < [llength $rows]} {incr i} {
        lassign [lindex $rows [expr {$i - 1}]] level0 split0
        lassign [lindex $rows $i] level1 split1
        if {$level1 >= $level0} { error "the sweep does not run downwards" }
        if {$split1 <= 0} {
            return [expr {$level0 + ($level1 - $level0) * $split0 / ($split0 - $split1)}]
        }
    }
    return 0.0
}

# Take the largest of several readings
proc cell::worst {values} {
    if {[llength $values] == 0} { error "no reading to compare" }
    foreach value $values {
        if {![string is double -strict $value]} { error "reading is not a number: $value" }
    }
    return [tcl::mathfunc::max {*}$values]
}

# Judge a stored state from the two node voltages
proc cell::holds {q qb vdd state} {
    set high [expr {0.9 * $vdd}]
    set low [expr {0.1 * $vdd}]
    if {$state} { return [expr {$q >= $high && $qb <= $low}] }
    return [expr {$qb >= $high && $q <= $low}]
}

proc cell::testbench {sources} {
    return "VDD vdd 0 {vdd}
$sources
XDUT q qb r wl bl blb vdd 0 puf_bitcell"
}

# Reset from a stored state and let the cell resolve
proc cell::reset {run state skew} {
    variable edge
    variable reset_start
    variable reset_width
    variable settle
    set vdd [dict get $run vdd]
    set e [cellnet::number $edge]
    set rise [cellnet::number $reset_start]
    set fall [expr {$rise + $e + [cellnet::number $reset_width]}]
    set released [expr {$fall + $e / 2}]
    set stop [expr {$fall + $e + [cellnet::number $settle]}]
    set stored [expr {$state ? "v(q)=$vdd v(qb)=0" : "v(q)=0 v(qb)=$vdd"}]
    set data [file join [dict get $run dir] reset$state.txt]
    file delete $data
    set deck [spice::deck $run reset$state "reset from $state" "[testbench "VR r 0 pwl(0 0 $rise 0 [expr {$rise + $e}] {vdd} $fall {vdd} [expr {$fall + $e}] 0)
VWL wl 0 0
VBL bl 0 {vdd}
VBLB blb 0 {vdd}
ISKEW 0 q dc $skew"]
.nodeset $stored" "tran 1p $stop 0 2p
let apart = abs(v(q) - v(qb))
wrdata $data v(q) v(qb) apart
echo fig ran 1"]
    spice::figures [spice::run $run $deck] ran
    set rows [spice::columns $data 3]

    # Give an unresolved cell the run's length after the release, so a limit catches it
    set resolved [spice::rise_time $rows 3 [expr {0.8 * $vdd}] $released]
    if {$resolved eq ""} { set resolved $stop }
    dict create \
        qend [spice::at $rows 1 $fall] qbend [spice::at $rows 2 $fall] \
        residual [expr {[spice::at $rows 1 $released] - [spice::at $rows 2 $released]}] \
        resolve [expr {$resolved - $released}] \
        qlast [lindex $rows end 1] qblast [lindex $rows end 2]
}

# Write both values and read each of them
proc cell::access {run} {
    variable edge
    variable pulse
    set vdd [dict get $run vdd]
    set e [cellnet::number $edge]
    set p [cellnet::number $pulse]
    set slot [expr {$p + 4 * $e + 0.5e-9}]
    set wl "0 0"
    set bl "0 {vdd}"
    set blb "0 {vdd}"
    set windows {}
    foreach {step action} {1 read 2 write0 3 read 4 write1 5 read} {
        set open [expr {$step * $slot}]
        set close [expr {$open + $e + $p}]
        lappend windows $step $action [expr {$open + $e / 2}] [expr {$close + $e}] [expr {$open + $slot - $e}]
        append wl " $open 0 [expr {$open + $e}] {vdd} $close {vdd} [expr {$close + $e}] 0"
        set drive " [expr {$open - 2 * $e}] {vdd} [expr {$open - $e}] 0 [expr {$close + 2 * $e}] 0 [expr {$close + 3 * $e}] {vdd}"
        if {$action eq "write0"} { append bl $drive }
        if {$action eq "write1"} { append blb $drive }
    }
    set stop [expr {6 * $slot}]
    set data [file join [dict get $run dir] access.txt]
    file delete $data
    set deck [spice::deck $run access "write and read" "[testbench "VR r 0 0
VWL wl 0 pwl($wl)
VBL bl 0 pwl($bl)
VBLB blb 0 pwl($blb)"]
.nodeset v(q)=$vdd v(qb)=0" "tran 1p $stop 0 2p
let split = v(q) - v(qb)
let flipped = -split
wrdata $data v(q) v(qb) split flipped
echo fig ran 1"]
    spice::figures [spice::run $run $deck] ran
    set rows [spice::columns $data 4]

    # Judge each window
    set result [dict create write0 1 write1 1 read 1 lows {} times {}]
    set state 1
    foreach {step action open close after} $windows {
        switch -- $action {
            read {
                dict lappend result lows [spice::peak $rows [expr {$state ? 2 : 1}] $open $close]
            }
            write0 - write1 {
                set state [expr {$action eq "write1"}]
                set flip [spice::rise_time $rows [expr {$state ? 3 : 4}] 0.0 $open]
                if {$flip eq "" || $flip > $close} {
                    dict set result $action 0
                } else {
                    dict lappend result times [expr {$flip - $open}]
                }
            }
        }
        set q [spice::at $rows 1 $after]
        set qb [spice::at $rows 2 $after]
        if {![holds $q $qb $vdd $state]} {
            dict set result [expr {$action eq "read" ? "read" : $action}] 0
        }
    }
    return $result
}

# Sweep one bitline down with the word line open
proc cell::margin {run state} {
    set vdd [dict get $run vdd]
    set data [file join [dict get $run dir] margin$state.txt]
    file delete $data
    if {$state == 0} {
        set stored "v(q)=$vdd v(qb)=0"
        set swept vbl
        set split "v(q) - v(qb)"
    } else {
        set stored "v(q)=0 v(qb)=$vdd"
        set swept vblb
        set split "v(qb) - v(q)"
    }
    set deck [spice::deck $run margin$state "write margin to $state" "[testbench "VR r 0 0
VWL wl 0 {vdd}
VBL bl 0 {vdd}
VBLB blb 0 {vdd}"]
.nodeset $stored" "dc $swept $vdd 0 -1m
let split = $split
wrdata $data split
echo fig swept 1"]
    spice::figures [spice::run $run $deck] swept
    flip_level [spice::columns $data 1]
}

# Read current of a cell holding 0, wordline and both bitlines at vdd
proc cell::read_current {run} {
    set vdd [dict get $run vdd]
    set deck [spice::deck $run current "read current" "[testbench "VR r 0 0
VWL wl 0 {vdd}
VBL bl 0 {vdd}
VBLB blb 0 {vdd}"]
.nodeset v(q)=0 v(qb)=$vdd" "op
echo fig current \$&i(vbl)
echo fig q \$&v(q)"]
    set figures [spice::figures [spice::run $run $deck] {current q}]
    if {[dict get $figures q] > $vdd / 2} { error "the cell lost its 0 in the read" }
    return [expr {-[dict get $figures current]}]
}

proc cell::main {argv} {
    variable skew_v
    set run [spice::setup $argv]
    set vdd [dict get $run vdd]
    set handle [open [dict get $run netlist]]
    set roles [cellnet::roles [cellnet::devices [read $handle]]]
    close $handle
    puts stderr "cell bench at [dict get $run corner]"

    # Reset from each stored value
    # A cell without mismatch gets a current at Q that moves its metastable point by 1 mV,
    # because a perfectly balanced cell would resolve on numerical noise alone.
    set skew 0
    if {[dict get $run seed] eq ""} {
        set skew [expr {[dict get [latch::sweep $run] g] * $skew_v}]
    }
    set resets [dict create]
    foreach state {1 0} { dict set resets $state [reset $run $state $skew] }
    set highs {}
    set times {}
    set rails {}
    foreach state {1 0} {
        set figures [dict get $resets $state]
        lappend highs [dict get $figures qend] [dict get $figures qbend]
        lappend times [dict get $figures resolve]
        set q [dict get $figures qlast]
        set qb [dict get $figures qblast]
        lappend rails [expr {max($vdd - max($q, $qb), min($q, $qb))}]
    }
    set memory [expr {([dict get $resets 1 residual] - [dict get $resets 0 residual]) / 2.0}]

    # Write, read and find the write margins
    set access [access $run]
    set margins [list [margin $run 0] [margin $run 1]]
    set current [read_current $run]

    # Report
    spice::report cell_ratio [cellnet::ratio $roles pulldown access]
    spice::report pullup_ratio [cellnet::ratio $roles upper access]
    spice::report reset_high_mv [expr {[worst $highs] * 1e3}]
    spice::report reset_memory_uv [expr {$memory * 1e6}]
    spice::report resolve_ns [expr {[worst $times] * 1e9}]
    spice::report rail_mv [expr {[worst $rails] * 1e3}]
    foreach name {write0 write1 read} {
        spice::report ${name}_ok [dict get $access $name] %d
    }
    if {[llength [dict get $access times]] == 2} {
        spice::report write_ps [expr {[worst [dict get $access times]] * 1e12}]
    }
    spice::report write0_margin_mv [expr {[lindex $margins 0] * 1e3}]
    spice::report write1_margin_mv [expr {[lindex $margins 1] * 1e3}]
    spice::report write_margin_mv [expr {[tcl::mathfunc::min {*}$margins] * 1e3}]
    spice::report read_disturb_mv [expr {[worst [dict get $access lows]] * 1e3}]
    spice::report read_current_ua [expr {$current * 1e6}] %.2f
}

if {[info script] eq $::argv0} {
    if {[catch {cell::main $argv} message]} {
        puts stderr "cell bench failed: $message"
        exit 1
    }
}
