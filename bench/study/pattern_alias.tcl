#!/usr/bin/env tclsh
# Pattern schedules against a faulty row decoder

source [file join [file dirname [info script]] study.tcl]

namespace eval study::pattern {
    variable rows 8
    variable columns 8
}

proc study::pattern::complement {word} {
    return [string map {0 1 1 0} $word]
}

# Checkerboard of the plan, each row read straight after its write
proc study::pattern::plan_schedule {} {
    variable rows
    variable columns
    set schedule {}
    foreach half {0 1} {
        for {set row 0} {$row < $rows} {incr row} {
            set word ""
            for {set column 0} {$column < $columns} {incr column} {
                append word [expr {($row + $column + $half) % 2}]
            }
            lappend schedule [list write $row $word] [list read $row $word]
        }
    }
    return $schedule
}

# A different word in every row, complements in the second half, rows
# written in rising and then falling order, and every row read again after
# each half before any further write
proc study::pattern::review_schedule {} {
    variable rows
    variable columns
    set schedule {}
    foreach half {0 1} {
        set words {}
        for {set row 0} {$row < $rows} {incr row} {
            set word [format %0${columns}b [expr {(0x5A + 37 * $row) % 256}]]
            if {$half} {
                set word [complement $word]
            }
            lappend words $word
        }
        set order {}
        for {set row 0} {$row < $rows} {incr row} {
            lappend order $row
        }
        if {$half} {
            set order [lreverse $order]
        }
        foreach row $order {
            set word [lindex $words $row]
            lappend schedule [list write $row $word] [list read $row $word]
        }
        foreach row $order {
            lappend schedule [list read $row [lindex $words $row]]
        }
    }
    return $schedule
}

# Rows each select raises, given as {select {rows}} overrides
proc study::pattern::wordlines {decoder row} {
    if {[dict exists $decoder $row]} {
        return [dict get $decoder $row]
    }
    return [list $row]
}

# Count wrong bits. A read that raises rows of unequal data reads no valid
# difference on those bitlines, and a write disturbs every cell in the
# 'fragile' list {row column} of another row to 0.
proc study::pattern::errors {schedule decoder {fragile {}}} {
    variable rows
    variable columns
    set memory [lrepeat $rows [string repeat x $columns]]
    set errors 0
    foreach step $schedule {
        if {[llength $step] != 3} {
            error "schedule step is not {operation row word}: '$step'"
        }
        lassign $step operation row word
        if {![string is integer -strict $row] || $row < 0 || $row >= $rows} {
            error "row out of range: '$row'"
        }
        if {![regexp "^\[01\]{$columns}$" $word]} {
            error "word is not $columns bits: '$word'"
        }
        set raised [wordlines $decoder $row]
        switch -- $operation {
            write {
                foreach target $raised {
                    lset memory $target $word
                }
                foreach cell $fragile {
                    lassign $cell fragile_row fragile_column
                    if {$fragile_row ni $raised} {
                        set stored [lindex $memory $fragile_row]
                        lset memory $fragile_row \
                            [string replace $stored $fragile_column $fragile_column 0]
                    }
                }
            }
            read {
                for {set column 0} {$column < $columns} {incr column} {
                    set values {}
                    foreach target $raised {
                        lappend values [string index [lindex $memory $target] $column]
                    }
                    set values [lsort -unique $values]
                    if {[llength $values] != 1 || $values ne [string index $word $column]} {
                        incr errors
                    }
                }
            }
            default {
                error "unknown operation '$operation'"
            }
        }
    }
    return $errors
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set cases {
        good        {}           {}
        sel2_rows24 {2 {2 4}}    {}
        sel4_rows42 {4 {4 2}}    {}
        fragile_r5  {}           {{5 3}}
        fragile_r7  {}           {{7 0} {7 1} {7 2} {7 3} {7 4} {7 5} {7 6} {7 7}}
    }
    foreach {name decoder fragile} $cases {
        puts "pattern_alias: $name"
        puts "errors_plan_$name = [study::pattern::errors \
            [study::pattern::plan_schedule] $decoder $fragile]"
        puts "errors_review_$name = [study::pattern::errors \
            [study::pattern::review_schedule] $decoder $fragile]"
    }
}
