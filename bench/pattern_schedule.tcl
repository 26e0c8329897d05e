# Write and read schedule of the pattern test

namespace eval pattern {
    variable rows 8
    variable columns 8

    # Row orders of the two halves
    # The first half ends on row 0, so that the first write of the second half
    # (row 7) disturbs row 0 before its first-half word is read back.
    variable orders {{1 2 3 4 5 6 7 0} {7 6 5 4 3 2 1 0}}
}

proc pattern::complement {word} {
    return [string map {0 1 1 0} $word]
}

# Give every row its own first-half word
proc pattern::word {row} {
    variable columns
    if {$columns != 8} { error "the words are drawn for 8 columns, not $columns" }
    return [format %08b [expr {(0x5A + 37 * $row) % 256}]]
}

# List the operations {write|read row word}, one per SRAM cycle
proc pattern::schedule {} {
    variable rows
    variable orders
    set schedule {}
    set stored [dict create]
    set previous ""
    foreach half {0 1} order $orders {
        if {[lsort -integer $order] ne [range $rows]} {
            error "half $half does not write every row once: $order"
        }
        foreach row $order {
            set word [word $row]
            if {$half} { set word [complement $word] }
            lappend schedule [list write $row $word]

            # Read back the row written one cycle before
            if {$previous ne ""} {
                lappend schedule [list read $previous [dict get $stored $previous]]
            }
            dict set stored $row $word
            set previous $row
        }

        # Read every row again before any further write
        foreach row [range $rows] {
            lappend schedule [list read $row [dict get $stored $row]]
        }
        set previous [lindex $order end]
    }
    return $schedule
}

proc pattern::range {count} {
    set values {}
    for {set i 0} {$i < $count} {incr i} { lappend values $i }
    return $values
}
