# run: magic
# Layout library tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

# Magic reads this file on standard input, from the repository root
set root [pwd]
source [file join $root layout draw.tcl]
foreach leaf {puf_pair puf_bitcell puf_column puf_rowdriver puf_tap puf_guard} {
    source [file join $root layout $leaf.tcl]
}
drc off
snap internal
set scratch [makeDirectory layout_scratch]
cd $scratch

puts "layout.test: drawing the leaves"
foreach leaf {puf_pair puf_bitcell puf_column puf_rowdriver puf_tap puf_guard} {
    kp::draw_$leaf
}

# Rules
test rule-known {a rule of the rules file is found} {
    kp::rule Gat.a
} 0.13
test rule-missing {a rule the rules file lacks fails with its name} -body {
    kp::rule Gat.zz
} -returnCodes error -result {rule Gat.zz is not in the rules file}

# Widths, just at and just past each minimum
kp::begin scratch_cell
dict for {layer name} $kp::width_rule {
    set width [kp::rule $name]
    test width-at-$layer "a $layer rectangle at its minimum width is drawn" -body {
        kp::rect $layer 0 0 $width 1.0
    } -result {}
    set narrow [expr {$width - 0.005}]
    test width-below-$layer "a $layer rectangle 5 nm under its minimum fails" -body {
        kp::rect $layer 0 0 $narrow 1.0
    } -returnCodes error -match glob -result "$layer width * is below *"
    test height-below-$layer "a $layer rectangle 5 nm too short fails" -body {
        kp::rect $layer 0 0 1.0 $narrow
    } -returnCodes error -match glob -result "$layer width * is below *"
}

# Garbled arguments
test garbled-coordinate {a coordinate that is no number fails} -body {
    kp::rect poly 0 0 0.13 one
} -returnCodes error -result {coordinate 'one' is not a number}
test off-grid {a coordinate 2.5 nm off the 5 nm grid fails} -body {
    kp::rect poly 0 0 0.1325 1
} -returnCodes error -result {coordinate 0.1325 is off the 0.005 um grid}
test on-grid {a coordinate on the 5 nm grid is drawn} -body {
    kp::rect poly 0 0 0.135 1
} -result {}
test reversed {a reversed rectangle fails} -body {
    kp::rect poly 0.13 0 0 1
} -returnCodes error -match glob -result {rectangle * is empty or reversed}
test unknown-layer {a layer the library does not draw fails} -body {
    kp::rect polysilicon 0 0 1 1
} -returnCodes error -result {layer 'polysilicon' is not a drawing layer of the library}
test missing-argument {a call with a corner missing fails} -body {
    kp::rect poly 0 0 1
} -returnCodes error -match glob -result {wrong # args*}
test cut-unknown {a cut on an unknown layer fails} -body {
    kp::cut m9 0 0
} -returnCodes error -result {layer 'm9' is not a drawing layer of the library}
test place-undrawn {placing a cell that was not drawn fails} -body {
    kp::place puf_nothing
} -returnCodes error -result {cell puf_nothing has not been drawn}

# Union area against hand figures
test area-overlap {two overlapping squares} {
    kp::union_area {{0 0 10 10} {5 5 15 15}}
} 175
test area-inside {a square inside another} {
    kp::union_area {{0 0 10 10} {2 2 4 4}}
} 100
test area-apart {two squares apart} {
    kp::union_area {{0 0 10 10} {20 0 30 10}}
} 200

# Symmetry of the drawn leaves
test symmetric-pair {puf_pair is mirror-symmetric outside its crossover} {
    kp::asymmetric_layers puf_pair
} {}
test symmetric-bitcell {puf_bitcell is mirror-symmetric outside the crossover} {
    kp::asymmetric_layers puf_bitcell
} {}
test symmetric-undrawn {the check of a cell not drawn fails} -body {
    kp::asymmetric_layers puf_nothing
} -returnCodes error -result {cell puf_nothing has not been drawn}
test symmetric-empty {the check of a cell with no shapes fails} -body {
    kp::begin empty_cell
    kp::asymmetric_layers empty_cell
} -returnCodes error -result {cell empty_cell has no shapes}

# Break the symmetry on either side of the axis
proc shapes_with {cell extra} {
    set saved [dict get $kp::shapes $cell]
    dict lappend kp::shapes $cell $extra
    set result [kp::asymmetric_layers $cell]
    dict set kp::shapes $cell $saved
    return $result
}
test stub-right {a metal1 stub on the right only is found} {
    shapes_with puf_bitcell {m1 600 3000 800 3200 plain}
} {{m1 (plain)}}
test stub-left {a metal1 stub on the left only is found} {
    shapes_with puf_bitcell {m1 -800 3000 -600 3200 plain}
} {{m1 (plain)}}
test stub-both {a stub and its mirror image keep the symmetry} {
    set saved [dict get $kp::shapes puf_bitcell]
    dict lappend kp::shapes puf_bitcell {m1 600 3000 800 3200 plain} {m1 -800 3000 -600 3200 plain}
    set result [kp::asymmetric_layers puf_bitcell]
    dict set kp::shapes puf_bitcell $saved
    set result
} {}
test crossover-broken {a crossover shape without its half-turn image is found} {
    shapes_with puf_pair {poly 500 1400 700 1500 crossover}
} {{poly (crossover)}}

# Row frame of every row-pitch leaf, tier by tier for the column cell
# Margins in nm from a tier's bottom edge (y -1500) and top edge (y 3980).
proc frame_margins {cell tier} {
    set shift [expr {$tier * 5480}]
    set margins [dict create]
    foreach shape [kp::flat_shapes $cell] {
        lassign $shape layer l b r t
        set b [expr {$b - $shift}]
        set t [expr {$t - $shift}]
        if {$t <= -1500 || $b >= 3980} continue
        set low [expr {$b - -1500}]
        set high [expr {3980 - $t}]
        foreach {key value} [list $layer.bottom $low $layer.top $high] {
            if {![dict exists $margins $key] || $value < [dict get $margins $key]} {
                dict set margins $key $value
            }
        }
    }
    return $margins
}

# Breaches of the frame's clearances on the given edges, as {layer.edge margin}
proc frame_breaches {cell tier edges} {
    set limits [dict create bottom {ndiff 310 psd 240 m1 160} top {pdiff 310 nsd 240 m1 240}]
    if {$cell eq "puf_column"} {
        # The column cell's bottom edge meets the ring, whose Metal1 reaches it
        dict set limits bottom {m1 240}
    }
    set margins [frame_margins $cell $tier]
    set found {}
    foreach edge $edges {
        foreach {layer limit} [dict get $limits $edge] {
            set key $layer.$edge
            if {[dict exists $margins $key] && [dict get $margins $key] < $limit} {
                lappend found [list $key [dict get $margins $key]]
            }
        }
    }
    return $found
}

# The tier boundary inside the column cell is no abutment edge
foreach {cell tier edges} {puf_bitcell 0 {bottom top} puf_rowdriver 0 {bottom top} \
        puf_tap 0 {bottom top} puf_column 0 bottom puf_column 1 top} {
    test frame-$cell-$tier "$cell tier $tier keeps the row frame's clearances at its [join $edges { and }] edge" {
        frame_breaches $cell $tier $edges
    } {}
}
test frame-breach-bottom {N+ active 5 nm short of its bottom clearance is found} {
    set saved [dict get $kp::shapes puf_tap]
    dict lappend kp::shapes puf_tap {ndiff 400 -1195 800 -1000 plain}
    set result [frame_breaches puf_tap 0 {bottom top}]
    dict set kp::shapes puf_tap $saved
    set result
} {{ndiff.bottom 305}}
test frame-breach-top {P+ active 5 nm short of its top clearance is found} {
    set saved [dict get $kp::shapes puf_tap]
    dict set kp::shapes puf_tap [linsert $saved 0 {pdiff 400 3000 800 3675 plain}]
    set result [frame_breaches puf_tap 0 {bottom top}]
    dict set kp::shapes puf_tap $saved
    set result
} {{pdiff.top 305}}

# Build output, into a folder of the test's own
test build-gds {the build writes the GDS of every leaf and of the array} -body {
    set ::env(KP_BUILD) [file join $scratch build]
    set out [exec magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
        [file join $root layout build.tcl] 2>@1]
    unset ::env(KP_BUILD)
    lmap cell {puf_pair puf_bitcell puf_column puf_rowdriver puf_tap puf_guard puf_array8x8} {
        file size [file join $scratch build gds $cell.gds]
    }
} -match regexp -result {^([1-9][0-9]* ?){7}$}

cd $root
removeDirectory layout_scratch
cleanupTests
exit 0
