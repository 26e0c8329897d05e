# puf_bitcell leaf

# Bit cell geometry in um, right half; the left half is its mirror image
# except for the cross-coupling inside puf_pair.
namespace eval kp::bitcell {
    variable edge       1.30
    variable bottom    -1.50
    # access and reset strip below the pair
    variable access     {-0.63 -0.33}
    variable access_y  -0.48
    variable bridge     {-1.02 -0.72}
    variable reset_y   -0.87
    variable word_y    -1.26
    variable bitline    {0.965 1.165}
    # PMOS strip above the pair, raised 0.45 um over its rule minimum,
    # which cancels the decision bias of the extracted cell
    variable pdiff      {2.61 2.91}
    variable pdiff_x    0.97
    variable pmos_y     2.76
    variable pgate      {0.50 0.63}
    variable pnode_x    0.82
    variable phead_x    0.65
    variable phead_y    3.15
    variable well_low   1.70
    variable ntap       {3.44 3.74}
    variable ntap_x     1.06
}

proc kp::draw_puf_bitcell {} {
    namespace upvar ::kp::bitcell edge edge bottom bottom access access \
        access_y access_y bridge bridge reset_y reset_y word_y word_y \
        bitline bitline pdiff pdiff pdiff_x pdiff_x pmos_y pmos_y pgate pgate \
        pnode_x pnode_x phead_x phead_x phead_y phead_y well_low well_low \
        ntap ntap ntap_x ntap_x
    namespace upvar ::kp::pair gate gate node_x node_x dummy dummy end_x end_x \
        diff_x diff_x tap tap contact_y contact_y low_y low_y high_y high_y \
        rail rail top top
    lassign $gate g1 g2
    lassign $dummy d1 d2
    lassign $rail r1 r2
    lassign $bitline b1 b2
    lassign $pgate p1 p2
    set half_cut [expr {[kp::rule Cnt.a] / 2.0}]
    set half_via [expr {[kp::rule V1.cut] / 2.0}]
    set m1_over [kp::rule M1.c1]
    set via_m1 [expr {[kp::rule V1.c1] + [kp::rule V1.c]}]
    set via_m2 [kp::rule M2.c1]
    set cell_top [expr {[lindex $ntap 1] + [kp::rule NW.e]}]
    set dc [expr {($d1 + $d2) / 2.0}]
    set bc [expr {($b1 + $b2) / 2.0}]

    kp::begin puf_bitcell
    kp::place puf_pair

    # VSS rail across the full width over the pair's substrate tie
    kp::rect m1 -$edge [lindex $tap 0] $edge [lindex $tap 1]

    # access and reset strip
    lassign $access a1 a2
    kp::rect ndiff -$diff_x $a1 $diff_x $a2
    set cap_high [expr {$a2 + [kp::rule Gat.c]}]
    kp::sym poly $g1 [lindex $bridge 0] $g2 $cap_high
    kp::rect poly -$g2 [lindex $bridge 0] $g2 [lindex $bridge 1]
    set word_low [expr {$word_y - 0.15}]
    kp::sym poly $d1 $word_low $d2 $cap_high
    foreach x [list 0 $node_x $end_x] {
        kp::cut ndc $x $access_y
        if {$x != 0} { kp::cut ndc -$x $access_y }
    }

    # access source to the VSS rail
    kp::rect m1 [expr {-$half_cut - $m1_over}] [expr {$access_y - $half_cut}] \
        [expr {$half_cut + $m1_over}] [expr {$access_y + $half_cut}]
    kp::rect m1 -$half_cut $access_y $half_cut [lindex $tap 0]

    # reset gate contact and R column line
    kp::rect poly -0.15 [expr {$reset_y - 0.15}] 0.15 [expr {$reset_y + 0.15}]
    kp::cut pc 0 $reset_y
    kp::rect m1 -0.23 [expr {$reset_y - 0.11}] 0.23 [expr {$reset_y + 0.11}]
    kp::cut via1 0 $reset_y
    kp::rect m2 -$half_via $bottom $half_via $cell_top

    # wordline heads and WL row line
    kp::sym poly [expr {$dc - 0.15}] $word_low [expr {$dc + 0.15}] [expr {$word_y + 0.15}]
    kp::cut pc $dc $word_y
    kp::cut pc -$dc $word_y
    kp::rect m1 -$edge [expr {$word_y - $half_cut}] $edge [expr {$word_y + $half_cut}]

    # storage nodes down to the access strip on metal2
    set pair_via_low [expr {$contact_y - $half_via - $via_m2}]
    set access_via_low [expr {$access_y - $half_via - $via_m2}]
    kp::sym m1 [expr {$node_x - 0.155}] [lindex $access 0] [expr {$node_x + 0.155}] [lindex $access 1]
    foreach x [list $node_x -$node_x] {
        kp::cut via1 $x $access_y
        kp::cut via1 $x $contact_y
    }
    kp::sym m2 [expr {$node_x - $half_via}] $access_via_low [expr {$node_x + $half_via}] \
        [expr {$contact_y + $half_via + $via_m2}]

    # bitline contacts and BL, BLB column lines
    kp::sym m1 [expr {$end_x - 0.16}] [expr {$access_y - $half_via - $m1_over}] \
        [expr {$b2 + [kp::rule V1.c]}] [expr {$access_y + $half_via + $m1_over}]
    kp::cut via1 $bc $access_y
    kp::cut via1 -$bc $access_y
    kp::sym m2 $b1 $bottom $b2 $cell_top

    # PMOS strip
    lassign $pdiff u1 u2
    kp::rect pdiff -$pdiff_x $u1 $pdiff_x $u2
    set pcap_high [expr {$u2 + [kp::rule Gat.c]}]
    set pcap_low [expr {$u1 - [kp::rule Gat.c]}]
    kp::sym poly $g1 [expr {$top - 0.3}] $g2 $pcap_high
    kp::sym poly $p1 $pcap_low $p2 [expr {$phead_y - 0.15}]
    foreach x [list 0 $pnode_x] {
        kp::cut pdc $x $pmos_y
        if {$x != 0} { kp::cut pdc -$x $pmos_y }
    }

    # storage rails up to the PMOS drains
    kp::sym m1 $r1 [expr {$pmos_y - $half_cut}] [expr {$pnode_x + $half_cut + $m1_over}] [expr {$pmos_y + $half_cut}]
    kp::rect m1 -$r2 $low_y -$r1 [expr {$pmos_y + $half_cut}]
    kp::rect m1 $r1 $high_y $r2 [expr {$pmos_y + $half_cut}]

    # PMOS reset gate heads and the R tee on metal2
    kp::sym poly [expr {$phead_x - 0.15}] [expr {$phead_y - 0.15}] [expr {$phead_x + 0.15}] [expr {$phead_y + 0.15}]
    kp::cut pc $phead_x $phead_y
    kp::cut pc -$phead_x $phead_y
    kp::sym m1 [expr {$phead_x - 0.25}] [expr {$phead_y - 0.11}] [expr {$phead_x + 0.18}] [expr {$phead_y + 0.11}]
    kp::cut via1 $phead_x $phead_y
    kp::cut via1 -$phead_x $phead_y
    set tee_x [expr {$phead_x + $half_via + [kp::rule V1.c]}]
    kp::rect m2 -$tee_x [expr {$phead_y - $half_via - $via_m2}] $tee_x [expr {$phead_y + $half_via + $via_m2}]

    # VDD source strap, rail and well tie
    kp::rect m1 [expr {-$half_cut - $m1_over}] [expr {$pmos_y - $half_cut}] \
        [expr {$half_cut + $m1_over}] [expr {$pmos_y + $half_cut}]
    kp::rect m1 -$half_cut $pmos_y $half_cut [lindex $ntap 0]
    kp::rect nsd -$ntap_x [lindex $ntap 0] $ntap_x [lindex $ntap 1]
    set ntap_y [expr {([lindex $ntap 0] + [lindex $ntap 1]) / 2.0}]
    foreach x {0 0.45 0.90} {
        kp::cut nsc $x $ntap_y
        if {$x != 0} { kp::cut nsc -$x $ntap_y }
    }
    kp::rect m1 -$edge [lindex $ntap 0] $edge [lindex $ntap 1]
    kp::rect nwell -$edge $well_low $edge $cell_top

    # ports
    set rail_x [expr {($r1 + $r2) / 2.0}]
    set rail_y [expr {($high_y + $pmos_y) / 2.0}]
    kp::pin Q m1 -$rail_x $rail_y
    kp::pin QB m1 $rail_x $rail_y
    kp::pin R m2 0 [expr {($reset_y + $access_y) / 2.0}]
    kp::pin WL m1 [expr {$edge - 0.1}] $word_y
    kp::pin BL m2 -$bc [expr {$bottom + 0.2}]
    kp::pin BLB m2 $bc [expr {$bottom + 0.2}]
    kp::pin VDD m1 [expr {$edge - 0.1}] $ntap_y
    kp::pin VSS m1 [expr {$edge - 0.1}] [expr {([lindex $tap 0] + [lindex $tap 1]) / 2.0}]
    kp::outline -$edge $bottom $edge $cell_top
}
