# Tiler plan and netlist tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file dirname [file dirname [file normalize [info script]]]]
namespace eval kp {}
source [file join $root layout tiler.tcl]
set cases [file join $root tests cases tiler]
set scratch [makeDirectory tiler_scratch]

puts "tiler.test: reading plans"
set good [kp::read_plan [file join $root layout puf_array8x8.plan]]

# Change one key of the good plan and check it
proc with {key value} {
    kp::check_plan [dict replace $::good $key $value]
}

# Plan of the array
test plan-array {the array plan is eight by eight with no test column} {
    list [dict get $good name] [dict get $good rows] [dict get $good columns] [dict get $good test_columns]
} {puf_array8x8 8 8 {}}
test plan-small {a plan from the test cases reads} {
    dict get [kp::read_plan [file join $cases small.plan]] columns
} 3

# Sizes just past each limit
test rows-zero {zero rows stop the tiler} -body {
    with rows 0
} -returnCodes error -result {rows must be at least 1, not 0}
test columns-negative {negative columns stop the tiler} -body {
    with columns -2
} -returnCodes error -result {columns must be at least 1, not -2}
test rows-one {one row is accepted} {
    dict get [with rows 1] rows
} 1
test rows-fraction {a fractional row count stops the tiler} -body {
    with rows 8.5
} -returnCodes error -result {rows must be a whole number, not '8.5'}
test columns-word {a column count in words stops the tiler} -body {
    with columns eight
} -returnCodes error -result {columns must be a whole number, not 'eight'}
test rows-most {the largest row count is accepted} {
    dict get [with rows 64] rows
} 64
test rows-too-many {one row past the largest count stops the tiler} -body {
    with rows 65
} -returnCodes error -result {rows must be at most 64, not 65}

# Test columns
test test-column-high {a test column one past the last stops the tiler} -body {
    with test_columns {8}
} -returnCodes error -result {test column 8 is outside columns 0 to 7}
test test-column-low {a test column below the first stops the tiler} -body {
    with test_columns {-1}
} -returnCodes error -result {test column -1 is outside columns 0 to 7}
test test-column-word {a test column that is no number stops the tiler} -body {
    with test_columns {two}
} -returnCodes error -result {test column 'two' is not a whole number}
test test-column-twice {a test column listed twice stops the tiler} -body {
    with test_columns {3 3}
} -returnCodes error -result {test column 3 is listed twice}
test test-column-skew {a test column in range needs the skew leaf} -body {
    with test_columns {7}
} -returnCodes error -result {test columns need the puf_skew leaf, which is not drawn yet}

# Edge loads
test edge-loads-zero {lengths of zero are accepted and written in um} {
    dict get [with edge_loads {right 0 left 0.0 bottom 0}] edge_loads
} {right 0.000 left 0.000 bottom 0.000}
test edge-loads-bottom-missing {edge loads without the bottom row stop the tiler} -body {
    with edge_loads {left 0.5 right 0.5}
} -returnCodes error -result {edge_loads lack the side 'bottom'}
test edge-loads-side-missing {edge loads without the right side stop the tiler} -body {
    with edge_loads {left 0.5}
} -returnCodes error -result {edge_loads lack the side 'right'}
test edge-loads-side-unknown {an edge load on an unknown side stops the tiler} -body {
    with edge_loads {left 0.5 right 0.5 top 0.5}
} -returnCodes error -result {edge_loads name an unknown side 'top'}
test edge-loads-odd {edge loads that are no list of pairs stop the tiler} -body {
    with edge_loads {left 0.5 right}
} -returnCodes error -result {edge_loads must be a list of sides and lengths}
test edge-loads-word {an edge load in words stops the tiler} -body {
    with edge_loads {left half right 0}
} -returnCodes error -result {edge load 'half' on the left is not a length}
test edge-loads-negative {a negative edge load stops the tiler} -body {
    with edge_loads {left 0 right -0.1}
} -returnCodes error -result {edge load '-0.1' on the right is not a length}
test edge-loads-grid {an edge load off the grid stops the tiler} -body {
    with edge_loads {left 0.502 right 0}
} -returnCodes error -result {edge load 0.502 on the left is off the 0.005 um grid}
test edge-loads-right-odd {a right edge load with an odd column count stops the tiler} -body {
    kp::check_plan [dict replace $good columns 7]
} -returnCodes error -result {an edge load on the right needs an even column count, so that the last column is mirrored}
test edge-loads-left-odd {a left edge load alone suits an odd column count} {
    dict get [kp::check_plan [dict replace $good columns 7 edge_loads {left 1.02 right 0 bottom 0.5}]] edge_loads
} {left 1.020 right 0.000 bottom 0.500}

# Loads of each cell and their shapes
source [file join $root layout draw.tcl]
source [file join $root layout puf_pair.tcl]
source [file join $root layout puf_bitcell.tcl]
set loaded [kp::check_plan [dict replace $good edge_loads {left 1.02 right 0.745 bottom 0.5}]]
test cell-loads {corner, bottom row, edge and inner cells take their own loads} {
    lmap cell {{0 0} {0 3} {0 7} {3 0} {3 7} {3 3} {7 7}} { kp::cell_loads $loaded {*}$cell }
} {{1.020 0.500} {0 0.500} {0.745 0.500} {1.020 0} {0.745 0} {0 0} {0.745 0}}
test cell-loads-one-column {a single column takes the left load only} {
    kp::cell_loads [dict replace $loaded columns 1] 2 0
} {1.020 0}
test load-rects-both {an edge run rises from the strap's foot and the bottom run falls from its head} {
    kp::load_rects 0.2 0.3
} {{0.410 -0.625 0.680 -0.425} {0.410 0.835 0.620 1.135}}
test load-rects-join {runs 5 nm closer than M2.b are joined} {
    kp::load_rects 1.08 0.475
} {{0.410 -0.625 0.680 0.455} {0.410 0.455 0.620 1.135}}
test load-rects-apart {runs M2.b apart stay apart} {
    kp::load_rects 1.08 0.47
} {{0.410 -0.625 0.680 0.455} {0.410 0.665 0.620 1.135}}
test load-rects-none {no load draws nothing} {
    kp::load_rects 0 0
} {}
test load-rects-full {runs that fill the strap together are accepted} {
    llength [kp::load_rects 1.46 0.3]
} 2
test load-rects-long {runs 5 nm longer than the strap together fail} -body {
    kp::load_rects 1.465 0.3
} -returnCodes error -result {edge loads of 1.465 and 0.300 um are longer than the QB strap (1.760 um)}
test load-rects-short {a bottom run 5 nm under M2.a fails} -body {
    kp::load_rects 0 0.195
} -returnCodes error -result {edge load 0.195 um is shorter than M2.a (0.200 um)}

# Leaves and keys
test leaf-unknown {an unknown leaf stops the tiler} -body {
    with leaves [dict replace [dict get $good leaves] bit puf_bitcel]
} -returnCodes error -result {unknown leaf 'puf_bitcel' for the role 'bit'}
test leaf-wrong-role {a leaf in another role stops the tiler} -body {
    with leaves [dict replace [dict get $good leaves] row puf_tap]
} -returnCodes error -result {unknown leaf 'puf_tap' for the role 'row'}
test leaf-role-unknown {an unknown role stops the tiler} -body {
    with leaves [dict replace [dict get $good leaves] skew puf_skew]
} -returnCodes error -result {leaves name an unknown role 'skew'}
test leaf-role-missing {a missing role stops the tiler} -body {
    with leaves [dict remove [dict get $good leaves] tap]
} -returnCodes error -result {leaves lack the role 'tap'}
test key-missing {a plan without rows stops the tiler} -body {
    kp::check_plan [dict remove $good rows]
} -returnCodes error -result {plan lacks the key 'rows'}
test key-unknown {a plan with an unknown key stops the tiler} -body {
    kp::check_plan [dict replace $good pitch 2.6]
} -returnCodes error -result {plan has an unknown key 'pitch'}
test name-bad {a plan name that is no cell name stops the tiler} -body {
    with name {puf array}
} -returnCodes error -result {plan name 'puf array' is not a cell name}
test plan-odd {a plan that is no list of pairs stops the tiler} -body {
    kp::check_plan {name puf_array8x8 rows}
} -returnCodes error -result {plan is not a list of keys and values}
test plan-missing-file {a missing plan file stops the tiler} -body {
    kp::read_plan [file join $cases nothing.plan]
} -returnCodes error -match glob -result {plan * cannot be read}
test plan-garbled-file {a garbled plan file stops the tiler} -body {
    kp::read_plan [file join $cases garbled.plan]
} -returnCodes error -match glob -result {plan * is not a list of keys and values}

# Pitches
test pitches-whole {a whole number of pitches is counted} {
    kp::pitches 26.0 1.3 width
} 20
test pitches-short {a length 5 nm past a whole number of pitches fails} -body {
    kp::pitches 26.005 1.3 width
} -returnCodes error -result {width: 26.005 um is not a whole number of 1.300 um pitches}

puts "tiler.test: writing netlists"

# Netlist of the array
test netlist-committed {the committed array netlist equals a fresh one} -body {
    set fresh [file join $scratch puf_array8x8.spice]
    kp::write_netlist $good [file join $root schematic] $fresh
    set channel [open $fresh r]; set new [read $channel]; close $channel
    set channel [open [file join $root schematic puf_array8x8.spice] r]; set old [read $channel]; close $channel
    expr {$new eq $old}
} -result 1
test netlist-title {the first line of the netlist names its generator} -body {
    set channel [open [file join $root schematic puf_array8x8.spice] r]
    gets $channel line
    close $channel
    string match "* puf_array8x8 written by layout/tiler.tcl*" $line
} -result 1

# Count the instances of a small plan
test netlist-small {a two by three plan holds 6 bit cells, 2 drivers and 3 columns} -body {
    set path [file join $scratch small.spice]
    kp::write_netlist [kp::read_plan [file join $cases small.plan]] [file join $root schematic] $path
    set channel [open $path r]; set text [read $channel]; close $channel
    list [regexp -all -line {^xbit_\d+_\d+ .* puf_bitcell$} $text] \
        [regexp -all -line {^xdriver_\d+ .* puf_rowdriver$} $text] \
        [regexp -all -line {^xcolumn_\d+ .* puf_column$} $text] \
        [regexp -line {^xbit_1_2 q_1_2 qb_1_2 r_2 wl_1 BL\[2\] BLB\[2\] VDD VSS puf_bitcell$} $text]
} -result {6 2 3 1}
test netlist-ports {the array's ports follow the pin table} -body {
    set channel [open [file join $root schematic puf_array8x8.spice] r]; set text [read $channel]; close $channel
    regexp -line {^\.subckt puf_array8x8 (.*)$} $text -> ports
    list [llength $ports] [join [lrange $ports 0 2]] [join [lrange $ports end-1 end]]
} -result {37 {RST SEL[0] SEL[1]} {VDD VSS}}
test netlist-extra-port {a leaf port that the tiler does not connect stops it} -body {
    kp::write_netlist $good [file join $cases extra_port] [file join $scratch extra.spice]
} -returnCodes error -result {leaf puf_column has a port TRIM that the tiler does not connect}
test netlist-missing-leaf {a leaf without a schematic stops the netlist} -body {
    kp::write_netlist $good [file join $cases nothing] [file join $scratch missing.spice]
} -returnCodes error -match glob -result {schematic * cannot be read}

removeDirectory tiler_scratch
cleanupTests
