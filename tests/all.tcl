# kaspuftiles test runner

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# Read options
proc usage {} {
    puts stderr "usage: tclsh tests/all.tcl ?-dir FOLDER? ?-timeout SECONDS?"
    exit 2
}
set suite tests
set limit 900
if {[llength $argv] % 2} usage
foreach {option value} $argv {
    switch -- $option {
        -dir {set suite $value}
        -timeout {set limit $value}
        default usage
    }
}
if {![string is integer -strict $limit] || $limit < 1} usage

set passed 0
set failed 0
set listedCount 0
set problems {}
array set seen {}

# Read the known misses
array set misses {}
set missFile [file join $suite misses.txt]
if {[file exists $missFile]} {
    set channel [open $missFile r]
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        set fields [split $line \t]
        set name [string trim [lindex $fields 0]]
        set reason [string trim [join [lrange $fields 1 end] " "]]
        if {[llength $fields] < 2 || $name eq "" || $reason eq ""} {
            lappend problems "$missFile:$number: expected a test name, a tab and a reason"
            incr failed
            continue
        }
        set misses($name) $reason
    }
    close $channel
}

proc isListed {name} {
    info exists ::misses($name)
}

# Run one file under the time limit, output and error merged
proc runFile {command} {
    global limit
    set line [list timeout --kill-after=30 $limit {*}$command]
    if {[catch {open |[concat $line {</dev/null 2>@1}] r} channel]} {
        return [list 127 $channel]
    }
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {set status [lindex $code 2]}
            CHILDKILLED {set status 128}
            default {set status 1; append output "\n$message"}
        }
    }
    return [list $status $output]
}

proc showTail {output} {
    set lines [split [string trimright $output] \n]
    if {[llength $lines] > 60} {
        puts "    ... [expr {[llength $lines] - 60}] lines left out"
        set lines [lrange $lines end-59 end]
    }
    foreach line $lines {
        puts "    $line"
    }
}

proc exitReason {status} {
    switch -- $status {
        124 {return "timed out after $::limit s"}
        127 {return "could not be started"}
        137 {return "killed after the time-out"}
        default {return "exited with status $status"}
    }
}

# Judge one tcltest file from its output
proc judgeTestFile {file status output} {
    global passed failed listedCount problems seen
    set tail [file tail $file]

    set summary {}
    foreach line [split $output \n] {
        if {[string match "$tail:*Total*" $line]} {
            set summary $line
        }
    }
    set pattern {^(\S+):\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)\s*$}
    set parsed [regexp $pattern $summary -> name total pass skip fail]
    if {$parsed && $total != $pass + $skip + $fail} {
        set parsed 0
    }

    set fileFailed 0
    set notes {}
    if {$status != 0} {
        set fileFailed 1
        lappend notes [exitReason $status]
    }
    if {!$parsed} {
        set fileFailed 1
        if {$summary eq ""} {
            lappend notes "printed no tcltest summary"
        } else {
            lappend notes "printed a summary that does not parse: [string trim $summary]"
        }
    }
    if {$fileFailed} {
        incr failed
        lappend problems "$file [join $notes {, }]"
        return [list "FAILED ([join $notes {, }])" 1]
    }

    # Name the failed, skipped and passed tests
    set failedNames {}
    set skippedNames {}
    foreach line [split $output \n] {
        if {[regexp {^==== (\S+) FAILED$} $line -> name]} {
            if {$name ni $failedNames} {lappend failedNames $name}
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED: } $line -> name]} {
            if {$name ni $skippedNames} {lappend skippedNames $name}
        } elseif {[regexp {^\+\+\+\+ (\S+) PASSED$} $line -> name]} {
            set seen($name) passed
        }
    }

    set listed 0
    foreach name $failedNames {
        if {[isListed $name]} {
            set seen($name) failed
            incr listed
        } else {
            lappend problems "$file: $name failed"
        }
    }
    foreach name $skippedNames {
        if {[isListed $name]} {
            set seen($name) skipped
            incr listed
        } else {
            lappend problems "$file: $name was skipped"
        }
    }

    # Count every failure or skip that carries no listed name
    set unlisted [expr {$fail + $skip - $listed}]
    set unnamed [expr {$fail + $skip - [llength $failedNames] - [llength $skippedNames]}]
    if {$unnamed > 0} {
        lappend problems "$file: $unnamed failed or skipped tests could not be named"
    }
    incr passed $pass
    incr failed $unlisted
    incr listedCount $listed
    return [list "$pass passed, $unlisted failed, $listed listed" [expr {$unlisted > 0}]]
}

# Judge one python check from its exit status
proc judgeCheck {file name status output} {
    global passed failed listedCount problems seen
    if {$status == 0} {
        incr passed
        set seen($name) passed
        return [list "passed" 0]
    }
    set seen($name) failed
    if {[isListed $name]} {
        incr listedCount
        return [list "FAILED ([exitReason $status]), listed" 1]
    }
    incr failed
    lappend problems "$file [exitReason $status]"
    return [list "FAILED ([exitReason $status])" 1]
}

proc report {verdict begin output} {
    lassign $verdict text show
    set seconds [format %.1f [expr {([clock milliseconds] - $begin) / 1000.0}]]
    puts "$text ($seconds s)"
    if {$show} {
        showTail $output
    }
    flush stdout
}

# Write a Magic start script for one test file
# Magic sources only files named *.tcl and reports a Tcl error with exit status 0,
# so the test file is sourced from a temporary script that turns an error into status 1.
# The script also clears argv, which holds Magic's own options.
proc magicWrapper {file} {
    set channel [file tempfile wrapper kaspuftiles.tcl]
    puts $channel [list set ::argv {}]
    puts $channel [list set ::argc 0]
    puts $channel [list set ::kaspuftilesTestFile [file normalize $file]]
    puts $channel {if {[catch {uplevel #0 [list source $::kaspuftilesTestFile]}]} {
    puts stderr $::errorInfo
    exit 1
}
exit 0}
    close $channel
    return $wrapper
}

# Ask tcltest to name every passed and skipped test
set env(TCLTEST_OPTIONS) {-verbose {body error pass skip}}

set testFiles [lsort [glob -nocomplain -type f -directory $suite *.test]]
set checkFiles [lsort [glob -nocomplain -type f -directory [file join $suite check] *.py]]
set started [clock milliseconds]

# Run the tcltest files
foreach file $testFiles {
    puts -nonewline "$file ... "
    flush stdout
    set channel [open $file r]
    gets $channel firstLine
    close $channel

    set tool tclsh
    if {[regexp {^#\s*run:\s*(\S+)\s*$} $firstLine -> tool] && $tool ne "magic"} {
        incr failed
        lappend problems "$file asks for an unknown tool $tool"
        puts "FAILED (unknown tool $tool)"
        continue
    }
    if {$tool eq "magic"} {
        if {![info exists env(PDK_ROOT)]} {
            incr failed
            lappend problems "$file needs PDK_ROOT for Magic"
            puts "FAILED (PDK_ROOT is not set)"
            continue
        }
        set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
        set wrapper [magicWrapper $file]
        set command [list magic -dnull -noconsole -rcfile $rcfile $wrapper]
    } else {
        set wrapper ""
        set command [list [info nameofexecutable] $file]
    }

    set begin [clock milliseconds]
    lassign [runFile $command] status output
    if {$wrapper ne ""} {
        file delete $wrapper
    }
    report [judgeTestFile $file $status $output] $begin $output
}

# Run the numpy and scipy cross-checks
foreach file $checkFiles {
    puts -nonewline "$file ... "
    flush stdout
    set name [file join check [file tail $file]]
    set begin [clock milliseconds]
    lassign [runFile [list python3 $file]] status output
    report [judgeCheck $file $name $status $output] $begin $output
}

# Report the listed misses
if {[array size misses] > 0} {
    puts ""
    puts "Listed misses:"
    foreach name [lsort [array names misses]] {
        if {![info exists seen($name)]} {
            puts "  $name  not run ($misses($name))"
        } elseif {$seen($name) eq "passed"} {
            puts "  $name  now passes, so its row in $missFile can go ($misses($name))"
        } else {
            puts "  $name  $seen($name) ($misses($name))"
        }
    }
}

# Report the failures
if {[llength $problems] > 0} {
    puts ""
    puts "Failures:"
    foreach problem $problems {
        puts "  $problem"
    }
}

set files [expr {[llength $testFiles] + [llength $checkFiles]}]
set seconds [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]
puts ""
puts "[llength $testFiles] test files and [llength $checkFiles] checks in $seconds s, $listedCount listed misses"
set ran [expr {$files > 0 && $passed + $failed + $listedCount > 0}]
if {!$ran} {
    puts "no test ran"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || !$ran}]
