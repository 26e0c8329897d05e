# Decision bias bench against planted loads

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root bench bias.tcl]
source [file join $root bench balance.tcl]
set scratch [makeDirectory bias_sim_scratch]
set ::env(PDK) ihp-sg13g2

# Wrap the schematic cell with an extra load on one node
proc planted {name node farad} {
    set channel [open [file join $::root schematic puf_pair.spice]]
    set text [read $channel]
    close $channel
    set channel [open [file join $::root schematic puf_bitcell.spice]]
    append text [string map {".subckt puf_bitcell " ".subckt puf_bitcell_core " ".ends puf_bitcell" ".ends puf_bitcell_core"} [read $channel]]
    close $channel
    append text "\n.subckt puf_bitcell Q QB R WL BL BLB VDD VSS
Xcore Q QB R WL BL BLB VDD VSS puf_bitcell_core
Cplant $node VSS $farad
.ends puf_bitcell\n"
    set path [file join $::scratch $name.spice]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

puts "bias_sim.test: bisecting the schematic cell, plain and with 20 and 40 aF on QB"
proc flip {name farad} {
    set netlist [planted $name QB $farad]
    set folder [file join $::scratch run_$name]
    bias::flip_current [spice::setup [list -corner tt -netlist $netlist -dir $folder]]
}
set plain [flip plain 0]
set light [flip light 20e-18]
set heavy [flip heavy 40e-18]
puts [format "bias_sim.test: flip currents %.3f, %.3f and %.3f nA" \
    [expr {$plain * 1e9}] [expr {$light * 1e9}] [expr {$heavy * 1e9}]]

# A schematic cell is symmetric, so its bias must vanish
test schematic-zero {the symmetric schematic has a flip current under 0.5 nA} {
    expr {abs($plain) < 0.5e-9}
} 1

# Extra load on QB slows QB, so Q wins unless current is drawn out of Q
test planted-sense {a load on QB needs current out of Q to balance} {
    expr {$light < -0.5e-9}
} 1

# Twice the load must give about twice the shift
test planted-linear {40 aF shifts the flip current 1.6 to 2.4 times as far as 20 aF} {
    set ratio [expr {($heavy - $plain) / ($light - $plain)}]
    expr {$ratio > 1.6 && $ratio < 2.4}
} 1

# Tile the schematic array with the same load on QB of one inner cell
proc plantedArray {row column farad} {
    set text ""
    foreach leaf {puf_pair puf_bitcell puf_column puf_rowdriver puf_array8x8} {
        set channel [open [file join $::root schematic $leaf.spice]]
        append text [read $channel] \n
        close $channel
    }
    set text [string map [list "\n.ends puf_array8x8" "\nCplant qb_${row}_$column VSS $farad\n.ends puf_array8x8"] $text]
    set path [file join $::scratch array_planted.spice]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

puts "bias_sim.test: balancing the schematic array with 20 aF on QB of cell 3 3"
set array [balance::currents [spice::setup [list -corner tt -netlist [plantedArray 3 3 20e-18] \
    -dir [file join $scratch run_array]]] $balance::cap]
set arrayShift [expr {[lindex $array 27] - [lindex $array 26]}]
puts [format "bias_sim.test: array cell 3 3 shifted by %.2f nA against its neighbour, the cell alone by %.2f nA" \
    [expr {$arrayShift * 1e9}] [expr {($light - $plain) * 1e9}]]

# The array bench and the cell bench must agree on the same load
# A floating source between Q and QB would read half, and a source on QB the opposite sign.
test array-against-cell {the array's shift for 20 aF is 0.8 to 1.25 times the cell's} {
    set ratio [expr {$arrayShift / ($light - $plain)}]
    expr {$ratio > 0.8 && $ratio < 1.25}
} 1
test array-unloaded {the unloaded cells of the symmetric array balance within 4 nA} {
    set worst [lindex [balance::worst [lreplace $array 27 27 0.0]] 1]
    expr {abs($worst) < 4e-9}
} 1

removeDirectory bias_sim_scratch
cleanupTests
