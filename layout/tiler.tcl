# Array tiler

namespace eval kp::tiler {
    # Leaves of the library, each with the role it can fill in a plan
    variable library [dict create \
        puf_bitcell      bit    \
        puf_rowdriver    row    \
        puf_column       column \
        puf_tap          tap    \
        puf_guard_corner corner \
        puf_guard_h      edge_h \
        puf_guard_v      edge_v \
    ]
    variable roles {bit row column tap corner edge_h edge_v}
    variable plan_keys {name rows columns test_columns leaves edge_loads}
    variable sides {left right bottom}
    # Largest row or column count the tiler accepts
    variable max_size 64
    # Widening of the QB strap by an edge load, in um
    # It is kept narrower than the room to BLB allows, because its coupling to R
    # grows with its width, and a narrow, long widening adds the least of it.
    variable load_width 0.07
    # Widening by the load of the bottom row, which needs a few aF only
    variable bottom_width 0.01
}

source [file join [file dirname [file normalize [info script]]] rules.tcl]
source [file join [file dirname [file normalize [info script]]] record.tcl]

# Read a plan file into a dict, comments and blank lines dropped
proc kp::read_plan {path} {
    if {![file readable $path]} {
        error "plan $path cannot be read"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set body {}
    foreach line [split $text \n] {
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} continue
        append body $line \n
    }
    if {[catch {dict size $body}]} {
        error "plan $path is not a list of keys and values"
    }
    return [check_plan $body]
}

# Check a plan and return it with every value in canonical form
proc kp::check_plan {plan} {
    namespace upvar ::kp::tiler library library roles roles plan_keys plan_keys max_size max_size \
        sides sides
    if {[catch {dict size $plan}]} {
        error "plan is not a list of keys and values"
    }
    foreach key [dict keys $plan] {
        if {$key ni $plan_keys} {
            error "plan has an unknown key '$key'"
        }
    }
    foreach key $plan_keys {
        if {![dict exists $plan $key]} {
            error "plan lacks the key '$key'"
        }
    }
    set name [dict get $plan name]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "plan name '$name' is not a cell name"
    }

    # Sizes
    foreach key {rows columns} {
        set value [dict get $plan $key]
        if {![string is integer -strict $value]} {
            error "$key must be a whole number, not '$value'"
        }
        if {$value < 1} {
            error "$key must be at least 1, not $value"
        }
        if {$value > $max_size} {
            error "$key must be at most $max_size, not $value"
        }
        dict set plan $key [expr {int($value)}]
    }

    # Test columns
    set columns [dict get $plan columns]
    set tests {}
    foreach column [dict get $plan test_columns] {
        if {![string is integer -strict $column]} {
            error "test column '$column' is not a whole number"
        }
        if {$column < 0 || $column >= $columns} {
            error "test column $column is outside columns 0 to [expr {$columns - 1}]"
        }
        if {[expr {int($column)}] in $tests} {
            error "test column $column is listed twice"
        }
        lappend tests [expr {int($column)}]
    }
    if {[llength $tests] > 0} {
        error "test columns need the puf_skew leaf, which is not drawn yet"
    }
    dict set plan test_columns $tests

    # Edge loads, a length in um on each side and in the bottom row
    set loads [dict get $plan edge_loads]
    if {[catch {dict size $loads}]} {
        error "edge_loads must be a list of sides and lengths"
    }
    foreach side [dict keys $loads] {
        if {$side ni $sides} {
            error "edge_loads name an unknown side '$side'"
        }
    }
    set grid_nm [expr {round([dict get $::kp::rules grid] * 1000)}]
    foreach side $sides {
        if {![dict exists $loads $side]} {
            error "edge_loads lack the side '$side'"
        }
        set length [dict get $loads $side]
        if {![string is double -strict $length] || $length < 0} {
            error "edge load '$length' on the $side is not a length"
        }
        set nm [expr {round($length * 1000.0)}]
        if {abs($length * 1000.0 - $nm) > 1e-6 || $nm % $grid_nm != 0} {
            error "edge load $length on the $side is off the [dict get $::kp::rules grid] um grid"
        }
        dict set loads $side [format %.3f [expr {$nm / 1000.0}]]
    }
    # The last column's Q is the outer node only when that column is mirrored.
    if {$columns % 2 && [dict get $loads right] > 0} {
        error "an edge load on the right needs an even column count, so that the last column is mirrored"
    }
    dict set plan edge_loads $loads

    # Leaves
    set leaves [dict get $plan leaves]
    if {[catch {dict size $leaves}]} {
        error "leaves must be a list of roles and cells"
    }
    foreach role [dict keys $leaves] {
        if {$role ni $roles} {
            error "leaves name an unknown role '$role'"
        }
    }
    foreach role $roles {
        if {![dict exists $leaves $role]} {
            error "leaves lack the role '$role'"
        }
        set leaf [dict get $leaves $role]
        if {![dict exists $library $leaf] || [dict get $library $leaf] ne $role} {
            error "unknown leaf '$leaf' for the role '$role'"
        }
    }
    return $plan
}

# Outline of a drawn leaf, {x1 y1 x2 y2} in um
proc kp::leaf_outline {leaf} {
    variable outlines
    if {![dict exists $outlines $leaf]} {
        error "leaf $leaf has not been drawn"
    }
    return [dict get $outlines $leaf]
}

proc kp::leaf_size {leaf} {
    lassign [leaf_outline $leaf] x1 y1 x2 y2
    list [expr {$x2 - $x1}] [expr {$y2 - $y1}]
}

# Whole number of pitches in a length, or an error
proc kp::pitches {length pitch what} {
    set count [expr {round($length / $pitch)}]
    if {$count < 1 || abs($count * $pitch - $length) > 1e-6} {
        error [format "%s: %.3f um is not a whole number of %.3f um pitches" $what $length $pitch]
    }
    return $count
}

# Work out every placement of a plan, leaves drawn
# Returns a dict: width height placements {{leaf name x y orient} ...}
proc kp::floorplan {plan} {
    set leaves [dict get $plan leaves]
    set rows [dict get $plan rows]
    set columns [dict get $plan columns]
    foreach role {bit row column tap corner edge_h edge_v} {
        set $role [dict get $leaves $role]
    }
    lassign [leaf_size $bit] pitch row_pitch
    lassign [leaf_size $row] driver_width driver_height
    lassign [leaf_size $column] column_width strip_height
    lassign [leaf_size $tap] tap_width tap_height
    lassign [leaf_size $corner] ring ring_height
    lassign [leaf_size $edge_h] edge_h_length edge_h_thickness
    lassign [leaf_size $edge_v] edge_v_thickness edge_v_length

    # Pitches that must agree
    foreach {value reference what} [list \
        $driver_height $row_pitch "row driver height" \
        $tap_height $row_pitch "tap height" \
        $column_width $pitch "column cell width" \
        $ring_height $ring "ring corner height" \
        $edge_h_thickness $ring "horizontal ring segment thickness" \
        $edge_v_thickness $ring "vertical ring segment thickness"] {
        if {abs($value - $reference) > 1e-6} {
            error [format "%s %.3f um differs from %.3f um" $what $value $reference]
        }
    }
    set tiers [pitches $strip_height $row_pitch "column cell height"]
    set fillers [pitches $driver_width $tap_width "row driver width"]
    if {$fillers > 2} {
        error [format "row driver width %.3f um takes more than two filler taps" $driver_width]
    }

    set inner_width [expr {2 * $tap_width + $driver_width + $columns * $pitch}]
    set inner_height [expr {$strip_height + $rows * $row_pitch}]
    set across [pitches $inner_width $edge_h_length "inner width"]
    set up [pitches $inner_height $edge_v_length "inner height"]

    set placements {}
    set x0 $ring
    set y0 $ring
    set array_x [expr {$x0 + $tap_width + $driver_width}]
    set right_x [expr {$array_x + $columns * $pitch}]

    # Column cell strip, its end taps and the taps under the row drivers
    for {set tier 0} {$tier < $tiers} {incr tier} {
        set y [expr {$y0 + $tier * $row_pitch}]
        lappend placements [list $tap tap_strip_${tier}_left $x0 $y N]
        # The tap's VDD rail stops short of its outer side, so the first filler
        # turns its inner side to the end tap and the last to the column cells.
        for {set k 0} {$k < $fillers} {incr k} {
            set orient [expr {$k == 0 && $fillers > 1 ? "FX" : "N"}]
            lappend placements [list $tap tap_strip_${tier}_fill$k \
                [expr {$x0 + ($k + 1) * $tap_width}] $y $orient]
        }
        lappend placements [list $tap tap_strip_${tier}_right $right_x $y FX]
    }
    for {set c 0} {$c < $columns} {incr c} {
        set orient [expr {$c % 2 ? "FX" : "N"}]
        lappend placements [list $column column_$c [expr {$array_x + $c * $pitch}] $y0 $orient]
    }

    # Rows of bit cells with their driver and end taps
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$y0 + $strip_height + $r * $row_pitch}]
        lappend placements [list $tap tap_${r}_left $x0 $y N]
        lappend placements [list $row driver_$r [expr {$x0 + $tap_width}] $y N]
        for {set c 0} {$c < $columns} {incr c} {
            set orient [expr {$c % 2 ? "FX" : "N"}]
            lappend placements [list $bit bit_${r}_$c [expr {$array_x + $c * $pitch}] $y $orient]
        }
        lappend placements [list $tap tap_${r}_right $right_x $y FX]
    }

    # Guard ring
    set top [expr {$y0 + $inner_height}]
    set right [expr {$x0 + $inner_width}]
    lappend placements [list $corner ring_corner_ll 0 0 N]
    lappend placements [list $corner ring_corner_lr $right 0 FX]
    lappend placements [list $corner ring_corner_ul 0 $top FY]
    lappend placements [list $corner ring_corner_ur $right $top FXY]
    for {set i 0} {$i < $across} {incr i} {
        set x [expr {$x0 + $i * $edge_h_length}]
        lappend placements [list $edge_h ring_bottom_$i $x 0 N]
        lappend placements [list $edge_h ring_top_$i $x $top FY]
    }
    for {set j 0} {$j < $up} {incr j} {
        set y [expr {$y0 + $j * $edge_v_length}]
        lappend placements [list $edge_v ring_left_$j 0 $y N]
        lappend placements [list $edge_v ring_right_$j $right $y FX]
    }

    dict create width [expr {$right + $ring}] height [expr {$top + $ring}] placements $placements
}

# Metal2 of the loads of one bit cell, a list of {x1 y1 x2 y2} in um in its frame
# The QB strap is widened towards BLB, by an edge load over a run from its lower
# end and by the bottom row's narrower load over a run from its upper end. A run
# shorter than M2.a would make a step narrower than M2.a.
proc kp::load_rects {edge bottom} {
    namespace upvar ::kp::pair node_x node_x contact_y contact_y
    namespace upvar ::kp::bitcell access_y access_y bitline bitline
    namespace upvar ::kp::tiler load_width load_width bottom_width bottom_width
    set half_via [expr {[rule V1.cut] / 2.0}]
    set low [expr {$access_y - $half_via - [rule M2.c1]}]
    set high [expr {$contact_y + $half_via + [rule M2.c1]}]
    foreach width [list $load_width $bottom_width] {
        if {$node_x + $half_via + $width > [lindex $bitline 0] - [rule M2.b] + 1e-6} {
            error [format "edge load width %.3f um leaves less than M2.b to BLB" $width]
        }
    }
    foreach length [list $edge $bottom] {
        if {$length > 0 && $length < [rule M2.a] - 1e-6} {
            error [format "edge load %.3f um is shorter than M2.a (%.3f um)" $length [rule M2.a]]
        }
    }
    if {$edge + $bottom > $high - $low + 1e-6} {
        error [format "edge loads of %.3f and %.3f um are longer than the QB strap (%.3f um)" \
            $edge $bottom [expr {$high - $low}]]
    }
    set rects {}
    if {$edge > 0} {
        lappend rects [list [expr {$node_x - $half_via}] $low [expr {$node_x + $half_via + $load_width}] \
            [expr {$low + $edge}]]
    }
    # Join the runs where the gap between them would be a notch under M2.b
    if {$bottom > 0} {
        set start [expr {$high - $bottom}]
        if {$edge > 0 && $start - ($low + $edge) < [rule M2.b] - 1e-6} {
            set start [expr {$low + $edge}]
        }
        lappend rects [list [expr {$node_x - $half_via}] $start \
            [expr {$node_x + $half_via + $bottom_width}] $high]
    }
    lmap rect $rects { lmap value $rect { format %.3f $value } }
}

# Draw the shapes-only cell of the loads of one bit cell, with the bit cell's outline
proc kp::draw_edge_load {cell edge bottom bit} {
    begin $cell
    foreach rect [load_rects $edge $bottom] {
        rect m2 {*}$rect
    }
    outline {*}[leaf_outline $bit]
}

# Edge and bottom load lengths of one bit cell of a plan
proc kp::cell_loads {plan row column} {
    set columns [dict get $plan columns]
    set edge 0
    if {$column == 0} {
        set edge [dict get $plan edge_loads left]
    } elseif {$column == $columns - 1} {
        set edge [dict get $plan edge_loads right]
    }
    set bottom 0
    if {$row == 0} {
        set bottom [dict get $plan edge_loads bottom]
    }
    list $edge $bottom
}

# Shape of a leaf on a layer that holds a point, {l b r t} in um
proc kp::shape_at {cell layer x y} {
    set xn [expr {round($x * 1000)}]
    set yn [expr {round($y * 1000)}]
    foreach shape [flat_shapes $cell] {
        lassign $shape shape_layer l b r t
        if {$shape_layer eq $layer && $l <= $xn && $xn <= $r && $b <= $yn && $yn <= $t} {
            return [lmap v [list $l $b $r $t] { expr {$v / 1000.0} }]
        }
    }
    error "cell $cell has no $layer shape under its pin at $x $y"
}

# Label a pin of a placed leaf in the top cell
# The label sits on a copy of the leaf's own shape, because a label of the
# top cell attaches only to paint of the top cell.
proc kp::label_pin {placement pin label is_port} {
    variable pins
    set leaf [lindex $placement 0]
    set found ""
    foreach entry [dict get $pins $leaf] {
        if {[lindex $entry 0] eq $pin} {
            set found $entry
            break
        }
    }
    if {$found eq ""} {
        error "leaf $leaf has no pin $pin"
    }
    lassign $found name layer px py
    lassign [shape_at $leaf $layer $px $py] l b r t
    lassign [map_point $placement $l $b] xa ya
    lassign [map_point $placement $r $t] xb yb
    rect $layer [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]
    lassign [map_point $placement $px $py] x y
    set x [format %.3f $x]
    set y [format %.3f $y]
    box values ${x}um ${y}um ${x}um ${y}um
    label $label c $layer
    if {$is_port} {
        port make
    }
}

# Draw a block from its plan and return the tiler's record
proc kp::tile {plan} {
    set plan [check_plan $plan]
    set name [dict get $plan name]
    set leaves [dict get $plan leaves]
    set plan_layout [floorplan $plan]
    set rows [dict get $plan rows]
    set columns [dict get $plan columns]

    # Edge load cells, one for each pair of lengths in use
    set bit [dict get $leaves bit]
    set load_cells [dict create]
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            lassign [cell_loads $plan $r $c] edge bottom
            if {$edge == 0 && $bottom == 0} continue
            set load_cell [format %s_%d_%d $::kp::record::load_cell [expr {round($edge * 1000)}] \
                [expr {round($bottom * 1000)}]]
            if {$load_cell ni [dict values $load_cells]} {
                draw_edge_load $load_cell $edge $bottom $bit
            }
            dict set load_cells $r,$c $load_cell
        }
    }

    begin $name
    set placed [dict create]
    set ring_cells [list [dict get $leaves corner] [dict get $leaves edge_h] [dict get $leaves edge_v]]
    set segments 0
    set loads 0
    foreach placement [dict get $plan_layout placements] {
        lassign $placement leaf instance x y orient
        place_at $leaf $instance $x $y $orient
        dict set placed $instance [lindex [dict get $::kp::instances $name] end]
        if {$leaf in $ring_cells} {
            incr segments
        }

        # An edge load lies over its bit cell, placed the same way
        if {[regexp {^bit_(\d+)_(\d+)$} $instance -> r c] && [dict exists $load_cells $r,$c]} {
            place_at [dict get $load_cells $r,$c] load_${r}_$c $x $y $orient
            incr loads
        }
    }

    # Pins of the pin table
    for {set r 0} {$r < $rows} {incr r} {
        label_pin [dict get $placed driver_$r] SEL "SEL\[$r\]" 1
    }
    for {set c 0} {$c < $columns} {incr c} {
        set column [dict get $placed column_$c]
        label_pin $column D "D\[$c\]" 1
        label_pin $column BL "BL\[$c\]" 1
        label_pin $column BLB "BLB\[$c\]" 1
    }
    foreach pin {RST PRE_N WE} {
        label_pin [dict get $placed column_0] $pin $pin 1
    }
    label_pin [dict get $placed tap_0_left] VDD VDD 1
    label_pin [dict get $placed tap_0_left] VSS VSS 1

    # Storage node labels
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set bit [dict get $placed bit_${r}_$c]
            label_pin $bit Q q_${r}_$c 0
            label_pin $bit QB qb_${r}_$c 0
        }
    }
    outline 0 0 [format %.3f [dict get $plan_layout width]] [format %.3f [dict get $plan_layout height]]

    dict create kind block pairs [count_pairs $name] ring_segments $segments \
        pair_cell $::kp::record::pair_cell ring_cells $ring_cells \
        edge_loads $loads load_cells [lsort -unique [dict values $load_cells]] \
        width [format %.3f [dict get $plan_layout width]] \
        height [format %.3f [dict get $plan_layout height]]
}

# Ports of a leaf, in order, from the .subckt line of its schematic
proc kp::subckt_ports {path cell} {
    if {![file readable $path]} {
        error "schematic $path cannot be read"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> found ports] && $found eq $cell} {
            return [regexp -all -inline {\S+} $ports]
        }
    }
    error "schematic $path has no subcircuit $cell"
}

# Write the block's SPICE netlist from its plan
proc kp::write_netlist {plan schematic_dir path} {
    set plan [check_plan $plan]
    set name [dict get $plan name]
    set rows [dict get $plan rows]
    set columns [dict get $plan columns]
    set leaves [dict get $plan leaves]
    set bit [dict get $leaves bit]
    set row [dict get $leaves row]
    set column [dict get $leaves column]

    set ports RST
    for {set r 0} {$r < $rows} {incr r} { lappend ports "SEL\[$r\]" }
    lappend ports PRE_N WE
    foreach bus {D BL BLB} {
        for {set c 0} {$c < $columns} {incr c} { lappend ports "$bus\[$c\]" }
    }
    lappend ports VDD VSS

    set lines {}
    lappend lines "* $name written by layout/tiler.tcl from its plan, do not edit"
    lappend lines ""
    lappend lines ".subckt $name [join $ports]"

    lappend lines "* row drivers"
    for {set r 0} {$r < $rows} {incr r} {
        set nets [dict create SEL "SEL\[$r\]" WL wl_$r VDD VDD VSS VSS]
        lappend lines [instance_line xdriver_$r $row $nets $schematic_dir]
    }
    lappend lines "* column cells"
    for {set c 0} {$c < $columns} {incr c} {
        set nets [dict create BL "BL\[$c\]" BLB "BLB\[$c\]" R r_$c PRE_N PRE_N WE WE \
            D "D\[$c\]" RST RST VDD VDD VSS VSS]
        lappend lines [instance_line xcolumn_$c $column $nets $schematic_dir]
    }
    lappend lines "* bit cells"
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set nets [dict create Q q_${r}_$c QB qb_${r}_$c R r_$c WL wl_$r \
                BL "BL\[$c\]" BLB "BLB\[$c\]" VDD VDD VSS VSS]
            lappend lines [instance_line xbit_${r}_$c $bit $nets $schematic_dir]
        }
    }
    lappend lines ".ends $name"

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# One instance line, its nets in the order of the leaf's ports
proc kp::instance_line {instance leaf nets schematic_dir} {
    set line [list $instance]
    foreach port [subckt_ports [file join $schematic_dir $leaf.spice] $leaf] {
        if {![dict exists $nets $port]} {
            error "leaf $leaf has a port $port that the tiler does not connect"
        }
        lappend line [dict get $nets $port]
    }
    lappend line $leaf
    return [join $line]
}
