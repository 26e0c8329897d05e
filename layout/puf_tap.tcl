# puf_tap leaf

# Tap geometry in um. x = 0 is the outer side that faces the guard ring.
namespace eval kp::tap {
    variable width      1.30
    variable bottom    -1.50
    variable top        3.98
    variable vss_rail   {0.00 0.30}
    variable vdd_rail   {3.44 3.74}
    # The VDD rail starts 0.25 in from the outer side to clear the ring's metal1.
    variable vdd_start  0.25
    variable well_low   1.70
    # The substrate tie keeps 0.13 from both sides, so its pSD stays 0.31 from the ring's.
    variable ptap_x     {0.13 1.17}
    variable ptap_cuts  {0.30 0.65 1.00}
    variable ntap_cuts  {0.40 0.90}
    variable strap      {0.50 0.80}
}

proc kp::draw_puf_tap {} {
    namespace upvar ::kp::tap width width bottom bottom top top vss_rail vss_rail \
        vdd_rail vdd_rail vdd_start vdd_start well_low well_low ptap_x ptap_x \
        ptap_cuts ptap_cuts ntap_cuts ntap_cuts strap strap
    lassign $vss_rail s1 s2
    lassign $vdd_rail d1 d2
    lassign $ptap_x p1 p2
    lassign $strap left right
    set vss_y [expr {($s1 + $s2) / 2.0}]
    set vdd_y [expr {($d1 + $d2) / 2.0}]
    set well_margin [kp::rule NW.e]
    kp::begin puf_tap

    # Tie substrate under VSS rail
    kp::rect psd $p1 $s1 $p2 $s2
    foreach x $ptap_cuts { kp::cut psc $x $vss_y }
    kp::rect m1 0 $s1 $width $s2

    # Tie well band under VDD rail
    kp::rect nwell 0 $well_low $width $top
    kp::rect nsd $well_margin $d1 [expr {$width - $well_margin}] $d2
    foreach x $ntap_cuts { kp::cut nsc $x $vdd_y }
    kp::rect m1 $vdd_start $d1 $width $d2

    # Run VDD strap through full height
    kp::rect m2 $left $bottom $right $top
    kp::cut via1 [expr {($left + $right) / 2.0}] $vdd_y

    # Label ports
    kp::pin VSS m1 [expr {$width - 0.1}] $vss_y
    kp::pin VDD m1 [expr {$width - 0.1}] $vdd_y
    kp::outline 0 $bottom $width $top
}
