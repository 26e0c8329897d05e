# Layout records

namespace eval kp::record {
    # Cell of the matched pair, counted by the structural check
    variable pair_cell puf_pair
    # Name of the edge load cells, followed by their length in nm
    variable load_cell puf_qb_load
}

# Matched pairs inside a drawn cell, counted through its subcells
proc kp::count_pairs {cell} {
    variable placements
    variable instances
    set pair $::kp::record::pair_cell
    if {$cell eq $pair} {
        return 1
    }
    set count 0
    if {[dict exists $placements $cell]} {
        foreach child [dict get $placements $cell] {
            incr count [count_pairs $child]
        }
    }
    if {[dict exists $instances $cell]} {
        foreach placement [dict get $instances $cell] {
            incr count [count_pairs [lindex $placement 0]]
        }
    }
    return $count
}

# Write a record of what was placed, one key and value a line
proc kp::write_record {path generator record} {
    set channel [open $path w]
    puts $channel "# [file tail [file rootname $path]] record, written by $generator"
    dict for {key value} $record {
        puts $channel [list $key $value]
    }
    close $channel
}
