# Mirror symmetry of drawn cells

# Area covered by a list of rectangles {l b r t}, in nm2
proc kp::union_area {rects} {
    set xs {}
    foreach rect $rects {
        lassign $rect l b r t
        lappend xs $l $r
    }
    set xs [lsort -integer -unique $xs]
    set area 0
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set x1 [lindex $xs $i]
        set x2 [lindex $xs [expr {$i + 1}]]
        set spans {}
        foreach rect $rects {
            lassign $rect l b r t
            if {$l <= $x1 && $r >= $x2} { lappend spans [list $b $t] }
        }
        set covered 0
        set reach ""
        foreach span [lsort -integer -index 0 $spans] {
            lassign $span b t
            if {$reach eq "" || $b > $reach} {
                incr covered [expr {$t - $b}]
                set reach $t
            } elseif {$t > $reach} {
                incr covered [expr {$t - $reach}]
                set reach $t
            }
        }
        incr area [expr {$covered * ($x2 - $x1)}]
    }
    return $area
}

# Every shape of a cell and of the cells placed in it
proc kp::flat_shapes {cell} {
    variable shapes
    variable placements
    if {![dict exists $shapes $cell]} {
        error "cell $cell has not been drawn"
    }
    set flat [dict get $shapes $cell]
    foreach child [dict get $placements $cell] {
        lappend flat {*}[flat_shapes $child]
    }
    if {[llength $flat] == 0} {
        error "cell $cell has no shapes"
    }
    return $flat
}

# Test that rectangles equal their image, given as a transform command
proc kp::same_as_image {rects transform} {
    set image {}
    foreach rect $rects { lappend image [{*}$transform $rect] }
    set own [union_area $rects]
    return [expr {$own == [union_area $image] && $own == [union_area [concat $rects $image]]}]
}

proc kp::mirror_x {rect} {
    lassign $rect l b r t
    list [expr {-$r}] $b [expr {-$l}] $t
}

proc kp::rotate_about {yc rect} {
    lassign $rect l b r t
    list [expr {-$r}] [expr {2 * $yc - $t}] [expr {-$l}] [expr {2 * $yc - $b}]
}

# Layers of a cell that break the symmetry, empty when it holds.
# Plain shapes must be mirror images about x = 0. Crossover shapes
# must map onto themselves by a half turn about their own centre.
proc kp::asymmetric_layers {cell} {
    set groups [dict create]
    set low ""
    set high ""
    foreach shape [flat_shapes $cell] {
        lassign $shape layer l b r t tag
        dict lappend groups [list $layer $tag] [list $l $b $r $t]
        if {$tag eq "crossover"} {
            if {$low eq "" || $b < $low} { set low $b }
            if {$high eq "" || $t > $high} { set high $t }
        }
    }
    set failing {}
    foreach key [lsort [dict keys $groups]] {
        lassign $key layer tag
        set rects [dict get $groups $key]
        if {$tag eq "crossover"} {
            # half-turn centre in nm, kept integral by doubling
            set ok [same_as_image [lmap rect $rects { lmap v $rect { expr {2 * $v} } }] \
                [list kp::rotate_about [expr {$low + $high}]]]
        } else {
            set ok [same_as_image $rects kp::mirror_x]
        }
        if {!$ok} { lappend failing "$layer ($tag)" }
    }
    return $failing
}
