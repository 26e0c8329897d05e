# Layout build

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout draw.tcl]
source [file join $root layout puf_pair.tcl]
source [file join $root layout puf_bitcell.tcl]

set cells {puf_pair puf_bitcell}
set mag_dir [file join $root build mag]
set gds_dir [file join $root build gds]
file mkdir $mag_dir $gds_dir

# Draw every leaf, subcells first
drc off
snap internal
cd $mag_dir
if {[catch {
    foreach cell $cells {
        puts "build: drawing $cell"
        kp::draw_$cell
        save $cell
    }
    foreach cell $cells {
        load $cell
        gds write [file join $gds_dir $cell.gds]
        puts "build: wrote build/gds/$cell.gds"
    }
} message]} {
    puts stderr "build: $message"
    exit 1
}
exit 0
