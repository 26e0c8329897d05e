# run: magic
# Guard ring and dummy check tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

# Magic runs this file from the repository root
set root [pwd]
set rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
source [file join $root layout draw.tcl]
source [file join $root layout tiler.tcl]
source [file join $root layout structure.tcl]
foreach leaf {puf_pair puf_bitcell puf_column puf_rowdriver puf_tap puf_guard} {
    source [file join $root layout $leaf.tcl]
}
drc off
snap internal
set scratch [file normalize [makeDirectory structure_scratch]]
cd $scratch

# Write the GDS of a cell and a record into a folder of its own
proc variant {folder cell record} {
    set base [file join $::scratch $folder]
    file mkdir [file join $base gds] [file join $base layout]
    load $cell
    gds write [file join $base gds $cell.gds]
    kp::write_record [file join $base layout $cell.record] tests/structure.test $record
    return $base
}

# Run the check in a Magic of its own and return its status and verdict line
proc check {base cell} {
    set ::env(KP_BUILD) $base
    set ::env(KP_CHECK_CELL) $cell
    set status [catch {exec magic -dnull -noconsole -rcfile $::rcfile \
        [file join $::root layout check_layout.tcl] </dev/null 2>@1} output]
    unset ::env(KP_BUILD) ::env(KP_CHECK_CELL)
    set verdict [lsearch -inline -glob [split $output \n] "check-layout: *"]
    if {$verdict eq ""} {
        set verdict "no verdict: [string range $output end-300 end]"
    }
    return [list $status $verdict]
}

puts "structure.test: drawing the leaves and a two by three array"
foreach leaf {puf_pair puf_bitcell puf_column puf_rowdriver puf_tap puf_guard} {
    kp::draw_$leaf
    save $leaf
}
set pair_record [dict create kind leaf pairs 1 ring_segments 0 pair_cell puf_pair ring_cells {} edge_loads 0 load_cells {}]
set pair_base [variant pair puf_pair $pair_record]
set plan [kp::read_plan [file join $root tests cases tiler small.plan]]
set array_record [kp::tile $plan]
save puf_array2x3
set array_base [variant array puf_array2x3 $array_record]
set loads_low_base [variant loads_low puf_array2x3 [dict replace $array_record edge_loads 3]]
set segments [dict get $array_record ring_segments]

# Variants with a part taken away
puts "structure.test: drawing the faulty variants"
load puf_array2x3
select clear
select cell ring_left_0
delete
save puf_array2x3
set ring_base [variant ring_short puf_array2x3 $array_record]
set open_base [variant ring_open puf_array2x3 [dict replace $array_record ring_segments [expr {$segments - 1}]]]
set high_base [variant pairs_high puf_array2x3 [dict replace $array_record ring_segments [expr {$segments - 1}] pairs 7]]
set low_base [variant pairs_low puf_array2x3 [dict replace $array_record ring_segments [expr {$segments - 1}] pairs 5]]

kp::tile $plan
save puf_array2x3
select clear
select cell ring_corner_ur
delete
save puf_array2x3
set corner_base [variant ring_corner puf_array2x3 [dict replace $array_record ring_segments [expr {$segments - 1}]]]

kp::tile $plan
save puf_array2x3
select clear
select cell load_1_0
delete
save puf_array2x3
set load_base [variant load_missing puf_array2x3 $array_record]

kp::tile $plan
save puf_array2x3
load puf_guard_h
box values 0um 0um 1.30um 0.80um
erase psubdiffcont
save puf_guard_h
set contact_base [variant ring_contact puf_array2x3 $array_record]
kp::draw_puf_guard_h
save puf_guard_h

load puf_guard_v
box values 0.69um 0um 0.80um 2.74um
erase m1
save puf_guard_v
set cut_base [variant ring_cut puf_array2x3 $array_record]
kp::draw_puf_guard_v
save puf_guard_v

load puf_pair
box values -0.85um 0.30um -0.68um 1.50um
erase poly
save puf_pair
set left_base [variant dummy_left puf_pair $pair_record]
kp::draw_puf_pair
box values 0.68um 0.30um 0.85um 1.50um
erase poly
save puf_pair
set right_base [variant dummy_right puf_pair $pair_record]

kp::begin empty_cell
save empty_cell
set empty_base [variant empty empty_cell $pair_record]
set nopair_base [variant no_pair puf_guard [dict replace $array_record pairs 6 \
    ring_segments 12]]

set garbled_base [file join $scratch garbled]
file mkdir [file join $garbled_base gds] [file join $garbled_base layout]
set channel [open [file join $garbled_base gds puf_pair.gds] w]
puts $channel "this is no stream file"
close $channel
kp::write_record [file join $garbled_base layout puf_pair.record] tests/structure.test $pair_record

puts "structure.test: running the check"

# The tiler's record against a hand count: an inner width of 1.30 + 2.60 + 3 x 2.60
# + 1.30 = 13.00 um takes 10 horizontal pieces a side, an inner height of
# 10.96 + 2 x 5.48 = 21.92 um takes 8 vertical pieces a side, and 4 corners.
# The plan loads the left column and the bottom row, one cell a row in the left
# column and three in row 0, where the corner cell carries both runs.
test structure-record-hand {the record of the two by three array agrees with a hand count} {
    list [dict get $array_record pairs] [dict get $array_record ring_segments] \
        [dict get $array_record edge_loads] [dict get $array_record load_cells] \
        [dict get $array_record width] [dict get $array_record height]
} {6 40 4 {puf_qb_load_0_500 puf_qb_load_1020_0 puf_qb_load_1020_500} 14.600 23.520}

# Clean layouts
test structure-pair-pass {the drawn pair passes} {
    check $pair_base puf_pair
} {0 {check-layout: pass puf_pair: 1 matched pairs with a dummy gate at each end, no ring expected (leaf)}}
test structure-array-pass {a tiled two by three array passes} -body {
    check $array_base puf_array2x3
} -match glob -result "0 {check-layout: pass puf_array2x3: 6 matched pairs with a dummy gate at each end, $segments ring segments, 4 edge loads, ring closed around * devices, supplies joined by metal}"

# Missing, empty and unreadable layouts
test structure-missing-file {a missing layout fails} -body {
    check $pair_base puf_nothing
} -match glob -result {1 {check-layout: FAIL puf_nothing: record * is missing}}
test structure-missing-gds {a missing GDS with a record fails} -body {
    file copy [file join $pair_base layout puf_pair.record] [file join $pair_base layout puf_gone.record]
    check $pair_base puf_gone
} -match glob -result {1 {check-layout: FAIL puf_gone: layout * is missing}}
test structure-empty-cell {an empty cell fails} -body {
    check $empty_base empty_cell
} -result {1 {check-layout: FAIL empty_cell: cell empty_cell is empty}}
test structure-garbled-gds {a file that is no GDS fails} -body {
    check $garbled_base puf_pair
} -match glob -result {1 {check-layout: FAIL puf_pair: layout * holds no cell puf_pair}}

# Dummies
test structure-dummy-left {a pair without its left dummy fails} {
    check $left_base puf_pair
} {1 {check-layout: FAIL puf_pair: puf_pair lacks a dummy gate at its left end}}
test structure-dummy-right {a pair without its right dummy fails} {
    check $right_base puf_pair
} {1 {check-layout: FAIL puf_pair: puf_pair lacks a dummy gate at its right end}}

# Ring and counts
test structure-ring-segment {a ring with one segment left out fails on its count} {
    check $ring_base puf_array2x3
} [list 1 "check-layout: FAIL puf_array2x3: found [expr {$segments - 1}] ring segments where the record has $segments"]
test structure-ring-open {a ring with one segment left out fails as open when the count agrees} -body {
    check $open_base puf_array2x3
} -match glob -result {1 {check-layout: FAIL puf_array2x3: no closed substrate-tie ring around the device at *}}
test structure-ring-corner {a ring with one corner left out fails as open when the count agrees} -body {
    check $corner_base puf_array2x3
} -match glob -result {1 {check-layout: FAIL puf_array2x3: no closed substrate-tie ring around the device at *}}
test structure-load-missing {an array with one edge load left out fails on its count} {
    check $load_base puf_array2x3
} {1 {check-layout: FAIL puf_array2x3: found 3 edge loads where the record has 4}}
test structure-load-record {a record with one edge load fewer than the layout fails} {
    check $loads_low_base puf_array2x3
} {1 {check-layout: FAIL puf_array2x3: found 4 edge loads where the record has 3}}
test structure-ring-contact {a ring piece without a substrate contact fails} {
    check $contact_base puf_array2x3
} {1 {check-layout: FAIL puf_array2x3: ring piece puf_guard_h has no substrate contact}}
test structure-ring-cut {a ring whose metal stops short of the rails fails} -body {
    check $cut_base puf_array2x3
} -match glob -result {1 {check-layout: FAIL puf_array2x3: *.VSS is not joined to the VSS pin by metal and * more}}
test structure-no-pair {a layout in which no pair is found fails} {
    check $nopair_base puf_guard
} {1 {check-layout: FAIL puf_guard: found 0 matched pairs where the record has 6}}
test structure-record-mismatch {a record with one pair more than the layout fails} {
    check $high_base puf_array2x3
} {1 {check-layout: FAIL puf_array2x3: found 6 matched pairs where the record has 7}}
test structure-record-low {a record with one pair fewer than the layout fails} {
    check $low_base puf_array2x3
} {1 {check-layout: FAIL puf_array2x3: found 6 matched pairs where the record has 5}}

cd $root
removeDirectory structure_scratch
cleanupTests
exit 0
