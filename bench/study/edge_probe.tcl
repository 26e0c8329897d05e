# Edge-column probes on a copy of the extracted array

# Usage: tclsh bench/study/edge_probe.tcl NETLIST OUTPUT MODE ?VALUE?
#   load AF     adds AF aF from QB of every cell of columns 0 and 7 to VSS
#   load AF AF  the same, left and right edge apart
#   load AF AF AF  the same, and a third value on QB of every cell of row 0
#   strip       gives the outer node Q of every edge cell the static coupling of an
#               inner cell of the same orientation (columns 2 and 5), and drops its
#               coupling to nets that an inner cell does not have

namespace eval probe {
    variable rows 8
    variable columns 8
    variable static {VSS VDD}
}

proc probe::read_lines {path} {
    if {![file readable $path]} { error "netlist $path cannot be read" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [split $text \n]
}

# Capacitors as {name a b value} with the line index
proc probe::capacitors {lines} {
    set found {}
    set index 0
    foreach line $lines {
        if {[regexp {^(C\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> name a b value]} {
            lappend found [list $index $name $a $b $value]
        }
        incr index
    }
    return $found
}

# Add a load from QB of the edge cells to VSS
proc probe::load {lines left right {bottom 0}} {
    variable rows
    variable columns
    set added {}
    for {set row 0} {$row < $rows} {incr row} {
        foreach column [list 0 [expr {$columns - 1}]] value [list $left $right] {
            if {$value > 0} { lappend added "Cprobe_${row}_$column qb_${row}_$column VSS ${value}e-18" }
        }
    }
    for {set column 0} {$column < $columns && $bottom > 0} {incr column} {
        lappend added "Cbottom_$column qb_0_$column VSS ${bottom}e-18"
    }
    return [insert $lines $added]
}

proc probe::insert {lines added} {
    set out {}
    set placed 0
    foreach line $lines {
        if {[regexp -nocase {^\s*\.ends\s+puf_array8x8} $line]} {
            lappend out {*}$added
            set placed 1
        }
        lappend out $line
    }
    if {!$placed} { error "no subcircuit puf_array8x8 in the netlist" }
    return $out
}

# Match the outer node's static coupling to an inner cell of the same orientation
proc probe::strip {lines} {
    variable rows
    variable columns
    variable static
    set caps [capacitors $lines]
    set last [expr {$columns - 1}]
    set drop {}
    set change [dict create]
    for {set row 0} {$row < $rows} {incr row} {
        foreach edge [list 0 $last] inner [list 2 [expr {$last - 2}]] {
            set nets [concat $static wl_$row]
            set reference [dict create]
            foreach cap $caps {
                lassign $cap index name a b value
                foreach {x y} [list $a $b $b $a] {
                    if {$x eq "q_${row}_$inner" && $y in $nets} { dict set reference $y $value }
                }
            }
            foreach cap $caps {
                lassign $cap index name a b value
                foreach {x y} [list $a $b $b $a] {
                    if {$x ne "q_${row}_$edge"} continue
                    if {$y in $nets} {
                        dict set change $index [list $name $a $b [dict get $reference $y]]
                    } elseif {[string match xdriver_* $y] || [string match xtap* $y]} {
                        lappend drop $index
                    }
                }
            }
        }
    }
    set out {}
    set index 0
    foreach line $lines {
        if {$index in $drop} {
            lappend out "* dropped: $line"
        } elseif {[dict exists $change $index]} {
            lappend out [join [dict get $change $index]]
        } else {
            lappend out $line
        }
        incr index
    }
    return $out
}

lassign $argv input output mode
set lines [probe::read_lines $input]
switch -- $mode {
    load {
        lassign [lrange $argv 3 end] left right bottom
        if {$right eq ""} { set right $left }
        if {$bottom eq ""} { set bottom 0 }
        foreach value [list $left $right $bottom] {
            if {![string is double -strict $value]} { error "load needs values in aF" }
        }
        set lines [probe::load $lines $left $right $bottom]
    }
    strip { set lines [probe::strip $lines] }
    default { error "unknown mode '$mode'" }
}
set handle [open $output w]
puts $handle [join $lines \n]
close $handle
puts "edge_probe: wrote $output ($mode)"
