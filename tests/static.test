# Static noise bench procedures
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set argv0 [info script]
source [file join $root bench static.tcl]

# Read a case file
proc slurp {name} {
    set handle [open [file join $::root tests cases static $name]]
    set text [read $handle]
    close $handle
    return $text
}

# Half of the flat case cell
proc flatHalf {{text ""}} {
    set cell [slurp flat_cell.spice]
    if {$text eq ""} { set text $cell }
    static::half $text [cellnet::roles [cellnet::devices $cell]]
}

# Instance lines of a netlist by device name
proc instances {text} {
    set found [dict create]
    foreach line [cellnet::lines $text] {
        if {[string match -nocase x* $line]} { dict set found [lindex $line 0] $line }
    }
    return $found
}

# Value of a behavioural pwl() text at a time, held flat beyond its ends
proc pwlAt {text time} {
    regexp {pwl\(time, (.*)\)} $text -> list
    set points [split [string map {{ } {}} $list] ,]
    set previous ""
    foreach {t v} $points {
        if {$time <= $t} {
            if {$previous eq ""} { return $v }
            lassign $previous t0 v0
            return [expr {$v0 + ($v - $v0) * ($time - $t0) / ($t - $t0)}]
        }
        set previous [list $t $v]
    }
    return [lindex $points end]
}

puts "static: half cell"

test half-gates {the pulldown and upper devices of each side take their own node as gate} {
    set before [instances [slurp flat_cell.spice]]
    set after [instances [flatHalf]]
    set changed {}
    dict for {name line} $before {
        if {[dict get $after $name] ne $line} { lappend changed "$name [lindex [dict get $after $name] 2]" }
    }
    lsort $changed
} {{X0 QB} {X11 Q} {X6 Q} {X7 QB}}

test half-name {the copy is renamed and closed} {
    set lines [cellnet::lines [flatHalf]]
    list [lrange [lindex $lines 0] 0 1] [lindex $lines end]
} {{.subckt puf_half} {.ends puf_half}}

test half-nested {a latch device inside a subcircuit fails} -body {
    set text [slurp nested_cell.spice]
    static::half $text [cellnet::roles [cellnet::devices $text]]
} -returnCodes error -match glob -result {*sits in a subcircuit*}

test half-missing {a netlist without the cell fails} -body {
    flatHalf "* empty\n.subckt other A B\nR1 A B 1k\n.ends other\n"
} -returnCodes error -match glob -result {*no subcircuit puf_bitcell*}

test half-wrong-gate {a pulldown whose gate is not the other node fails} -body {
    flatHalf [string map {{X11 VSS QB Q} {X11 VSS R Q}} [slurp flat_cell.spice]]
} -returnCodes error -match glob -result {*X11 has gate R, not QB*}

test half-lost-device {a device that the copy does not hold fails} -body {
    flatHalf [string map {{X6 VDD QB q_stack} {* X6 VDD QB q_stack}} [slurp flat_cell.spice]]
} -returnCodes error -match glob -result {*moved 3 gates of 4 devices*}

test half-unclosed {a cell without its end fails} -body {
    flatHalf [string map {.ends* {}} [string map {{.ends puf_bitcell} {}} [slurp flat_cell.spice]]]
} -returnCodes error -match glob -result {*not closed*}

puts "static: variance"

test variance-hand {a level of 3 for one unit and 1 for three has mean 1.5 and variance 0.75} {
    set rows {{0 3} {1 3} {1 1} {2.5 1} {4 1}}
    lmap value [static::variance $rows 1 0] { format %.6g $value }
} {1.5 0.75 4}

test variance-sine {a sine on uneven steps over whole periods has variance a^2 / 2} {
    set rows {}
    set time 0.0
    set k 0
    while {$time < 10.0} {
        lappend rows [list $time [expr {0.2 + 2e-3 * sin(2.0 * 3.141592653589793 * $time)}]]
        set time [expr {$time + (($k % 3) ? 1e-3 : 2.5e-3)}]
        incr k
    }
    lappend rows [list 10.0 0.2]
    lassign [static::variance $rows 1 0] mean value
    list [format %.4f $mean] [format %.4f [expr {$value / 2e-6}]]
} {0.2000 1.0000}

test variance-start {points before the start are left out} {
    set rows {{0 100} {1 -100} {2 1} {3 1} {3 -1} {4 -1}}
    lmap value [static::variance $rows 1 2] { format %.6g $value }
} {0 1 2}

test variance-empty {a start past the end fails} -body {
    static::variance {{0 1} {1 2}} 1 5
} -returnCodes error -match glob -result {*no time after*}

test variance-garbled {a value that is no number fails} -body {
    static::variance {{0 1} {1 x} {2 1}} 1 0
} -returnCodes error -match glob -result {*not numeric*}

test variance-backwards {a time that falls fails} -body {
    static::variance {{0 1} {2 1} {1 1}} 1 0
} -returnCodes error -match glob -result {*falls*}

puts "static: series sources"

test series-repeat {the sources are drawn alike twice} {
    expr {[static::series_sources 1e-7 1e-17 5e9 18e-12 200e-12] eq [static::series_sources 1e-7 1e-17 5e9 18e-12 200e-12]}
} 1

test series-seed {a second seed changes the sources} {
    set first [static::series_sources 1e-7 1e-17 5e9 18e-12 200e-12]
    set static::noise_seed 2
    set second [static::series_sources 1e-7 1e-17 5e9 18e-12 200e-12]
    set static::noise_seed 1
    expr {$first ne $second}
} 1

test series-joins {segments add up to one linear series across their joins} {
    set saved $static::segment
    set static::segment 4
    set lines [static::series_sources 1e-7 0 5e9 1e-12 9e-12]
    set static::segment $saved
    set values [noisesource::gaussian 1 1 0 4]
    lappend values {*}[noisesource::gaussian 1 2 0 4] {*}[noisesource::gaussian 1 3 0 2]
    set errors {}
    foreach time {0.0 2.5e-12 3.5e-12 4e-12 7.5e-12} {
        set k [expr {int(floor($time / 1e-12))}]
        set share [expr {$time / 1e-12 - $k}]
        set expected [expr {1e-7 * ((1 - $share) * [lindex $values $k] + $share * [lindex $values [expr {$k + 1}]])}]
        set sum 0.0
        foreach line $lines { set sum [expr {$sum + [pwlAt $line $time]}] }
        lappend errors [expr {abs($sum - $expected) < 1e-12}]
    }
    list [llength $lines] $errors
} {3 {1 1 1 1 1}}

puts "static: options"

test options-split {the step and cap are taken and the rest is handed on} {
    static::options {-corner tt -step 27e-12 -dir run/static -cap 18e-12}
} {{step 27e-12 cap 18e-12} {-corner tt -dir run/static}}

cleanupTests
