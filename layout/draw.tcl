# Drawing procedures

namespace eval kp {
    variable here [file dirname [file normalize [info script]]]
    # shapes of each drawn cell: {layer l b r t tag}, in nm
    variable shapes [dict create]
    variable placements [dict create]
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
    variable cell $name
    dict set shapes $name {}
    dict set placements $name {}
    load $name -silent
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

# Set the abutment outline of the cell, in um
proc kp::outline {x1 y1 x2 y2} {
    foreach value [list $x1 $y1 $x2 $y2] { nm $value }
    property FIXED_BBOX [format "%.3fum %.3fum %.3fum %.3fum" $x1 $y1 $x2 $y2]
}
