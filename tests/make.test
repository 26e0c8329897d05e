# Build rule tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [pwd]
set leaves {puf_pair puf_bitcell puf_column puf_rowdriver puf_tap puf_guard}
set everything [lsort [concat $leaves puf_array8x8]]

# Copy the sources into a scratch tree with a kit of its own
# The magicrc is a prerequisite of every run, so the scratch kit lets a test touch it.
puts "make.test: copying the sources into a scratch tree"
set scratch [makeDirectory make_scratch]
file copy [file join $root Makefile] [file join $root layout] [file join $root schematic] $scratch
set pdk [file join $scratch pdk]
set magicrc [file join $pdk ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
file mkdir [file dirname $magicrc]
close [open $magicrc w]

set outputs [list build/spice/puf_array8x8.spice]
foreach cell $everything {
    lappend outputs build/gds/$cell.gds build/layout/$cell.record
}
set sources [concat [list $magicrc] \
    [glob -directory [file join $scratch layout] *] [glob -directory [file join $scratch schematic] *]]

# Stand in for a finished build, every output 10 s newer than every source
proc fresh_build {} {
    global scratch outputs sources base
    set base [expr {[clock seconds] - 100}]
    foreach path $sources {
        file mtime $path $base
    }
    foreach path $outputs {
        set full [file join $scratch $path]
        file mkdir [file dirname $full]
        set channel [open $full w]
        puts $channel stand-in
        close $channel
        file mtime $full [expr {$base + 10}]
    }
}

# List the cells whose Magic runs a dry run of make names
proc dry_runs {} {
    global scratch pdk
    if {[catch {exec make -n -C $scratch PDK_ROOT=$pdk 2>@1} output]} {
        error "make -n failed: $output"
    }
    set cells {}
    foreach line [split $output \n] {
        if {![regexp {(^|\s)magic\s.*layout/build\.tcl} $line]} continue
        if {![regexp {(^|\s)KP_WRITE=(\S+)} $line -> _ cell]} {
            error "a Magic run names no KP_WRITE: $line"
        }
        lappend cells $cell
    }
    lsort $cells
}

# List the runs after one input is dated the outputs' time plus a shift in seconds
proc runs_after_touch {path shift} {
    global scratch base
    fresh_build
    file mtime [file join $scratch $path] [expr {$base + 10 + $shift}]
    dry_runs
}

# List the runs after one output is removed
proc runs_without {path} {
    global scratch
    fresh_build
    file delete [file join $scratch $path]
    dry_runs
}

puts "make.test: judging dry runs of make in $scratch"

# Timestamps at and just past the outputs'
test make-up-to-date {a finished build names no Magic run} -body {
    fresh_build
    dry_runs
} -result {}
test make-same-time {a leaf source as old as the outputs names no Magic run} -body {
    runs_after_touch layout/puf_tap.tcl 0
} -result {}
test make-one-second {a leaf source one second newer than the outputs is remade} -body {
    runs_after_touch layout/puf_tap.tcl 1
} -result {puf_array8x8 puf_tap}

# One leaf source touched
foreach {leaf expected} {
    puf_pair      {puf_array8x8 puf_bitcell puf_pair}
    puf_bitcell   {puf_array8x8 puf_bitcell}
    puf_column    {puf_array8x8 puf_column}
    puf_rowdriver {puf_array8x8 puf_rowdriver}
    puf_guard     {puf_array8x8 puf_guard}
} {
    test make-touch-$leaf "a touch of layout/$leaf.tcl remakes [join $expected {, }] only" -body {
        runs_after_touch layout/$leaf.tcl 5
    } -result $expected
}

# Block inputs touched
test make-touch-plan {a touch of the plan remakes the block only} -body {
    runs_after_touch layout/puf_array8x8.plan 5
} -result puf_array8x8
test make-touch-tiler {a touch of the tiler remakes the block only} -body {
    runs_after_touch layout/tiler.tcl 5
} -result puf_array8x8
test make-touch-leaf-schematic {a touch of a leaf schematic remakes the block only} -body {
    runs_after_touch schematic/puf_bitcell.spice 5
} -result puf_array8x8
test make-touch-block-schematic {the committed block netlist, which make schematic writes, remakes nothing} -body {
    runs_after_touch schematic/puf_array8x8.spice 5
} -result {}

# Shared sources touched
foreach path {layout/build.tcl layout/draw.tcl layout/rules.tcl layout/symmetry.tcl layout/record.tcl} {
    test make-touch-[file rootname [file tail $path]] "a touch of $path remakes every output" -body {
        runs_after_touch $path 5
    } -result $everything
}
test make-touch-magicrc {a touch of the magicrc remakes every output} -body {
    runs_after_touch [file join $pdk ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc] 5
} -result $everything

# Outputs missing
test make-missing-leaf-gds {a missing leaf GDS remakes that leaf only} -body {
    runs_without build/gds/puf_tap.gds
} -result puf_tap
test make-missing-leaf-record {a missing leaf record remakes that leaf only} -body {
    runs_without build/layout/puf_pair.record
} -result puf_pair
test make-missing-netlist {a missing block netlist remakes the block only} -body {
    runs_without build/spice/puf_array8x8.spice
} -result puf_array8x8
test make-empty-build {an empty build folder names each run exactly once} -body {
    fresh_build
    file delete -force [file join $scratch build]
    dry_runs
} -result $everything

# Sources missing
test make-missing-source {a missing leaf source fails the dry run} -body {
    fresh_build
    set saved [file join $scratch puf_tap.tcl.saved]
    file rename [file join $scratch layout puf_tap.tcl] $saved
    file delete [file join $scratch build gds puf_tap.gds]
    try {
        dry_runs
    } finally {
        file rename $saved [file join $scratch layout puf_tap.tcl]
    }
} -returnCodes error -match glob -result {make -n failed:*No rule to make target*puf_tap*}
test make-missing-plan {a missing plan fails the dry run} -body {
    fresh_build
    set saved [file join $scratch plan.saved]
    file rename [file join $scratch layout puf_array8x8.plan] $saved
    try {
        dry_runs
    } finally {
        file rename $saved [file join $scratch layout puf_array8x8.plan]
    }
} -returnCodes error -match glob -result {make -n failed:*No rule to make target*puf_array8x8.plan*}

removeDirectory make_scratch
cleanupTests
