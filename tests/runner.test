# Test runner
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set runner [file join $root tests all.tcl]
set cases [file join $root tests cases runner]

# Run the runner on one case folder
proc runCase {name {limit 900}} {
    global runner cases
    set channel [open |[list [info nameofexecutable] $runner -dir [file join $cases $name] -timeout $limit 2>@1] r]
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error "runner did not finish: $message"
        }
        set status [lindex $code 2]
    }
    set lines [split [string trimright $output \n] \n]
    return [list [lindex $lines end] $status $output]
}

proc lastLine {name {limit 900}} {
    lrange [runCase $name $limit] 0 1
}

test runner-pass {passing tests and a passing check} {
    lastLine pass
} {{3 passed, 0 failed} 0}

test runner-fail {a failing test} {
    lastLine fail
} {{1 passed, 1 failed} 1}

test runner-crash {a crash counts once and the other file still counts} {
    lastLine crash
} {{1 passed, 1 failed} 1}

test runner-garbled {a count that is not a number} {
    lastLine garbled
} {{0 passed, 1 failed} 1}

test runner-mismatch {counts that do not add up} {
    lastLine mismatch
} {{0 passed, 1 failed} 1}

test runner-hang {a hung file is stopped at the limit} {
    lastLine hang 2
} {{0 passed, 1 failed} 1}

test runner-exitcode {a non-zero exit after a clean summary} {
    lastLine exitcode
} {{0 passed, 1 failed} 1}

test runner-skip {an unlisted skip fails} {
    lastLine skip
} {{1 passed, 1 failed} 1}

test runner-skiplisted {a listed skip does not fail} {
    lastLine skiplisted
} {{1 passed, 0 failed} 0}

test runner-listed {a listed miss does not fail} {
    lassign [runCase listed] last status output
    list $last $status [regexp {listed-2\s+failed \(the sum is known to be wrong\)} $output]
} {{1 passed, 0 failed} 0 1}

test runner-fixed {a listed miss that passes and one that never ran are reported} {
    lassign [runCase fixed] last status output
    list $last $status [regexp {fixed-1\s+now passes} $output] [regexp {never-run\s+not run} $output]
} {{1 passed, 0 failed} 0 1 1}

test runner-badmisses {a miss list line without a reason fails} {
    lastLine badmisses
} {{2 passed, 1 failed} 1}

test runner-checkfail {a check that exits non-zero} {
    lastLine checkfail
} {{0 passed, 1 failed} 1}

test runner-checklisted {a listed check} {
    lastLine checklisted
} {{0 passed, 0 failed} 0}

test runner-empty {no test ran} {
    lassign [runCase empty] last status output
    list $last $status [regexp {no test ran} $output]
} {{0 passed, 0 failed} 1 1}

test runner-magic {a file marked for Magic runs in Magic} -body {
    lastLine magic
} -result {{1 passed, 0 failed} 0}

test runner-magiccrash {a Tcl error in Magic is a crash} -body {
    lastLine magiccrash
} -result {{0 passed, 1 failed} 1}

test runner-usage {an unknown option} {
    set channel [open |[list [info nameofexecutable] $runner -color 2>@1] r]
    read $channel
    list [catch {close $channel}] [lindex $::errorCode 2]
} {1 2}

cleanupTests
