# puf_rowdriver leaf

# Row driver geometry in um. Both inverters share one NMOS and one notched
# PMOS diffusion; the input devices sit left of step_x.
namespace eval kp::rowdriver {
    variable edge        2.60
    variable bottom     -1.50
    variable tap         {0.00 0.30}
    variable rail        {3.44 3.74}
    variable well_low    1.70
    variable word_y     -1.26
    # contact columns and gates, left to right
    variable diff_x      {0.31 2.17}
    variable drain_in_x  0.46
    variable gate_in     {0.65 0.78}
    variable step_x      0.85
    variable source_x    {1.00 2.02}
    variable gate_out    {{1.19 1.32} {1.70 1.83}}
    variable drain_out_x 1.51
    # diffusion heights set the device widths
    # The output PMOS runs up under the VDD rail, so the well tie only
    # takes the corner above the input PMOS.
    variable ndiff       {0.70 1.35}
    variable pdiff_in    {2.01 2.66}
    variable pdiff_out   {2.01 3.67}
    variable ncontact_y  {0.86 1.20}
    variable pcontact_y  {2.16 2.50 2.84 3.18 3.52}
    variable ntap        {0.24 3.38 0.62 3.74}
    variable ntap_cut    {0.43 3.59}
    # gate heads and vias
    variable select_head {0.63 2.95}
    variable select_via  3.10
    variable head_out_x  1.11
    variable head_y      1.70
    variable drop_y     -0.85
    variable ptie_x      {0.30 0.80 1.30 1.80 2.30}
    variable ptie_end    {0.11 2.49}
}

proc kp::draw_puf_rowdriver {} {
    namespace upvar ::kp::rowdriver edge edge bottom bottom tap tap rail rail \
        well_low well_low word_y word_y diff_x diff_x drain_in_x drain_in_x \
        gate_in gate_in step_x step_x source_x source_x gate_out gate_out \
        drain_out_x drain_out_x ndiff ndiff pdiff_in pdiff_in pdiff_out pdiff_out \
        ncontact_y ncontact_y pcontact_y pcontact_y ntap ntap ntap_cut ntap_cut \
        select_head select_head select_via select_via head_out_x head_out_x \
        head_y head_y drop_y drop_y ptie_x ptie_x ptie_end ptie_end
    lassign $diff_x x1 x2
    lassign $gate_in gi1 gi2
    lassign $select_head sel_x sel_y
    lassign $rail rail_low rail_high
    set half_cut [expr {[kp::rule Cnt.a] / 2.0}]
    set half_via [expr {[kp::rule V1.cut] / 2.0}]
    set cap [kp::rule Gat.c]
    set head [expr {$half_cut + [kp::rule Cnt.d]}]
    set m1_over [kp::rule M1.c1]
    set via_m1 [expr {[kp::rule V1.c1] + [kp::rule V1.c]}]
    set via_side [kp::rule V1.c]
    set via_m2 [kp::rule M2.c1]
    set cell_top [expr {$rail_high + [kp::rule NW.e]}]
    set tap_y [expr {([lindex $tap 0] + [lindex $tap 1]) / 2.0}]
    set rail_y [expr {($rail_low + $rail_high) / 2.0}]

    kp::begin puf_rowdriver

    # Paint the rails, ties and well band
    lassign $ptie_end t1 t2
    kp::rect psd $t1 [lindex $tap 0] $t2 [lindex $tap 1]
    foreach x $ptie_x { kp::cut psc $x $tap_y }
    kp::rect m1 0 [lindex $tap 0] $edge [lindex $tap 1]
    kp::rect nsd {*}$ntap
    kp::cut nsc {*}$ntap_cut
    kp::rect m1 0 $rail_low $edge $rail_high
    kp::rect nwell 0 $well_low $edge $cell_top

    # Paint the NMOS and the notched PMOS diffusion
    kp::rect ndiff $x1 [lindex $ndiff 0] $x2 [lindex $ndiff 1]
    kp::rect pdiff $x1 [lindex $pdiff_in 0] $step_x [lindex $pdiff_in 1]
    kp::rect pdiff $step_x [lindex $pdiff_out 0] $x2 [lindex $pdiff_out 1]

    # Draw the input gate up to its SEL head
    set gate_low [expr {[lindex $ndiff 0] - $cap}]
    set sel_high [expr {$sel_y + $head}]
    kp::rect poly $gi1 $gate_low $gi2 $sel_high
    kp::rect poly [expr {$sel_x - $head}] [expr {$sel_y - $head}] [expr {$sel_x + $head}] $sel_high
    kp::cut pc $sel_x $sel_y

    # Draw the output gates joined by a bar with its head
    foreach gate $gate_out {
        kp::rect poly [lindex $gate 0] $gate_low [lindex $gate 1] [expr {[lindex $pdiff_out 1] + $cap}]
    }
    set bar_right [lindex $gate_out end 1]
    kp::rect poly [expr {$head_out_x - $head}] [expr {$head_y - $head}] $bar_right [expr {$head_y + $head}]
    kp::cut pc $head_out_x $head_y

    # Cut the diffusion contacts
    # Output drain contacts stop where their metal1 would come within
    # M1.b of the VDD rail.
    set drain_limit [expr {$rail_low - [kp::rule M1.b] - $m1_over - $half_cut}]
    set in_limit [expr {[lindex $pdiff_in 1] - [kp::rule Cnt.c] - $half_cut}]
    foreach y $ncontact_y {
        foreach x [list $drain_in_x {*}$source_x $drain_out_x] { kp::cut ndc $x $y }
    }
    set drain_out_y {}
    set drain_in_y {}
    foreach y $pcontact_y {
        foreach x $source_x { kp::cut pdc $x $y }
        if {$y <= $drain_limit + 1e-6} {
            kp::cut pdc $drain_out_x $y
            lappend drain_out_y $y
        }
        if {$y <= $in_limit + 1e-6} {
            kp::cut pdc $drain_in_x $y
            lappend drain_in_y $y
        }
    }

    # Strap the sources to the rails
    set n_top [expr {[lindex $ncontact_y end] + $half_cut + $m1_over}]
    set n_low [expr {[lindex $ncontact_y 0] - $half_cut - $m1_over}]
    set p_low [expr {[lindex $pcontact_y 0] - $half_cut - $m1_over}]
    foreach x $source_x {
        kp::rect m1 [expr {$x - $half_cut}] [lindex $tap 1] [expr {$x + $half_cut}] $n_top
        kp::rect m1 [expr {$x - $half_cut}] $p_low [expr {$x + $half_cut}] $rail_low
    }

    # Join the input drains and take them to the output gate head
    set in_high [expr {[lindex $drain_in_y end] + $half_cut + $m1_over}]
    kp::rect m1 [expr {$drain_in_x - $half_cut}] $n_low [expr {$drain_in_x + $half_cut}] $in_high
    kp::rect m1 [expr {$drain_in_x - $half_cut}] [expr {$head_y - $half_cut - $m1_over}] \
        [expr {$head_out_x + $half_cut}] [expr {$head_y + $half_cut + $m1_over}]

    # Join the output drains
    set out_high [expr {[lindex $drain_out_y end] + $half_cut + $m1_over}]
    kp::rect m1 [expr {$drain_out_x - $half_cut}] $n_low [expr {$drain_out_x + $half_cut}] $out_high

    # Take WL down across the VSS rail on metal2
    # The drop via sits above the WL line because a via pad on the line
    # would come closer than 0.16 um to the bottom edge.
    set wide [expr {$half_via + $via_side}]
    set tall [expr {$half_via + $via_m1}]
    kp::rect m1 [expr {$drain_out_x - $wide}] [expr {$head_y - $tall}] \
        [expr {$drain_out_x + $wide}] [expr {$head_y + $tall}]
    kp::cut via1 $drain_out_x $head_y
    kp::cut via1 $drain_out_x $drop_y
    kp::rect m2 [expr {$drain_out_x - $half_via}] [expr {$drop_y - $half_via - $via_m2}] \
        [expr {$drain_out_x + $half_via}] [expr {$head_y + $half_via + $via_m2}]
    set word_low [expr {$word_y - $half_cut}]
    kp::rect m1 [expr {$drain_out_x - $wide}] $word_low [expr {$drain_out_x + $wide}] \
        [expr {$drop_y + $tall}]
    kp::rect m1 [expr {$drain_out_x - $wide}] $word_low $edge [expr {$word_y + $half_cut}]

    # Land SEL on metal2 just above its gate head
    kp::rect m1 [expr {$sel_x - $wide}] [expr {$sel_y - $half_cut - $m1_over}] \
        [expr {$sel_x + $wide}] [expr {$select_via + $tall}]
    kp::cut via1 $sel_x $select_via
    kp::rect m2 [expr {$sel_x - 0.15}] [expr {$select_via - 0.25}] \
        [expr {$sel_x + 0.15}] [expr {$select_via + 0.25}]

    # Label the ports
    kp::pin SEL m2 $sel_x [expr {$select_via + 0.20}]
    kp::pin WL m1 [expr {$edge - 0.1}] $word_y
    kp::pin VDD m1 [expr {$edge - 0.1}] $rail_y
    kp::pin VSS m1 [expr {$edge - 0.1}] $tap_y
    kp::outline 0 $bottom $edge $cell_top
}
