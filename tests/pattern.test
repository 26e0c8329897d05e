# Pattern schedule and array model
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set model [file join $root bench pattern_alias.tcl]
source $model

# Run the model script and return {exit-status output}
proc runModel {args} {
    global model
    set channel [open |[list [info nameofexecutable] $model {*}$args 2>@1] r]
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error "pattern_alias did not finish: $message"
        }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

# Split a schedule's writes into its two halves
proc writeHalves {schedule} {
    set writes {}
    foreach step $schedule {
        if {[lindex $step 0] eq "write"} {
            lappend writes $step
        }
    }
    return [list [lrange $writes 0 7] [lrange $writes 8 end]]
}

puts "pattern: bench schedule"

test pattern-schedule-size {16 writes in 47 operations} {
    set schedule [pattern::schedule]
    set writes 0
    foreach step $schedule {
        if {[lindex $step 0] eq "write"} {
            incr writes
        }
    }
    list $writes [llength $schedule]
} {16 47}

test pattern-schedule-halves {each half writes every row once} {
    set rows {}
    foreach half [writeHalves [pattern::schedule]] {
        set written {}
        foreach step $half {
            lappend written [lindex $step 1]
        }
        lappend rows [lsort -integer $written]
    }
    set rows
} {{0 1 2 3 4 5 6 7} {0 1 2 3 4 5 6 7}}

test pattern-schedule-complements {the second half writes the complement of the first} {
    lassign [writeHalves [pattern::schedule]] first second
    set words [dict create]
    foreach step $first {
        dict set words [lindex $step 1] [lindex $step 2]
    }
    set wrong {}
    foreach step $second {
        lassign $step operation row word
        if {$word ne [string map {0 1 1 0} [dict get $words $row]]} {
            lappend wrong $row
        }
    }
    set wrong
} {}

test pattern-schedule-distinct {all 16 words are distinct} {
    set words {}
    foreach half [writeHalves [pattern::schedule]] {
        foreach step $half {
            lappend words [lindex $step 2]
        }
    }
    llength [lsort -unique $words]
} 16

test pattern-schedule-sweeps {every row is read after cycles 8 and 16 before any further write} {
    set schedule [pattern::schedule]
    list [pattern::model::reads_after $schedule 8] [pattern::model::reads_after $schedule 16]
} {{0 1 2 3 4 5 6 7} {0 1 2 3 4 5 6 7}}

test pattern-schedule-expected {every read expects the last word written to its row} {
    pattern::model::stale_reads [pattern::schedule]
} {}

test pattern-schedule-readback {every write is read back after a write to another row} {
    pattern::model::unverified_writes [pattern::schedule]
} {}

puts "pattern: schedule checks"

test pattern-readback-straight {a read straight after the write does not count} {
    pattern::model::unverified_writes {{write 0 00001111} {read 0 00001111} {write 1 11110000}}
} {{1 {write 0 00001111}} {2 {write 1 11110000}}}

test pattern-readback-disturbed {a read after a write to another row counts} {
    pattern::model::unverified_writes {{write 0 00001111} {write 1 11110000}
        {read 0 00001111} {read 1 11110000}}
} {{2 {write 1 11110000}}}

test pattern-readback-overwritten {a read after the row is written again does not count} {
    set unverified [pattern::model::unverified_writes {{write 0 00001111} {write 1 11110000}
        {write 0 00110011} {write 1 11001100} {read 0 00001111}}]
    lmap entry $unverified {lindex $entry 0}
} {1 2 3 4}

test pattern-stale-read {a read of a stale word and of an unwritten row are listed} {
    pattern::model::stale_reads {{write 0 00001111} {write 0 00110011}
        {read 0 00001111} {read 3 00000000}}
} {{2 {read 0 00001111}} {3 {read 3 00000000}}}

test pattern-sweep-past {a write cycle just past the schedule fails} -body {
    pattern::model::reads_after [pattern::schedule] 17
} -returnCodes error -result {write cycle out of range: '17', the schedule has 16 writes}

test pattern-sweep-zero {write cycle 0 fails} -body {
    pattern::model::reads_after [pattern::schedule] 0
} -returnCodes error -match glob -result {write cycle out of range: '0'*}

puts "pattern: array model"

test pattern-good {a good array reads no error} {
    list [pattern::model::errors [pattern::schedule]] \
        [pattern::model::errors [pattern::model::plan_schedule]] \
        [pattern::model::errors [pattern::model::review_schedule]]
} {0 0 0}

test pattern-alias-pairs {56 ordered alias pairs of distinct rows} {
    set pairs {}
    foreach alias [pattern::model::aliases] {
        lassign $alias select raised
        if {[lindex $raised 0] == $select && [lindex $raised 1] != $select} {
            lappend pairs $alias
        }
    }
    llength [lsort -unique $pairs]
} 56

test pattern-alias {every alias reads errors} {
    pattern::model::uncaught_aliases [pattern::schedule]
} {}

test pattern-plan-alias {the plan's checkerboard misses both aliases of the review} {
    list [pattern::model::errors [pattern::model::plan_schedule] {2 {2 4}}] \
        [pattern::model::errors [pattern::model::plan_schedule] {4 {4 2}}]
} {0 0}

test pattern-review-alias {the review's schedule reads both aliases} {
    list [pattern::model::errors [pattern::model::review_schedule] {2 {2 4}}] \
        [pattern::model::errors [pattern::model::review_schedule] {4 {4 2}}]
} {6 6}

test pattern-review-fragile {a falling cell of row 5 and a falling row 7 under both reference schedules} {
    set last {{7 0} {7 1} {7 2} {7 3} {7 4} {7 5} {7 6} {7 7}}
    list [pattern::model::errors [pattern::model::plan_schedule] {} {{5 3}}] \
        [pattern::model::errors [pattern::model::review_schedule] {} {{5 3}}] \
        [pattern::model::errors [pattern::model::plan_schedule] {} $last] \
        [pattern::model::errors [pattern::model::review_schedule] {} $last]
} {0 1 0 3}

test pattern-fragile-fall {every cell that falls to 0 reads errors} {
    pattern::model::uncaught_cells [pattern::schedule] fall
} {}

test pattern-fragile-rise {every cell that rises to 1 reads errors} {
    pattern::model::uncaught_cells [pattern::schedule] rise
} {}

test pattern-fragile-invert {every cell that inverts reads errors} {
    pattern::model::uncaught_cells [pattern::schedule] invert
} {}

# Columns 0 and 7 of row 0 hold 0 and 1 when row 1 is written
test pattern-fragile-modes {each mode disturbs its own bits} {
    set schedule {{write 0 00001111} {write 1 11110000} {read 0 00001111}}
    list [pattern::model::errors $schedule {} {{0 0} {0 7}} fall] \
        [pattern::model::errors $schedule {} {{0 0} {0 7}} rise] \
        [pattern::model::errors $schedule {} {{0 0} {0 7}} invert]
} {1 1 2}

test pattern-fragile-invert-twice {a cell inverted twice reads right} {
    pattern::model::errors {{write 0 00001111} {write 1 11110000} {write 2 11110000}
        {read 0 00001111}} {} {{0 0} {0 7}} invert
} 0

test pattern-fragile-own-row {a write to the cell's own row does not disturb it} {
    pattern::model::errors {{write 0 11111111} {write 0 11111111} {read 0 11111111}} \
        {} {{0 3}} fall
} 0

test pattern-read-agree {two raised rows that agree read right, in both orders} {
    set schedule {{write 2 00001111} {read 2 00001111}}
    list [pattern::model::errors $schedule {2 {2 4}}] [pattern::model::errors $schedule {2 {4 2}}]
} {0 0}

test pattern-read-disagree {bits the raised rows disagree on read wrong, in both orders} {
    set first {{write 2 00001111} {write 4 00000000} {read 2 00001111}}
    set second {{write 2 00001111} {write 4 00000000} {read 2 00000000}}
    list [pattern::model::errors $first {2 {2 4}}] [pattern::model::errors $first {2 {4 2}}] \
        [pattern::model::errors $second {2 {2 4}}] [pattern::model::errors $second {2 {4 2}}]
} {4 4 4 4}

test pattern-read-agree-wrong {bits the raised rows agree on but that differ from the word read wrong} {
    pattern::model::errors {{write 2 00001111} {read 2 00111111}} {2 {2 4}}
} 2

test pattern-read-unwritten {an unwritten row reads wrong on every bit} {
    pattern::model::errors {{read 5 00001111}}
} 8

test pattern-bad-schedule {a schedule that reads errors with a good array is refused} -body {
    pattern::model::uncaught_aliases {{write 0 00001111} {read 0 11110000}}
} -returnCodes error -result {the schedule reads 8 errors with a good array}

puts "pattern: limits and garbled input"

test pattern-word-short {a word of 7 bits fails} -body {
    pattern::model::errors {{write 0 0101010}}
} -returnCodes error -result {word is not 8 bits: '0101010'}

test pattern-word-long {a word of 9 bits fails} -body {
    pattern::model::errors {{write 0 010101010}}
} -returnCodes error -result {word is not 8 bits: '010101010'}

test pattern-word-garbled {a word with a digit other than 0 or 1 fails} -body {
    pattern::model::errors {{write 0 01010102}}
} -returnCodes error -result {word is not 8 bits: '01010102'}

test pattern-row-below {row -1 fails} -body {
    pattern::model::errors {{read -1 01010101}}
} -returnCodes error -result {row out of range: '-1'}

test pattern-row-past {row 8 fails} -body {
    pattern::model::errors {{read 8 01010101}}
} -returnCodes error -result {row out of range: '8'}

test pattern-row-garbled {a row that is not a number fails} -body {
    pattern::model::errors {{read two 01010101}}
} -returnCodes error -result {row out of range: 'two'}

test pattern-operation {an unknown operation fails} -body {
    pattern::model::errors {{erase 0 01010101}}
} -returnCodes error -result {unknown operation 'erase'}

test pattern-mode {an unknown fragile mode fails} -body {
    pattern::model::errors [pattern::schedule] {} {{0 0}} flip
} -returnCodes error -match glob -result {unknown fragile mode 'flip'*}

test pattern-mode-cells {an unknown fragile mode fails when listing cells} -body {
    pattern::model::uncaught_cells [pattern::schedule] flip
} -returnCodes error -match glob -result {unknown fragile mode 'flip'*}

test pattern-step-short {a step of two fields fails} -body {
    pattern::model::errors {{write 0}}
} -returnCodes error -result {schedule step is not {operation row word}: 'write 0'}

test pattern-step-long {a step of four fields fails} -body {
    pattern::model::errors {{write 0 01010101 extra}}
} -returnCodes error -match glob -result {schedule step is not*}

test pattern-step-garbled {a step that is not a list fails} -body {
    pattern::model::unverified_writes [list "write \{0 01010101"]
} -returnCodes error -match glob -result {schedule step is not*}

test pattern-decoder-row {a decoder raising row 8 fails} -body {
    pattern::model::errors [pattern::schedule] {2 {2 8}}
} -returnCodes error -result {row out of range: '8'}

test pattern-decoder-garbled {a decoder of odd length fails} -body {
    pattern::model::errors [pattern::schedule] {2 {2 4} 3}
} -returnCodes error -match glob -result {decoder is not*}

test pattern-decoder-empty {a select raising no row fails} -body {
    pattern::model::errors [pattern::schedule] {2 {}}
} -returnCodes error -result {select 2 raises no row}

test pattern-cell-column {a fragile cell in column 8 fails} -body {
    pattern::model::errors [pattern::schedule] {} {{0 8}}
} -returnCodes error -result {column out of range: '8'}

test pattern-cell-garbled {a fragile cell of one field fails} -body {
    pattern::model::errors [pattern::schedule] {} {3}
} -returnCodes error -result {fragile cell is not {row column}: '3'}

puts "pattern: model script"

test pattern-script {the script's counts match the model} {
    lassign [runModel] status output
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\d+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    set schedule [pattern::schedule]
    set expected [dict create operations 47 writes 16 errors_good 0 alias_pairs 56 \
        alias_uncaught [llength [pattern::model::uncaught_aliases $schedule]] fragile_cells 64]
    foreach mode {fall rise invert} {
        dict set expected fragile_${mode}_uncaught \
            [llength [pattern::model::uncaught_cells $schedule $mode]]
    }
    set wrong {}
    dict for {name value} $expected {
        if {![dict exists $figures $name] || [dict get $figures $name] != $value} {
            lappend wrong $name
        }
    }
    list $status $wrong
} {0 {}}

test pattern-script-review {the review's schedule runs from the script} {
    lassign [runModel -schedule review] status output
    list $status [regexp -line {^alias_uncaught = 0$} $output] \
        [regexp -line {^fragile_fall_uncaught = 9$} $output]
} {0 1 1}

test pattern-script-unknown {an unknown schedule fails} {
    lassign [runModel -schedule nightly] status output
    list $status [string match "*unknown schedule 'nightly'*" $output]
} {1 1}

test pattern-script-usage {a stray option fails} {
    lindex [runModel -rows 8] 0
} 2

cleanupTests
