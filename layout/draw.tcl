# Drawing procedures

namespace eval kp {
    variable here [file dirname [file normalize [info script]]]
    # shapes of each drawn cell: {layer l b r t tag}, in nm
    variable shapes [dict create]
    variable placements [dict create]
    # ports of each drawn cell: {name layer x y}, in um
    variable pins [dict create]
    # abutment outline of each drawn cell: {x1 y1 x2 y2}, in um
    variable outlines [dict create]
    # subcells placed by kp::place_at: {child name x y orientation}, in um
    variable instances [dict create]
    variable cell ""
    variable tag plain
}
source [file join $kp::here rules.tcl]
source [file join $kp::here symmetry.tcl]

# Look up one rule
proc kp::rule {name} {
    variable rules
    if {![dict exists $rules $name]} {
        error "rule $name is not in the rules file"
    }
    return [dict get $rules $name]
}

# Check one coordinate and return it in nm
proc kp::nm {value} {
    if {![string is double -strict $value]} {
        error "coordinate '$value' is not a number"
    }
    set grid_nm [expr {round([rule grid] * 1000)}]
    set nm [expr {round($value * 1000.0)}]
    if {abs($value * 1000.0 - $nm) > 1e-6 || $nm % $grid_nm != 0} {
        error "coordinate $value is off the [rule grid] um grid"
    }
    return $nm
}

# Check a rectangle and return it in nm
proc kp::checked {layer x1 y1 x2 y2} {
    variable width_rule
    if {![dict exists $width_rule $layer]} {
        error "layer '$layer' is not a drawing layer of the library"
    }
    set box [list [nm $x1] [nm $y1] [nm $x2] [nm $y2]]
    lassign $box l b r t
    if {$r <= $l || $t <= $b} {
        error "rectangle $x1 $y1 $x2 $y2 on $layer is empty or reversed"
    }
    set name [dict get $width_rule $layer]
    set min_nm [expr {round([rule $name] * 1000)}]
    set width [expr {min($r - $l, $t - $b)}]
    if {$width < $min_nm} {
        error [format "%s width %.3f um is below %s (%.3f um)" \
            $layer [expr {$width / 1000.0}] $name [rule $name]]
    }
    return $box
}

# Paint one rectangle, corners in um
proc kp::rect {layer x1 y1 x2 y2} {
    variable shapes
    variable cell
    variable tag
    lassign [checked $layer $x1 $y1 $x2 $y2] l b r t
    dict lappend shapes $cell [list $layer $l $b $r $t $tag]
    box values [format %.3fum [expr {$l / 1000.0}]] [format %.3fum [expr {$b / 1000.0}]] \
        [format %.3fum [expr {$r / 1000.0}]] [format %.3fum [expr {$t / 1000.0}]]
    paint $layer
}

# Paint a rectangle and its mirror image about x = 0
proc kp::sym {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

# Paint a square cut of its minimum size centred on (x, y)
proc kp::cut {layer x y} {
    variable width_rule
    if {![dict exists $width_rule $layer]} {
        error "layer '$layer' is not a drawing layer of the library"
    }
    set half [expr {[rule [dict get $width_rule $layer]] / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Label a port on the given layer at a point
proc kp::pin {name layer x y} {
    variable pins
    variable cell
    nm $x
    nm $y
    dict lappend pins $cell [list $name $layer $x $y]
    set px [format %.3fum $x]
    set py [format %.3fum $y]
    box values $px $py $px $py
    label $name c $layer
    port make
}

# Start a new cell with nothing in it
proc kp::begin {name} {
    variable shapes
    variable placements
    variable pins
    variable outlines
    variable instances
    variable cell $name
    dict set shapes $name {}
    dict set placements $name {}
    dict set pins $name {}
    dict set instances $name {}
    dict unset outlines $name
    load $name -silent

    # Clear subcells too, because a cell read back from disk keeps them
    box values -10000um -10000um 10000um 10000um
    select area
    delete
    select clear
    select top cell
    erase *
    property FIXED_BBOX {}
}

# Draw the shapes of a script as part of the Q and QB crossover
proc kp::crossover {script} {
    variable tag crossover
    set code [catch {uplevel 1 $script} result options]
    set tag plain
    return -options $options $result
}

# Place a drawn subcell with its origin at the parent's origin
proc kp::place {child} {
    variable placements
    variable cell
    if {![dict exists $placements $child]} {
        error "cell $child has not been drawn"
    }
    dict lappend placements $cell $child
    box values 0 0 0 0
    getcell $child child 0 0 parent 0 0
}

# Place a drawn subcell so that its outline's lower-left corner lands on (x, y)
# Orientations: N, FX (mirrored in x), FY (mirrored in y), FXY (both).
proc kp::place_at {child name x y orient} {
    variable outlines
    variable instances
    variable cell
    if {![dict exists $outlines $child]} {
        error "cell $child has not been drawn"
    }
    lassign [dict get $outlines $child] x1 y1 x2 y2
    switch -- $orient {
        N   {set ox [expr {$x - $x1}]; set oy [expr {$y - $y1}]; set magic_orient 0}
        FX  {set ox [expr {$x + $x2}]; set oy [expr {$y - $y1}]; set magic_orient h}
        FY  {set ox [expr {$x - $x1}]; set oy [expr {$y + $y2}]; set magic_orient v}
        FXY {set ox [expr {$x + $x2}]; set oy [expr {$y + $y2}]; set magic_orient 180}
        default {error "orientation '$orient' is not one of N FX FY FXY"}
    }
    set ox [format %.3f $ox]
    set oy [format %.3f $oy]
    nm $ox
    nm $oy
    dict lappend instances $cell [list $child $name $ox $oy $orient]
    select clear
    box values ${ox}um ${oy}um ${ox}um ${oy}um
    getcell $child $magic_orient child 0 0 parent ${ox}um ${oy}um
    identify $name
    select clear
}

# Map a point of a placed child into its parent, in um
proc kp::map_point {placement px py} {
    lassign $placement child name ox oy orient
    switch -- $orient {
        N   {list [expr {$ox + $px}] [expr {$oy + $py}]}
        FX  {list [expr {$ox - $px}] [expr {$oy + $py}]}
        FY  {list [expr {$ox + $px}] [expr {$oy - $py}]}
        FXY {list [expr {$ox - $px}] [expr {$oy - $py}]}
    }
}

# Set the abutment outline of the cell, in um
proc kp::outline {x1 y1 x2 y2} {
    variable outlines
    variable cell
    foreach value [list $x1 $y1 $x2 $y2] { nm $value }
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "outline $x1 $y1 $x2 $y2 of $cell is empty or reversed"
    }
    dict set outlines $cell [list $x1 $y1 $x2 $y2]
    property FIXED_BBOX [format "%.3fum %.3fum %.3fum %.3fum" $x1 $y1 $x2 $y2]
}
