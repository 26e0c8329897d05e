# Mutants of the bench figures

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set patches [file join $root tests faults mutants]
set copied {bench tests/bench.test tests/sram.test tests/ones.test tests/cases signoff/puf8x8.limits.toml
    schematic/puf_pair.spice schematic/puf_bitcell.spice}
set copies {}
puts "mutants.test: patches in tests/faults/mutants"

# Copy what the test files read into a new folder
proc copyTree {} {
    set top [exec mktemp -d -t kaspuftiles_mutant.XXXXXX]
    lappend ::copies $top
    foreach path $::copied {
        file mkdir [file dirname [file join $top $path]]
        file copy [file join $::root $path] [file join $top $path]
    }
    return $top
}

# Run the chosen tests of a test file in a copy and read its summary
# The output is not passed on, because the runner would take its FAILED lines for this file's own.
proc runBench {top match {file bench.test}} {
    set script [file join $top tests $file]
    set begin [clock milliseconds]
    catch {exec [info nameofexecutable] $script -tmpdir $top -match $match 2>@1} output
    set seconds [format %.1f [expr {([clock milliseconds] - $begin) / 1000.0}]]
    if {![regexp "[string map {. \\.} $file]:\\s+Total\\s+\\d+\\s+Passed\\s+(\\d+)\\s+Skipped\\s+\\d+\\s+Failed\\s+(\\d+)" \
            $output -> passed failed]} {
        error "$file printed no summary: [lindex [split [string trim $output] \n] end]"
    }

    # Name each failed test with the first line of its result
    set names {}
    set detail ""
    set grab 0
    foreach line [split $output \n] {
        if {$grab} {
            set detail [string trim $line]
            set grab 0
        }
        if {[regexp {^---- (Result was:|Test generated error)} $line]} { set grab 1 }
        if {[regexp {^==== (\S+) FAILED$} $line -> name]} {
            lappend names $name
            puts "  $name failed: $detail"
            set detail ""
        }
    }
    puts "  $file -match {$match}: $passed passed, $failed failed in $seconds s"
    dict create passed $passed failed $failed names $names
}

# Apply a mutant to a fresh copy and give the tests it fails
proc mutant {patch match {file bench.test}} {
    puts "mutant $patch"
    set top [copyTree]
    exec patch -p1 --batch --forward --fuzz=0 --no-backup-if-mismatch -d $top \
        -i [file join $::patches $patch] 2>@1
    dict get [runBench $top $match $file] names
}

test clean-copy {bench.test passes on an unpatched copy} -body {
    puts "unpatched copy"
    set summary [runBench [copyTree] {ratio-* latch-tt* cell-ss-cold*}]
    list [expr {[dict get $summary passed] > 0}] [dict get $summary failed]
} -result {1 0}
test clean-copy-readers {sram.test and ones.test pass on an unpatched copy} -body {
    set top [copyTree]
    list [dict get [runBench $top {judge-* waves-*} sram.test] failed] \
        [dict get [runBench $top ones-script-* ones.test] failed]
} -result {0 0}
test mutant-patches {every patch in tests/faults/mutants has a case below} -body {
    lsort [lmap path [glob -directory $patches *.patch] { file tail $path }]
} -result {offset_hand_mv.patch ones_missing_folder.patch pattern_judge_sign.patch pattern_reached_column.patch\
pattern_read_instant.patch reset_memory_uv.patch resolve_threshold.patch strength_multiplier.patch}
test mutant-reset-memory {reset_memory_uv scaled by 1e-6 is caught} -body {
    mutant reset_memory_uv.patch cell-ss-cold*
} -match glob -result {*cell-ss-cold-reset*}
test mutant-resolve-threshold {a resolution threshold of 0.8 / vdd is caught} -body {
    mutant resolve_threshold.patch cell-ss-cold*
} -match glob -result {*cell-ss-cold-reset*}
test mutant-offset-hand {offset_hand_mv scaled by 1e-3 is caught} -body {
    mutant offset_hand_mv.patch latch-tt*
} -match glob -result {*latch-tt-offset*}
test mutant-multiplier {W divided by m in the ratio sums is caught} -body {
    mutant strength_multiplier.patch ratio-*
} -match glob -result {*ratio-multiplier*}

test mutant-judge-sign {a split divided by its sign is caught by a right-sign split under 0.1 vdd} -body {
    mutant pattern_judge_sign.patch judge-* sram.test
} -match glob -result {*judge-limit*}
test mutant-reached-column {a column read as 1 - column is caught by a read of column 1} -body {
    mutant pattern_reached_column.patch judge-* sram.test
} -match glob -result {*judge-read-time*}
test mutant-read-instant {a read opened two edges late is caught by the opened instant} -body {
    mutant pattern_read_instant.patch waves-* sram.test
} -match glob -result {*waves-read*}
test mutant-missing-folder {one missing run folder in a matching count is caught} -body {
    mutant ones_missing_folder.patch ones-script-* ones.test
} -match glob -result {*ones-script-sample_renamed*}

foreach top $copies { file delete -force $top }
cleanupTests
