# puf_column leaf

# Column cell geometry in um, two row-frame tiers. The lower tier holds the
# reset buffer and the data inverter, the upper tier the write stacks and
# the precharge row.
namespace eval kp::column {
    variable edge        1.30
    variable bottom     -1.50
    variable tier        5.48
    variable contact_x   {-1.02 -0.51 0 0.51 1.02}
    variable gate_x      {-0.765 -0.255 0.255 0.765}
    variable diff_x      1.17
    variable bitline     {0.965 1.165}
    variable pad_x       1.19
    variable channel_x   0.535
    # row frame of each tier, in tier coordinates
    variable tap         {0.00 0.30}
    variable rail        {3.44 3.74}
    variable well_low    1.70
    variable ntap_x      1.06

    # lower tier: reset buffer row, data inverter, output fingers, RST line
    variable row_contact_x {-0.84 -0.33 0.18}
    variable row_gate_x  {-0.585 -0.075}
    variable row_x       {-0.99 0.33}
    variable ndiff_low   {0.63 1.39}
    variable ncontact_y  {0.84 1.18}
    # PMOS tops stay 0.33 um under the well tie, so that the pSD grown
    # around each gate stops short of the n-tap. The RST-gated PMOS has no
    # tie above it and runs up under the VDD rail.
    variable pdiff_low   {2.01 3.11}
    variable pdiff_tall  {-0.99 -0.21 3.67}
    variable pcontact_y  {2.16 2.50 2.84}
    variable head_y      1.70
    variable ptie_low    {0.06 1.17}
    variable ptie_low_cut {0.30 0.65 1.00}
    variable ntie_low    {0.45 1.01}
    variable ntie_low_cut {0.73}
    # data inverter with gates across the diffusion, fed from the D line
    # at the right edge
    variable inverter_x  {0.58 0.99}
    variable inverter_contact_x 0.785
    variable ninverter   {0.58 1.39}
    variable ninverter_y {0.73 0.985 1.24}
    variable pinverter   {2.01 2.82}
    variable pinverter_y {2.16 2.415 2.67}
    variable data_line   {1.08 1.21}
    variable data_bar_via_y 1.70
    variable finger_x    {-0.48 0.84}
    variable finger_diff {-1.21 -0.33}
    variable finger_contact_x {-0.33 0.18 0.69}
    variable finger_contact_y {-0.82 -0.48}
    variable finger_gate_x 0.435
    variable finger_bar  {-1.41 -1.28}
    variable finger_via_y -0.65
    variable reset_y    -1.18
    variable reset_head_x -0.72
    variable reset_jog   {-0.26 -0.13}
    variable reset_shift 0.04

    # between the tiers: D and D-bar heads, WE line
    variable data_bar_y  4.20
    variable data_jog    {4.45 4.60}
    variable data_y      4.75
    variable data_stub   {0.335 4.53 0.735 4.97}
    variable write_y     5.18

    # upper tier: write stacks, PRE_N line, precharge row
    variable ptie_up     {0.135 0.63}
    variable ptie_up_cut 0.38
    variable ntie_up_cut {-0.90 -0.25 0.25 0.90}
    variable enable_bar  {5.91 6.04}
    variable ndiff_up    {6.11 6.69}
    variable write_contact_y 6.40
    variable write_pad   {6.20 6.60}
    variable precharge_y 7.20
    variable pdiff_up    {7.49 8.59}
    variable pre_contact_x 0.255
    variable pre_gate_x  0.51
    variable supply_x    0.765
    variable pre_diff_x  0.915
    variable jog_via_y   7.62
    variable bit_contact_y {7.64 7.98 8.32}
    variable supply_contact_y {8.08 8.42}
    # The upper VDD via sits low on its rail, so that its metal2 endcap
    # keeps the 0.25 um that the bit cell above needs.
    variable supply_via_y 9.05
}

# Paint the rails, ties and well band of one tier
proc kp::column::frame {base ptie ptie_cuts ntie ntie_cuts} {
    variable edge
    variable tap
    variable rail
    variable well_low
    set tap_low [expr {$base + [lindex $tap 0]}]
    set tap_high [expr {$base + [lindex $tap 1]}]
    set rail_low [expr {$base + [lindex $rail 0]}]
    set rail_high [expr {$base + [lindex $rail 1]}]
    set tap_y [expr {($tap_low + $tap_high) / 2.0}]
    set rail_y [expr {($rail_low + $rail_high) / 2.0}]

    kp::rect m1 -$edge $tap_low $edge $tap_high
    foreach {x1 x2} $ptie { kp::rect psd $x1 $tap_low $x2 $tap_high }
    foreach x $ptie_cuts { kp::cut psc $x $tap_y }

    kp::rect m1 -$edge $rail_low $edge $rail_high
    foreach {x1 x2} $ntie { kp::rect nsd $x1 $rail_low $x2 $rail_high }
    foreach x $ntie_cuts { kp::cut nsc $x $rail_y }

    kp::rect nwell -$edge [expr {$base + $well_low}] $edge [expr {$rail_high + [kp::rule NW.e]}]
}

# Paint a column of contacts with the metal1 strap over them
proc kp::column::strap {layer x ys low high {half_width ""}} {
    if {$half_width eq ""} {
        set half_width [expr {[kp::rule Cnt.a] / 2.0}]
    }
    foreach y $ys { kp::cut $layer $x $y }
    kp::rect m1 [expr {$x - $half_width}] $low [expr {$x + $half_width}] $high
}

# Paint a via1 with its metal2 landing, endcaps along y
proc kp::column::via {x y} {
    set half [expr {[kp::rule V1.cut] / 2.0}]
    set over [expr {[kp::rule M2.c1] + [kp::rule V1.c]}]
    kp::cut via1 $x $y
    kp::rect m2 [expr {$x - $half}] [expr {$y - $half - $over}] [expr {$x + $half}] [expr {$y + $half + $over}]
}

# Paint a poly head with its contact
proc kp::column::head {x y} {
    set half [expr {[kp::rule Cnt.a] / 2.0 + [kp::rule Cnt.d]}]
    kp::rect poly [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    kp::cut pc $x $y
}

proc kp::draw_puf_column {} {
    foreach name [info vars ::kp::column::*] {
        namespace upvar ::kp::column [namespace tail $name] [namespace tail $name]
    }
    lassign $contact_x c0 c1 c2 c3 c4
    lassign $gate_x g0 g1 g2 g3
    lassign $row_contact_x middle_x source_x out_x
    lassign $row_gate_x reset_x drive_x
    lassign $bitline b1 b2
    set bc [expr {($b1 + $b2) / 2.0}]
    set half_cut [expr {[kp::rule Cnt.a] / 2.0}]
    set half_gate [expr {[kp::rule Gat.a] / 2.0}]
    set half_via [expr {[kp::rule V1.cut] / 2.0}]
    set half_head [expr {$half_cut + [kp::rule Cnt.d]}]
    set m1_over [kp::rule M1.c1]
    set via_m1 [expr {[kp::rule V1.c1] + [kp::rule V1.c]}]
    set via_side [expr {$half_via + [kp::rule V1.c]}]
    set via_m2 [expr {[kp::rule M2.c1] + [kp::rule V1.c]}]
    set cap [kp::rule Gat.c]
    set top [expr {$tier + [lindex $rail 1] + [kp::rule NW.e]}]
    set rail_up [expr {$tier + [lindex $rail 0]}]
    set tap_up [expr {$tier + [lindex $tap 1]}]
    set tap_y [expr {([lindex $tap 0] + [lindex $tap 1]) / 2.0}]
    set rail_y [expr {([lindex $rail 0] + [lindex $rail 1]) / 2.0}]

    kp::begin puf_column

    # Paint both row frames
    kp::column::frame 0 $ptie_low $ptie_low_cut $ntie_low $ntie_low_cut
    set ptie_up_pieces [list -[lindex $ptie_up 1] -[lindex $ptie_up 0] {*}$ptie_up]
    kp::column::frame $tier $ptie_up_pieces [list -$ptie_up_cut $ptie_up_cut] \
        [list -$ntap_x $ntap_x] $ntie_up_cut

    # Paint the reset buffer row
    lassign $row_x x1 x2
    lassign $ndiff_low n1 n2
    lassign $pdiff_low p1 p2
    kp::rect ndiff $x1 $n1 $x2 $n2
    kp::rect pdiff $x1 $p1 $x2 $p2
    lassign $pdiff_tall t1 t2 t3
    kp::rect pdiff $t1 $p2 $t2 $t3
    set n_low [expr {[lindex $ncontact_y 0] - $half_cut - $m1_over}]
    set n_high [expr {[lindex $ncontact_y end] + $half_cut + $m1_over}]
    set p_low [expr {[lindex $pcontact_y 0] - $half_cut - $m1_over}]
    set p_high [expr {[lindex $pcontact_y end] + $half_cut + $m1_over}]
    foreach y $pcontact_y { kp::cut pdc $middle_x $y }
    kp::column::strap ndc $middle_x $ncontact_y $n_low $p_high
    kp::column::strap ndc $source_x $ncontact_y [lindex $tap 1] $n_high
    kp::column::strap pdc $source_x $pcontact_y $p_low [lindex $rail 0]
    kp::column::strap ndc $out_x $ncontact_y $n_low $n_high $via_side
    kp::column::via $out_x [expr {([lindex $ncontact_y 0] + [lindex $ncontact_y 1]) / 2.0}]
    kp::column::strap pdc $out_x $pcontact_y $p_low $p_high $via_side
    kp::column::via $out_x [lindex $pcontact_y 1]

    # Paint the row gates down to the fingers and the RST step
    lassign $finger_diff f1 f2
    lassign $finger_bar k1 k2
    kp::rect poly [expr {$drive_x - $half_gate}] $k1 [expr {$drive_x + $half_gate}] [expr {$p2 + $cap}]
    kp::rect poly [expr {$reset_x - $half_gate}] [lindex $reset_jog 1] \
        [expr {$reset_x + $half_gate}] [expr {$t3 + $cap}]

    # Head the output gate in the gap and join the midpoint to it
    kp::column::head $drive_x $head_y
    kp::rect m1 [expr {$middle_x - $half_cut}] [expr {$head_y - $half_cut}] \
        [expr {$drive_x + $half_cut + $m1_over}] [expr {$head_y + $half_cut}]

    # Step the RST gate left below the VSS rail, clear of the fingers
    lassign $reset_jog j1 j2
    set shifted [expr {$reset_x - $reset_shift}]
    kp::rect poly [expr {$shifted - $half_gate}] $j1 [expr {$reset_x + $half_gate}] $j2
    kp::rect poly [expr {$shifted - $half_gate}] $reset_y [expr {$shifted + $half_gate}] $j2
    kp::column::head $reset_head_x $reset_y
    kp::rect m1 -$edge [expr {$reset_y - $half_cut}] $edge [expr {$reset_y + $half_cut}]

    # Paint the output fingers below the VSS rail
    lassign $finger_x fx1 fx2
    lassign $finger_contact_x fs1 fo fs2
    kp::rect ndiff $fx1 $f1 $fx2 $f2
    kp::rect poly [expr {$finger_gate_x - $half_gate}] $k1 [expr {$finger_gate_x + $half_gate}] [expr {$f2 + $cap}]
    kp::rect poly [expr {$drive_x - $half_gate}] $k1 [expr {$finger_gate_x + $half_gate}] $k2
    set strap_low [expr {[lindex $finger_contact_y 0] - $half_cut}]
    set strap_high [expr {[lindex $finger_contact_y 1] + $half_cut + $m1_over}]
    set wide [expr {$half_cut + $m1_over}]
    kp::column::strap ndc $fs1 $finger_contact_y $strap_low [lindex $tap 0] $wide
    kp::column::strap ndc $fs2 $finger_contact_y $strap_low [lindex $tap 0] $wide
    kp::column::strap ndc $fo $finger_contact_y $strap_low $strap_high $wide
    kp::column::via $fo $finger_via_y

    # Paint the data inverter with its gates on the D line
    lassign $inverter_x i1 i2
    lassign $ninverter_y ns ng nd
    lassign $pinverter_y pd pg ps
    lassign $data_line d1 d2
    set ix $inverter_contact_x
    kp::rect ndiff $i1 [lindex $ninverter 0] $i2 [lindex $ninverter 1]
    kp::rect pdiff $i1 [lindex $pinverter 0] $i2 [lindex $pinverter 1]
    foreach y [list $ng $pg] {
        kp::rect poly [expr {$i1 - $cap}] [expr {$y - $half_gate}] $d2 [expr {$y + $half_gate}]
    }
    kp::rect poly $d1 [expr {$ng - $half_gate}] $d2 [lindex $data_jog 1]
    kp::column::strap ndc $ix $ns [lindex $tap 1] [expr {$ns + $half_cut + $m1_over}]
    kp::column::strap pdc $ix $ps [expr {$ps - $half_cut - $m1_over}] [lindex $rail 0]
    kp::cut ndc $ix $nd
    kp::cut pdc $ix $pd
    kp::rect m1 [expr {$ix - $half_cut}] [expr {$nd - $half_cut - $m1_over}] \
        [expr {$ix + $half_cut}] [expr {$pd + $half_cut + $m1_over}]

    # Carry D-bar up on the BLB track to its gate head
    kp::cut via1 $bc $data_bar_via_y
    kp::rect m1 [expr {$ix - $half_cut}] [expr {$data_bar_via_y - $half_via - $via_m1}] \
        $pad_x [expr {$data_bar_via_y + $half_via + $via_m1}]
    kp::rect m2 $b1 [expr {$data_bar_via_y - $half_via - $via_m1}] $b2 [expr {$data_bar_y + $half_via + $via_m1}]
    kp::cut via1 $bc $data_bar_y
    kp::rect m1 [expr {$g0 - $half_cut - $m1_over}] [expr {$data_bar_y - $half_cut}] \
        $pad_x [expr {$data_bar_y + $half_cut}]
    kp::rect m1 [expr {$c4 - $half_cut}] [expr {$data_bar_y - $half_via - $via_m1}] \
        $pad_x [expr {$data_bar_y + $half_via + $via_m1}]
    kp::column::head $g0 $data_bar_y
    set write_high [expr {[lindex $ndiff_up 1] + $cap}]
    kp::rect poly [expr {$g0 - $half_gate}] $data_bar_y [expr {$g0 + $half_gate}] $write_high

    # Step the D line over to the write gate and head it for the D stub
    lassign $data_jog dj1 dj2
    kp::rect poly [expr {$g3 - $half_gate}] $dj1 $d2 $dj2
    kp::rect poly [expr {$g3 - $half_gate}] $dj1 [expr {$g3 + $half_gate}] $write_high
    kp::column::head $g3 $data_y
    kp::cut via1 $channel_x $data_y
    kp::rect m1 [expr {$channel_x - $half_via - $via_m1}] [expr {$data_y - $via_side}] \
        [expr {$g3 + $half_cut + $m1_over}] [expr {$data_y + $via_side}]
    kp::rect m2 {*}$data_stub

    # Paint the WE line and join both WE gates into one head
    kp::rect m1 -$edge [expr {$write_y - $half_cut}] $edge [expr {$write_y + $half_cut}]
    kp::column::head 0 $write_y
    lassign $enable_bar e1 e2
    kp::rect poly -$half_gate $write_y $half_gate $e2
    kp::rect poly [expr {$g1 - $half_gate}] $e1 [expr {$g2 + $half_gate}] $e2
    foreach x [list $g1 $g2] {
        kp::rect poly [expr {$x - $half_gate}] $e1 [expr {$x + $half_gate}] $write_high
    }

    # Paint the write stacks with BL, VSS and BLB contacts
    lassign $ndiff_up w1 w2
    kp::rect ndiff -$diff_x $w1 $diff_x $w2
    kp::column::strap ndc $c2 $write_contact_y $tap_up [expr {$write_contact_y + $half_cut + $m1_over}]
    foreach sign {-1 1} {
        kp::cut ndc [expr {$sign * $c4}] $write_contact_y
        kp::cut via1 [expr {$sign * $bc}] $write_contact_y
    }
    kp::sym m1 [expr {$c4 - $half_cut}] [lindex $write_pad 0] $pad_x [lindex $write_pad 1]

    # Paint the PRE_N line with one head per precharge gate
    kp::rect m1 -$edge [expr {$precharge_y - $half_cut}] $edge [expr {$precharge_y + $half_cut}]
    lassign $pdiff_up u1 u2
    foreach x [list -$pre_gate_x 0 $pre_gate_x] {
        kp::column::head $x $precharge_y
        kp::rect poly [expr {$x - $half_gate}] $precharge_y [expr {$x + $half_gate}] [expr {$u2 + $cap}]
    }

    # Paint the precharge row: VDD, BL, BLB, VDD
    kp::rect pdiff -$pre_diff_x $u1 $pre_diff_x $u2
    set supply_low [expr {[lindex $supply_contact_y 0] - $half_cut - $m1_over}]
    kp::column::strap pdc -$supply_x $supply_contact_y $supply_low $rail_up
    kp::column::strap pdc $supply_x $supply_contact_y $supply_low $rail_up
    set jog_low [expr {$jog_via_y - $half_via - $via_m1}]
    set jog_high [expr {$jog_via_y + $half_via + $via_m1}]
    set bit_high [expr {[lindex $bit_contact_y end] + $half_cut + $m1_over}]
    foreach sign {-1 1} {
        kp::column::strap pdc [expr {$sign * $pre_contact_x}] $bit_contact_y $jog_low $bit_high
        kp::cut via1 [expr {$sign * $bc}] $jog_via_y
    }
    kp::sym m1 [expr {$pre_contact_x - $half_cut}] $jog_low $pad_x $jog_high

    # Run BL, R and BLB down from the top edge
    set write_via_low [expr {$write_contact_y - $half_via - $via_m2}]
    kp::sym m2 $b1 $write_via_low $b2 $top
    set out_low [expr {$finger_via_y - $half_via - $via_m2}]
    kp::rect m2 -$half_via $out_low $half_via $top

    # Widen R over its vias in the lower tier
    kp::rect m2 -$half_via $out_low [expr {$out_x + $half_via}] \
        [expr {[lindex $pcontact_y 1] + $half_via + $via_m2}]

    # Join the VSS rails on the BL track and the VDD rails in the left channel
    kp::cut via1 -$bc $tap_y
    kp::cut via1 -$bc [expr {$tier + $tap_y}]
    kp::rect m2 -$b2 [lindex $tap 0] -$b1 $tap_up
    kp::cut via1 -$channel_x $rail_y
    kp::cut via1 -$channel_x $supply_via_y
    kp::rect m2 [expr {-$channel_x - $half_via}] [lindex $rail 0] \
        [expr {-$channel_x + $half_via}] [expr {$supply_via_y + $half_via + $via_m2}]

    # Ports
    set pin_x [expr {$edge - 0.1}]
    set line_y [expr {($u1 + $u2) / 2.0}]
    kp::pin BL m2 -$bc $line_y
    kp::pin BLB m2 $bc $line_y
    kp::pin R m2 0 $line_y
    kp::pin PRE_N m1 $pin_x $precharge_y
    kp::pin WE m1 $pin_x $write_y
    kp::pin D m2 $channel_x [expr {[lindex $data_stub 3] - 0.05}]
    kp::pin RST m1 $pin_x $reset_y
    kp::pin VDD m1 $pin_x [expr {$tier + $rail_y}]
    kp::pin VSS m1 $pin_x $tap_y
    kp::outline -$edge $bottom $edge $top
}
