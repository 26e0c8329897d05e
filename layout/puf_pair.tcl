# puf_pair leaf

# Pair geometry in um, right half; the left half is its mirror image.
# x: source contact on the axis, gate, storage contact, dummy, end contact.
namespace eval kp::pair {
    variable gate      {0.19 0.32}
    variable node_x    0.51
    variable dummy     {0.70 0.83}
    variable end_x     1.02
    variable diff_x    1.17
    variable tap       {0.00 0.30}
    variable head_y    0.52
    variable diff      {0.74 1.24}
    variable contact_y 0.99
    # Cross-coupling heads: Q lands on the right gate at the lower level,
    # QB on the left gate at the upper level
    variable low_y     1.46
    variable high_y    1.94
    variable head_x    0.17
    variable rail      {0.565 0.725}
    variable top       2.09
}

proc kp::draw_puf_pair {} {
    namespace upvar ::kp::pair gate gate node_x node_x dummy dummy end_x end_x \
        diff_x diff_x tap tap head_y head_y diff diff contact_y contact_y \
        low_y low_y high_y high_y head_x head_x rail rail top top
    lassign $gate g1 g2
    lassign $dummy d1 d2
    lassign $diff y1 y2
    lassign $rail r1 r2
    set dc [expr {($d1 + $d2) / 2.0}]
    set half_cut [expr {[kp::rule Cnt.a] / 2.0}]
    set m1_over [kp::rule M1.c1]
    kp::begin puf_pair

    # substrate tie under the VSS bar
    kp::rect psd -$diff_x [lindex $tap 0] $diff_x [lindex $tap 1]
    set tap_y [expr {([lindex $tap 0] + [lindex $tap 1]) / 2.0}]
    foreach x [list 0 $node_x $end_x] {
        kp::cut psc $x $tap_y
        if {$x != 0} { kp::cut psc -$x $tap_y }
    }

    # diffusion with active gates and end dummies
    kp::rect ndiff -$diff_x $y1 $diff_x $y2
    set cap_low [expr {$y1 - [kp::rule Gat.c]}]
    set cap_high [expr {$y2 + [kp::rule Gat.c]}]
    kp::sym poly $g1 $cap_low $g2 $top
    kp::sym poly $d1 [expr {$head_y - 0.15}] $d2 $cap_high

    # diffusion contacts
    foreach x [list 0 $node_x $end_x] {
        kp::cut ndc $x $contact_y
        if {$x != 0} { kp::cut ndc -$x $contact_y }
    }

    # dummy gate heads on VSS
    kp::sym poly [expr {$dc - 0.15}] [expr {$head_y - 0.15}] [expr {$dc + 0.15}] [expr {$head_y + 0.15}]
    kp::cut pc $dc $head_y
    kp::cut pc -$dc $head_y

    # VSS bar, dummy heads and source straps
    set bar_top [lindex $tap 1]
    kp::rect m1 -$diff_x [lindex $tap 0] $diff_x $bar_top
    set strap_top [expr {$contact_y + $half_cut}]
    kp::rect m1 [expr {-$half_cut - $m1_over}] $bar_top [expr {$half_cut + $m1_over}] $strap_top
    kp::sym m1 [expr {$dc - $half_cut}] $bar_top [expr {$end_x + $half_cut}] [expr {$head_y + $half_cut + $m1_over}]
    kp::sym m1 [expr {$end_x - $half_cut}] $bar_top [expr {$end_x + $half_cut}] [expr {$contact_y + $half_cut + $m1_over}]

    # storage contacts and rails
    set pad_low [expr {$contact_y - 0.145}]
    set pad_high [expr {$contact_y + 0.145}]
    kp::sym m1 [expr {$node_x - 0.105}] $pad_low $r2 $pad_high
    kp::sym m1 $r1 $pad_low $r2 [expr {$high_y + $half_cut}]

    # cross-coupling heads, C2-symmetric about the axis
    # Heads sit inside their gates so that the PMOS reset gates above clear them.
    set head_l [expr {$head_x - $half_cut - [kp::rule Cnt.d]}]
    set head_r [expr {$head_x + $half_cut + [kp::rule Cnt.d]}]
    kp::crossover {
        kp::rect poly $head_l [expr {$low_y - 0.15}] $head_r [expr {$low_y + 0.15}]
        kp::cut pc $head_x $low_y
        kp::rect poly -$head_r [expr {$high_y - 0.15}] -$head_l [expr {$high_y + 0.15}]
        kp::cut pc -$head_x $high_y
        kp::rect m1 -$r2 [expr {$low_y - $half_cut}] [expr {$head_x + $half_cut + $m1_over}] [expr {$low_y + $half_cut}]
        kp::rect m1 [expr {-$head_x - $half_cut - $m1_over}] [expr {$high_y - $half_cut}] $r2 [expr {$high_y + $half_cut}]
    }

    # ports
    set rail_x [expr {($r1 + $r2) / 2.0}]
    kp::pin Q m1 -$rail_x [expr {$contact_y + 0.2}]
    kp::pin QB m1 $rail_x [expr {$contact_y + 0.2}]
    kp::pin VSS m1 0.25 $tap_y
    kp::outline -$diff_x [lindex $tap 0] $diff_x $top
}
