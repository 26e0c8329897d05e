#!/usr/bin/env tclsh
# Behavioural model of the pattern test

source [file join [file dirname [file normalize [info script]]] pattern_schedule.tcl]

namespace eval pattern::model {
    variable operations {write read}
    variable modes {fall rise invert}
}

# Build the plan's checkerboard, each row read straight after its write
proc pattern::model::plan_schedule {} {
    set schedule {}
    foreach half {0 1} {
        for {set row 0} {$row < $pattern::rows} {incr row} {
            set word ""
            for {set column 0} {$column < $pattern::columns} {incr column} {
                append word [expr {($row + $column + $half) % 2}]
            }
            lappend schedule [list write $row $word] [list read $row $word]
        }
    }
    return $schedule
}

# Build the review's schedule
# Rows are written in rising and then falling order, each read straight after
# its write, and every row is read again after each half.
proc pattern::model::review_schedule {} {
    set schedule {}
    foreach half {0 1} {
        set order [pattern::range $pattern::rows]
        if {$half} {
            set order [lreverse $order]
        }
        set words {}
        foreach row $order {
            set word [pattern::word $row]
            if {$half} {
                set word [pattern::complement $word]
            }
            dict set words $row $word
            lappend schedule [list write $row $word] [list read $row $word]
        }
        foreach row $order {
            lappend schedule [list read $row [dict get $words $row]]
        }
    }
    return $schedule
}

# Check inputs
proc pattern::model::check_row {row} {
    if {![string is integer -strict $row] || $row < 0 || $row >= $pattern::rows} {
        error "row out of range: '$row'"
    }
    return $row
}

proc pattern::model::check_column {column} {
    if {![string is integer -strict $column] || $column < 0 || $column >= $pattern::columns} {
        error "column out of range: '$column'"
    }
    return $column
}

proc pattern::model::check_mode {mode} {
    variable modes
    if {$mode ni $modes} {
        error "unknown fragile mode '$mode', expected one of: $modes"
    }
    return $mode
}

proc pattern::model::check_step {step} {
    variable operations
    if {[catch {llength $step} length] || $length != 3} {
        error "schedule step is not {operation row word}: '$step'"
    }
    lassign $step operation row word
    check_row $row
    if {![regexp "^\[01\]{$pattern::columns}$" $word]} {
        error "word is not $pattern::columns bits: '$word'"
    }
    if {$operation ni $operations} {
        error "unknown operation '$operation'"
    }
    return $step
}

proc pattern::model::check_decoder {decoder} {
    if {[catch {dict size $decoder}]} {
        error "decoder is not a list of {select {rows}} pairs: '$decoder'"
    }
    dict for {select raised} $decoder {
        check_row $select
        if {[llength $raised] == 0} {
            error "select $select raises no row"
        }
        foreach row $raised {
            check_row $row
        }
    }
    return $decoder
}

proc pattern::model::check_cells {cells} {
    foreach cell $cells {
        if {[llength $cell] != 2} {
            error "fragile cell is not {row column}: '$cell'"
        }
        check_row [lindex $cell 0]
        check_column [lindex $cell 1]
    }
    return [lsort -unique $cells]
}

# Look up the rows a select raises
proc pattern::model::wordlines {decoder row} {
    if {[dict exists $decoder $row]} {
        return [dict get $decoder $row]
    }
    return [list $row]
}

# Count the wrong bits of one read
# A bit is wrong when the raised rows disagree on it or it differs from the
# expected word. A cell never written holds x and so is always wrong.
proc pattern::model::wrong_bits {memory raised word} {
    set wrong 0
    for {set column 0} {$column < $pattern::columns} {incr column} {
        set values {}
        foreach row $raised {
            lappend values [string index [lindex $memory $row] $column]
        }
        set values [lsort -unique $values]
        if {[llength $values] != 1 || $values ne [string index $word $column]} {
            incr wrong
        }
    }
    return $wrong
}

# Disturb one fragile cell
proc pattern::model::disturb {bit mode} {
    switch -- $mode {
        fall { return 0 }
        rise { return 1 }
        invert { return [string map {0 1 1 0} $bit] }
    }
}

# Count the wrong bits of a schedule
# The decoder gives {select {rows}} overrides, and every fragile cell
# {row column} is disturbed by each write that does not raise its own row.
proc pattern::model::errors {schedule {decoder {}} {fragile {}} {mode fall}} {
    check_mode $mode
    check_decoder $decoder
    set fragile [check_cells $fragile]
    set memory [lrepeat $pattern::rows [string repeat x $pattern::columns]]
    set errors 0
    foreach step $schedule {
        lassign [check_step $step] operation row word
        set raised [wordlines $decoder $row]
        if {$operation eq "read"} {
            incr errors [wrong_bits $memory $raised $word]
            continue
        }
        foreach target $raised {
            lset memory $target $word
        }
        foreach cell $fragile {
            lassign $cell cellRow column
            if {$cellRow ni $raised} {
                set stored [lindex $memory $cellRow]
                set bit [disturb [string index $stored $column] $mode]
                lset memory $cellRow [string replace $stored $column $column $bit]
            }
        }
    }
    return $errors
}

# Require a schedule that reads a good array without error
# Otherwise every fault would count as caught.
proc pattern::model::check_good {schedule} {
    set errors [errors $schedule]
    if {$errors != 0} {
        error "the schedule reads $errors errors with a good array"
    }
}

# List every alias, a select that also raises one other row
proc pattern::model::aliases {} {
    set aliases {}
    foreach select [pattern::range $pattern::rows] {
        foreach other [pattern::range $pattern::rows] {
            if {$other != $select} {
                lappend aliases [list $select [list $select $other]]
            }
        }
    }
    return $aliases
}

proc pattern::model::cells {} {
    set cells {}
    foreach row [pattern::range $pattern::rows] {
        foreach column [pattern::range $pattern::columns] {
            lappend cells [list $row $column]
        }
    }
    return $cells
}

# List the aliases that read no error
proc pattern::model::uncaught_aliases {schedule} {
    check_good $schedule
    set uncaught {}
    foreach alias [aliases] {
        if {[errors $schedule $alias] == 0} {
            lappend uncaught $alias
        }
    }
    return $uncaught
}

# List the fragile cells of one mode that read no error
proc pattern::model::uncaught_cells {schedule mode} {
    check_mode $mode
    check_good $schedule
    set uncaught {}
    foreach cell [cells] {
        if {[errors $schedule {} [list $cell] $mode] == 0} {
            lappend uncaught $cell
        }
    }
    return $uncaught
}

# List the writes never read back after a write to another row
# Each entry is {cycle step}, cycles counting writes from 1. A read-back must
# expect the written word and come before the row is written again.
proc pattern::model::unverified_writes {schedule} {
    set unverified {}
    set cycle 0
    set index 0
    foreach step $schedule {
        incr index
        lassign [check_step $step] operation row word
        if {$operation ne "write"} {
            continue
        }
        incr cycle
        set disturbed 0
        set verified 0
        foreach later [lrange $schedule $index end] {
            lassign [check_step $later] laterOperation laterRow laterWord
            if {$laterRow != $row} {
                if {$laterOperation eq "write"} {
                    set disturbed 1
                }
            } elseif {$laterOperation eq "write"} {
                break
            } elseif {$disturbed && $laterWord eq $word} {
                set verified 1
                break
            }
        }
        if {!$verified} {
            lappend unverified [list $cycle $step]
        }
    }
    return $unverified
}

# List the reads that expect another word than the row's last write
proc pattern::model::stale_reads {schedule} {
    set stored [dict create]
    set stale {}
    set index 0
    foreach step $schedule {
        lassign [check_step $step] operation row word
        if {$operation eq "write"} {
            dict set stored $row $word
        } elseif {![dict exists $stored $row] || [dict get $stored $row] ne $word} {
            lappend stale [list $index $step]
        }
        incr index
    }
    return $stale
}

# List the rows read after a write cycle and before the next write
proc pattern::model::reads_after {schedule cycle} {
    set writes 0
    foreach step $schedule {
        if {[lindex [check_step $step] 0] eq "write"} {
            incr writes
        }
    }
    if {![string is integer -strict $cycle] || $cycle < 1 || $cycle > $writes} {
        error "write cycle out of range: '$cycle', the schedule has $writes writes"
    }
    set writes 0
    set rows {}
    foreach step $schedule {
        lassign $step operation row
        if {$operation eq "write"} {
            incr writes
            if {$writes > $cycle} {
                break
            }
        } elseif {$writes == $cycle} {
            lappend rows $row
        }
    }
    return [lsort -integer -unique $rows]
}

# Print the coverage of one schedule
proc pattern::model::report {name schedule} {
    variable modes
    set writes 0
    foreach step $schedule {
        if {[lindex [check_step $step] 0] eq "write"} {
            incr writes
        }
    }
    puts "pattern_alias: $name schedule"
    puts "operations = [llength $schedule]"
    puts "writes = $writes"
    puts "errors_good = [errors $schedule]"

    set uncaught [uncaught_aliases $schedule]
    puts "alias_pairs = [llength [aliases]]"
    puts "alias_uncaught = [llength $uncaught]"
    if {[llength $uncaught] == 0} {
        puts "uncaught aliases: none"
    } else {
        puts "uncaught aliases:"
        foreach alias $uncaught {
            lassign $alias select raised
            puts "  select $select raises rows [join $raised {, }]"
        }
    }

    puts "fragile_cells = [llength [cells]]"
    foreach mode $modes {
        set uncaught [uncaught_cells $schedule $mode]
        puts "fragile_${mode}_uncaught = [llength $uncaught]"
        if {[llength $uncaught] == 0} {
            puts "uncaught $mode cells: none"
            continue
        }
        puts "uncaught $mode cells:"
        set columns [dict create]
        foreach cell $uncaught {
            dict lappend columns {*}$cell
        }
        dict for {row list} $columns {
            puts "  row $row, columns [join $list {, }]"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set choice bench
    if {[llength $argv] == 2 && [lindex $argv 0] eq "-schedule"} {
        set choice [lindex $argv 1]
    } elseif {[llength $argv] != 0} {
        puts stderr "usage: tclsh bench/pattern_alias.tcl ?-schedule bench|plan|review?"
        exit 2
    }
    set status [catch {
        switch -- $choice {
            bench { set schedule [pattern::schedule] }
            plan { set schedule [pattern::model::plan_schedule] }
            review { set schedule [pattern::model::review_schedule] }
            default { error "unknown schedule '$choice', expected bench, plan or review" }
        }
        pattern::model::report $choice $schedule
    } message]
    if {$status} {
        puts stderr "pattern_alias: $message"
        exit 1
    }
}
