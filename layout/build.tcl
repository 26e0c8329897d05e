# Layout build

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout draw.tcl]
source [file join $root layout tiler.tcl]

# Leaves in drawing order, subcells first, then the tiled blocks
set cells {puf_pair puf_bitcell puf_column puf_rowdriver puf_tap puf_guard}
set blocks {puf_array8x8}
if {[info exists env(KP_CELLS)]} {
    set cells $env(KP_CELLS)
}
if {[info exists env(KP_BLOCKS)]} {
    set blocks $env(KP_BLOCKS)
}
set out [file join $root build]
if {[info exists env(KP_BUILD)]} {
    set out [file normalize $env(KP_BUILD)]
}
set mag_dir [file join $out mag]
set gds_dir [file join $out gds]
set record_dir [file join $out layout]
set spice_dir [file join $out spice]
file mkdir $mag_dir $gds_dir $record_dir $spice_dir

# Draw every leaf and tile every block, then write GDS, records and netlists
# Magic exits 0 after a Tcl error in its start script, so every error exits 1 here.
drc off
snap internal
cd $mag_dir
if {[catch {
    foreach cell $cells {
        source [file join $root layout $cell.tcl]
    }
    foreach cell $cells {
        puts "build: drawing $cell"
        kp::draw_$cell
        save $cell
        kp::write_record [file join $record_dir $cell.record] layout/build.tcl \
            [dict create kind leaf pairs [kp::count_pairs $cell] ring_segments 0 \
                pair_cell $::kp::tiler::pair_cell ring_cells {}]
    }
    foreach block $blocks {
        puts "build: tiling $block"
        set plan [kp::read_plan [file join $root layout $block.plan]]
        set record [kp::tile $plan]
        save $block
        kp::write_record [file join $record_dir $block.record] layout/tiler.tcl $record
        kp::write_netlist $plan [file join $root schematic] [file join $spice_dir $block.spice]
        puts "build: $block is [dict get $record width] by [dict get $record height] um\
            with [dict get $record pairs] pairs and [dict get $record ring_segments] ring segments"
    }
    foreach cell [concat $cells $blocks] {
        load $cell
        gds write [file join $gds_dir $cell.gds]
        puts "build: wrote [file join $gds_dir $cell.gds]"
    }
} message]} {
    puts stderr "build: $message"
    exit 1
}
exit 0
