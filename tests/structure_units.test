# Structure check unit tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file dirname [file dirname [file normalize [info script]]]]
namespace eval kp {}
source [file join $root layout structure.tcl]
set cases [file join $root tests cases structure]

puts "structure_units.test: records"

# Records
test record-good {a record as the tiler writes it reads} {
    set record [kp::read_record [file join $cases good.record]]
    list [dict get $record kind] [dict get $record pairs] [dict get $record ring_segments]
} {block 64 84}
test record-missing {a missing record fails} -body {
    kp::read_record [file join $cases nothing.record]
} -returnCodes error -match glob -result {record * is missing}
test record-garbled {a record line of three words fails} -body {
    kp::read_record [file join $cases garbled.record]
} -returnCodes error -match glob -result {record * line 2 does not parse: pairs 64 65}
test record-value {a pair count in words fails} -body {
    kp::read_record [file join $cases badvalue.record]
} -returnCodes error -match glob -result {record * gives pairs as 'sixty-four'}
test record-kind {an unknown kind fails} -body {
    kp::read_record [file join $cases badkind.record]
} -returnCodes error -match glob -result {record * gives kind as 'array'}
test record-short {a record without its ring count fails} -body {
    kp::read_record [file join $cases short.record]
} -returnCodes error -match glob -result {record * lacks ring_segments}
test record-no-loads {a record without its edge load count fails} -body {
    kp::read_record [file join $cases no_loads.record]
} -returnCodes error -match glob -result {record * lacks edge_loads}

puts "structure_units.test: extractions"

# Extractions
test devices-pair {the four devices of the pair are read with their gates} {
    lmap device [kp::read_devices [file join $cases pair.ext]] { lrange $device 0 2 }
} {{140 148 VSS} {38 148 Q} {-64 148 QB} {-166 148 VSS}}
test devices-garbled {a device line cut short fails} -body {
    kp::read_devices [file join $cases garbled.ext]
} -returnCodes error -match glob -result {extraction * holds a device line that does not parse*}
test devices-missing {a missing extraction fails} -body {
    kp::read_devices [file join $cases nothing.ext]
} -returnCodes error -match glob -result {Magic wrote no extraction *}
test unit-scale {the length unit comes from the scale line} {
    kp::ext_unit [file join $cases pair.ext]
} 0.005
test unit-noscale {an extraction without a scale line fails} -body {
    kp::ext_unit [file join $cases noscale.ext]
} -returnCodes error -match glob -result {extraction * has no scale line}

# Dummies, in either order of the devices
set pair [kp::read_devices [file join $cases pair.ext]]
test pair-good {the extracted pair has a dummy at each end} {
    kp::judge_pair puf_pair $pair
} {}
test pair-reversed {the order of the device lines does not matter} {
    kp::judge_pair puf_pair [lreverse $pair]
} {}
test pair-no-left {a pair without its left dummy fails} -body {
    kp::judge_pair puf_pair [lrange [lsort -integer -index 0 $pair] 1 end]
} -returnCodes error -result {puf_pair lacks a dummy gate at its left end}
test pair-no-right {a pair without its right dummy fails} -body {
    kp::judge_pair puf_pair [lrange [lsort -integer -index 0 $pair] 0 end-1]
} -returnCodes error -result {puf_pair lacks a dummy gate at its right end}
test pair-none {a pair cell with no device fails} -body {
    kp::judge_pair puf_pair {}
} -returnCodes error -result {puf_pair holds no device}
test pair-three {three active devices are no matched pair} -body {
    kp::judge_pair puf_pair [concat $pair [list {60 148 Q {QB VSS}}]]
} -returnCodes error -result {puf_pair holds 3 active devices where a matched pair has 2}
test pair-apart {a dummy that shares no diffusion with the pair fails} -body {
    set moved [lmap device $pair {
        if {[lindex $device 0] == -166} { list -300 148 VSS {VSS n9} } else { set device }
    }]
    kp::judge_pair puf_pair $moved
} -returnCodes error -result {puf_pair has a dummy at its left end that shares no diffusion with the pair}

puts "structure_units.test: rings"

# A ring of four bars around the square 0..100, bars 10 thick
set ring {{-10 -10 110 0} {-10 100 110 110} {-10 0 0 100} {100 0 110 100}}
test ring-closed {a closed ring encloses its device} {
    kp::unenclosed_device $ring {{50 50 g {a b}}}
} {}
test ring-gap {a ring with a gap in its left bar leaves the device open} {
    kp::unenclosed_device {{-10 -10 110 0} {-10 100 110 110} {-10 0 0 40} {-10 60 0 100} {100 0 110 100}} {{50 50 g {a b}}}
} {50 50 g {a b}}
test ring-outside {a device outside the ring is found, in either order} {
    list [kp::unenclosed_device $ring {{50 50 g {a b}} {200 50 g {a b}}}] \
        [kp::unenclosed_device $ring {{200 50 g {a b}} {50 50 g {a b}}}]
} {{200 50 g {a b}} {200 50 g {a b}}}
test ring-corner {bars that meet only at a corner count as closed, which the kit DRC refuses on diffusion} {
    kp::unenclosed_device {{-10 -10 100 0} {100 0 110 110} {0 100 100 110} {-10 0 0 100}} {{50 50 g {a b}}}
} {}
test ring-none {a ring check with no device fails} -body {
    kp::unenclosed_device $ring {}
} -returnCodes error -result {no device to enclose}
test ring-no-tie {a device with no tie around it is open} {
    kp::unenclosed_device {} {{50 50 g {a b}}}
} {50 50 g {a b}}

puts "structure_units.test: supplies"

# Supplies traced through metal: two rails, a strap and a via
set rails [dict create \
    metal1 {{0 0 1000 60} {0 600 1000 660} {1200 0 1300 60}} \
    metal2 {{500 0 560 660}} \
    via1 {{500 600 560 660}} \
    psubdiffcont {{100 10 130 40}}]
set pins {{VSS metal1 50 30} {VDD metal1 50 630}}
test supply-joined {labels on joined metal pass} {
    kp::unjoined_supplies $rails [concat $pins {{cell_a.VSS metal1 900 30} {cell_b.VDD metal2 530 300}}]
} {}
test supply-cut {a label on a separate piece of metal is reported} {
    kp::unjoined_supplies $rails [concat $pins {{cell_c.VSS metal1 1250 30}}]
} {{cell_c.VSS is not joined to the VSS pin by metal}}
test supply-contact {a contact counts as the metal above it} {
    kp::unjoined_supplies $rails [concat $pins {{cell_d.VSS metal1 115 25}}]
} {}
test supply-via {the strap reaches the VDD rail only through its via} {
    set cut [dict replace $rails via1 {}]
    kp::unjoined_supplies $cut [concat $pins {{cell_b.VDD metal2 530 300}}]
} {{cell_b.VDD is not joined to the VDD pin by metal}}
test supply-corner {metal that meets only at a corner is not joined} {
    set corner [dict replace $rails metal1 {{0 0 1000 60} {0 600 1000 660} {1000 60 1100 120}}]
    kp::unjoined_supplies $corner [concat $pins {{cell_e.VSS metal1 1050 90}}]
} {{cell_e.VSS is not joined to the VSS pin by metal}}
test supply-short {VDD joined to VSS by metal is reported} {
    set short [dict replace $rails metal2 {{500 0 560 660}} via1 {{500 600 560 660} {500 0 560 60}}]
    kp::unjoined_supplies $short $pins
} {{VDD and VSS are joined by metal}}
test supply-no-pin {a block without a VDD pin is reported} {
    kp::unjoined_supplies $rails {{VSS metal1 50 30}}
} {{VDD has no pin label on metal}}
test supply-pin-off-metal {a pin that lies on no metal is reported} {
    kp::unjoined_supplies $rails {{VSS metal1 50 30} {VDD metal1 50 400}}
} {{the VDD pin lies on no metal}}
test supply-other-names {labels of other nets are not judged} {
    kp::unjoined_supplies $rails [concat $pins {{cell_a.WL metal1 1250 30} {q_0_0 metal1 1250 30}}]
} {}

cleanupTests
