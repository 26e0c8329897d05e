# Storage node coupling of the extracted array

namespace eval edge_coupling {
    variable rows {0 3 7}
    variable columns {0 7}
}

# Coupling of every net pair in an extracted netlist, in aF
proc edge_coupling::pairs {path} {
    if {![file readable $path]} {
        error "netlist $path cannot be read"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set pairs [dict create]
    foreach line [split $text \n] {
        if {![string match {C*} $line]} continue
        if {![regexp {^C\S+\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> a b value]
                || ![string is double -strict $value]} {
            error "unparsed capacitor line: $line"
        }
        dict lappend pairs $a [list $b [expr {$value * 1e18}]]
        dict lappend pairs $b [list $a [expr {$value * 1e18}]]
    }
    if {[dict size $pairs] == 0} {
        error "netlist $path holds no capacitor"
    }
    return $pairs
}

# Sums of one storage node: static nets, reset lines, other storage nodes
# Every net that is neither a reset line r_C nor a storage node counts as static.
proc edge_coupling::sums {pairs node} {
    set static 0.0
    set reset 0.0
    set storage 0.0
    if {![dict exists $pairs $node]} {
        error "netlist has no coupling on $node"
    }
    foreach entry [dict get $pairs $node] {
        lassign $entry other value
        if {[regexp {^r_\d+$} $other]} {
            set reset [expr {$reset + $value}]
        } elseif {[regexp {^qb?_\d+_\d+$} $other]} {
            set storage [expr {$storage + $value}]
        } else {
            set static [expr {$static + $value}]
        }
    }
    list $static $reset $storage
}

# Largest change of any sum over the cells of some columns, every row
proc edge_coupling::largest_change {pairs base_pairs columns} {
    set largest 0.0
    foreach node [dict keys $pairs] {
        if {![regexp {^qb?_\d+_(\d+)$} $node -> column] || $column ni $columns} continue
        foreach now [sums $pairs $node] before [sums $base_pairs $node] {
            set largest [expr {max($largest, abs($now - $before))}]
        }
    }
    return $largest
}

proc edge_coupling::main {argv} {
    variable rows
    variable columns
    set usage "usage: tclsh bench/study/edge_coupling.tcl ?-base NETLIST? ?-rows LIST? ?-columns LIST? NETLIST"
    set base ""
    set path ""
    while {[llength $argv] > 0} {
        set argv [lassign $argv word]
        if {[string index $word 0] ne "-"} {
            if {$path ne ""} { error $usage }
            set path $word
            continue
        }
        if {[llength $argv] == 0} { error $usage }
        set argv [lassign $argv value]
        switch -- $word {
            -base {set base $value}
            -rows {set rows $value}
            -columns {set columns $value}
            default {error $usage}
        }
    }
    if {$path eq ""} { error $usage }
    set pairs [pairs $path]
    set base_pairs [expr {$base eq "" ? "" : [pairs $base]}]

    # Sums of each node, with changes against the base
    puts "cell node static reset storage[expr {$base eq "" ? "" : " d_static d_reset d_storage"}]"
    foreach row $rows {
        foreach column $columns {
            foreach side {q qb} {
                set node ${side}_${row}_$column
                set now [sums $pairs $node]
                set line [format "%d,%d %-3s %7.2f %7.2f %7.2f" $row $column $side {*}$now]
                if {$base ne ""} {
                    foreach value $now before [sums $base_pairs $node] {
                        append line [format " %+7.2f" [expr {$value - $before}]]
                    }
                }
                puts $line
            }
        }
    }

    # Inner columns against the base
    if {$base ne ""} {
        set inner {}
        foreach node [dict keys $pairs] {
            if {[regexp {^qb?_\d+_(\d+)$} $node -> column] && $column ni $columns && $column ni $inner} {
                lappend inner $column
            }
        }
        set inner [lsort -integer $inner]
        puts [format "largest change in columns %s: %.2f aF" [join $inner ,] \
            [largest_change $pairs $base_pairs $inner]]
    }
}

if {[info exists argv0] && [file tail $argv0] eq "edge_coupling.tcl"} {
    if {[catch {edge_coupling::main $argv} message]} {
        puts stderr "edge_coupling: $message"
        exit 1
    }
}
