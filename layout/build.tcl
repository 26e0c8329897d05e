# Layout build

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout draw.tcl]
source [file join $root layout record.tcl]

# Leaves in drawing order, subcells first, then the tiled blocks
set cells {puf_pair puf_bitcell puf_column puf_rowdriver puf_tap puf_guard}
set blocks {puf_array8x8}
if {[info exists env(KP_CELLS)]} {
    set cells $env(KP_CELLS)
}
if {[info exists env(KP_BLOCKS)]} {
    set blocks $env(KP_BLOCKS)
}

# Load the tiler only for a run that tiles a block
if {[llength $blocks] > 0} {
    source [file join $root layout tiler.tcl]
}

# Pick the cells whose GDS, records and netlists are written
# A run that draws a leaf only to place it must leave that leaf's files alone,
# because make has them from the leaf's own run.
set written [concat $cells $blocks]
if {[info exists env(KP_WRITE)]} {
    set written $env(KP_WRITE)
}
foreach cell $written {
    if {$cell ni $cells && $cell ni $blocks} {
        puts stderr "build: KP_WRITE names $cell, which this run neither draws nor tiles"
        exit 1
    }
}

set out [file join $root build]
if {[info exists env(KP_BUILD)]} {
    set out [file normalize $env(KP_BUILD)]
}
set mag_dir [file join $out mag]
if {[info exists env(KP_MAG)]} {
    set mag_dir [file normalize $env(KP_MAG)]
}
set gds_dir [file join $out gds]
set record_dir [file join $out layout]
set spice_dir [file join $out spice]
file mkdir $mag_dir $gds_dir $record_dir $spice_dir

# Draw the leaves and tile the blocks, then write GDS, records and netlists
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
        if {$cell in $written} {
            kp::write_record [file join $record_dir $cell.record] layout/build.tcl \
                [dict create kind leaf pairs [kp::count_pairs $cell] ring_segments 0 \
                    pair_cell $::kp::record::pair_cell ring_cells {} edge_loads 0 load_cells {}]
        }
    }
    foreach block $blocks {
        puts "build: tiling $block"
        set plan [kp::read_plan [file join $root layout $block.plan]]
        set record [kp::tile $plan]
        save $block
        if {$block in $written} {
            kp::write_record [file join $record_dir $block.record] layout/tiler.tcl $record
            kp::write_netlist $plan [file join $root schematic] [file join $spice_dir $block.spice]
        }
        puts "build: $block is [dict get $record width] by [dict get $record height] um\
            with [dict get $record pairs] pairs, [dict get $record ring_segments] ring segments\
            and [dict get $record edge_loads] edge loads"
    }
    foreach cell $written {
        load $cell
        gds write [file join $gds_dir $cell.gds]
        puts "build: wrote [file join $gds_dir $cell.gds]"
    }
} message]} {
    puts stderr "build: $message"
    exit 1
}
exit 0
