# puf_guard ring and pieces

# Ring geometry in um, measured from the outer edge of a piece. Every piece
# is drawn for the bottom or left side with its inner edge at the thickness.
namespace eval kp::guard {
    variable thickness  0.80
    variable h_length   1.30
    variable v_length   2.74
    # The tie strip keeps 0.24 from the inner edge, which the block's NWell may touch.
    variable strip      {0.16 0.56}
    variable rail_start 0.11
    # Cuts sit 0.17 from each end, so those of abutting pieces are 0.18 apart.
    variable cut_end    0.17
    variable cut_pitch  0.48
    # inner area of puf_guard
    variable inner      {2.60 5.48}
}

# List the contact centres along a segment
proc kp::guard_cuts {length} {
    namespace upvar ::kp::guard cut_end cut_end cut_pitch cut_pitch
    set span [expr {$length - 2 * $cut_end}]
    set count [expr {round($span / $cut_pitch)}]
    if {abs($count * $cut_pitch - $span) > 1e-6} {
        error "segment length $length is not a whole number of contact pitches"
    }
    set centres {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend centres [expr {round(($cut_end + $i * $cut_pitch) * 1000) / 1000.0}]
    }
    return $centres
}

# Count the segments along one side of an inner area
proc kp::guard_count {side length} {
    set count [expr {round($side / $length)}]
    if {$count < 1 || abs($count * $length - $side) > 1e-6} {
        error "side $side is not a whole number of $length segments"
    }
    return $count
}

proc kp::draw_puf_guard_h {} {
    namespace upvar ::kp::guard thickness thickness h_length length strip strip \
        rail_start rail_start
    lassign $strip s1 s2
    set strip_y [expr {($s1 + $s2) / 2.0}]
    set label_y [expr {($s2 + $thickness) / 2.0}]
    kp::begin puf_guard_h

    # Tie substrate along full length
    kp::rect psd 0 $s1 $length $s2
    foreach x [kp::guard_cuts $length] { kp::cut psc $x $strip_y }

    # Cover tie up to inner edge
    kp::rect m1 0 $rail_start $length $thickness
    kp::pin VSS m1 [expr {$length / 2.0}] $label_y
    kp::outline 0 0 $length $thickness
}

proc kp::draw_puf_guard_v {} {
    namespace upvar ::kp::guard thickness thickness v_length length strip strip \
        rail_start rail_start
    lassign $strip s1 s2
    set strip_x [expr {($s1 + $s2) / 2.0}]
    set label_x [expr {($s2 + $thickness) / 2.0}]
    kp::begin puf_guard_v

    # Tie substrate along full length
    kp::rect psd $s1 0 $s2 $length
    foreach y [kp::guard_cuts $length] { kp::cut psc $strip_x $y }

    # Cover tie up to inner edge
    kp::rect m1 $rail_start 0 $thickness $length
    kp::pin VSS m1 $label_x [expr {$length / 2.0}]
    kp::outline 0 0 $thickness $length
}

proc kp::draw_puf_guard_corner {} {
    namespace upvar ::kp::guard thickness thickness strip strip rail_start rail_start
    lassign $strip s1 s2
    set centre [expr {($s1 + $s2) / 2.0}]
    set label_xy [expr {($s2 + $thickness) / 2.0}]
    kp::begin puf_guard_corner

    # Turn tie strip through corner
    kp::rect psd $s1 $s1 $thickness $s2
    kp::rect psd $s1 $s1 $s2 $thickness
    kp::cut psc $centre $centre

    # Fill corner metal to both inner edges
    kp::rect m1 $rail_start $rail_start $thickness $thickness
    kp::pin VSS m1 $label_xy $label_xy
    kp::outline 0 0 $thickness $thickness
}

proc kp::draw_puf_guard {} {
    namespace upvar ::kp::guard thickness thickness h_length h_length \
        v_length v_length inner inner strip strip rail_start rail_start
    lassign $inner width height
    set left [expr {-$thickness}]
    set right [expr {$width + $thickness}]
    set low [expr {-$thickness}]
    set high [expr {$height + $thickness}]

    # Draw and save pieces
    # The build saves only the listed cells, so the pieces are saved here for
    # puf_guard.mag to find them.
    foreach piece {puf_guard_h puf_guard_v puf_guard_corner} {
        kp::draw_$piece
        save $piece
    }

    kp::begin puf_guard

    # Place corners
    kp::place_at puf_guard_corner corner_ll $left $low N
    kp::place_at puf_guard_corner corner_lr $width $low FX
    kp::place_at puf_guard_corner corner_ul $left $height FY
    kp::place_at puf_guard_corner corner_ur $width $height FXY

    # Place bottom and top segments
    for {set i 0} {$i < [kp::guard_count $width $h_length]} {incr i} {
        set x [expr {$i * $h_length}]
        kp::place_at puf_guard_h bottom_$i $x $low N
        kp::place_at puf_guard_h top_$i $x $height FY
    }

    # Place left and right segments
    for {set i 0} {$i < [kp::guard_count $height $v_length]} {incr i} {
        set y [expr {$i * $v_length}]
        kp::place_at puf_guard_v left_$i $left $y N
        kp::place_at puf_guard_v right_$i $width $y FX
    }

    # Label ring metal
    # The label sits on a copy of the first bottom segment's metal1, because a
    # label of puf_guard attaches only to paint of puf_guard.
    set rail_low [expr {$low + $rail_start}]
    kp::rect m1 0 $rail_low $h_length 0
    kp::pin VSS m1 [expr {$h_length / 2.0}] [expr {$low + ([lindex $strip 1] + $thickness) / 2.0}]
    kp::outline $left $low $right $high
}
