# Offset of the latch from its devices

namespace eval offset {
    variable kinds {vt beta w l}
}

# Read the kit's mismatch coefficients
proc offset::coefficients {path} {
    if {![file readable $path]} { error "mismatch file $path is missing" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set coefficients [dict create]
    foreach type {nmos pmos} {
        foreach {key name} {vt delvto beta factuo w dw l dl} {
            if {![regexp "sg13g2_lv_${type}_${name}_mm\\s*=\\s*(\\S+)" $text -> value]
                    || ![string is double -strict $value]} {
                error "no sg13g2_lv_${type}_${name}_mm in $path"
            }
            dict set coefficients $type $key $value
        }
    }
    return $coefficients
}

# Give the one-sigma deviations of a device
proc offset::sigmas {device coefficients} {
    set type [dict get $device type]
    set area [expr {[dict get $device w] * [dict get $device l] * [dict get $device m] * 1e12}]
    if {$area <= 0} { error "device [dict get $device name] has no area" }
    set root [expr {sqrt($area)}]
    dict create \
        vt [expr {[dict get $coefficients $type vt] / $root}] \
        beta [expr {[dict get $coefficients $type beta] / $root}] \
        w [expr {[dict get $coefficients $type w] / [dict get $device w]}] \
        l [expr {[dict get $coefficients $type l] / [dict get $device l]}]
}

# Split each stack node's current between its upper and lower devices
proc offset::stacks {roles points side} {
    set nodes [dict create]
    foreach role {upper lower} {
        foreach device [dict get $roles $side $role] {
            set point [dict get $points [dict get $device name]]
            if {$role eq "upper"} {
                set conductance [dict get $point gds]
            } else {
                set conductance [expr {[dict get $point gm] + [dict get $point gmb] + [dict get $point gds]}]
            }
            set stack [dict get $device stack]
            set sum 0.0
            if {[dict exists $nodes $stack $role]} { set sum [dict get $nodes $stack $role] }
            dict set nodes $stack $role [expr {$sum + $conductance}]
        }
    }
    set shares [dict create]
    dict for {node sums} $nodes {
        foreach role {upper lower} {
            if {![dict exists $sums $role]} { error "stack node $node has no $role device" }
        }
        set total [expr {[dict get $sums upper] + [dict get $sums lower]}]
        dict set shares $node upper [expr {[dict get $sums lower] / $total}]
        dict set shares $node lower [expr {[dict get $sums upper] / $total}]
    }
    return $shares
}

# Share of a device's own current that reaches the storage node
proc offset::share {device role shares} {
    if {$role in {upper lower}} { return [dict get $shares [dict get $device stack] $role] }
    return 1.0
}

# Conductances of one storage node at the operating point
proc offset::node {roles points side} {
    set shares [stacks $roles $points $side]
    set forward 0.0
    set output 0.0
    foreach role {pulldown reset dummy access upper lower} {
        foreach device [dict get $roles $side $role] {
            set point [dict get $points [dict get $device name]]
            set share [share $device $role $shares]
            switch -- $role {
                pulldown { set forward [expr {$forward + [dict get $point gm]}] }
                upper { set forward [expr {$forward + $share * [dict get $point gm]}] }
            }
            switch -- $role {
                pulldown - reset - dummy {
                    set output [expr {$output + [dict get $point gds]}]
                }
                access {
                    set output [expr {$output + [dict get $point gm] + [dict get $point gmb] + [dict get $point gds]}]
                }
                lower {
                    set output [expr {$output + [dict get [dict get $shares [dict get $device stack]] lower] * [dict get $point gds]}]
                }
            }
        }
    }
    dict create forward $forward output $output shares $shares
}

# Weights of a current added at Q and at QB on v(q) - v(qb)
proc offset::weights {nodeQ nodeQB} {
    set a [dict get $nodeQ output]
    set b [dict get $nodeQ forward]
    set c [dict get $nodeQB forward]
    set d [dict get $nodeQB output]
    set determinant [expr {$a * $d - $b * $c}]
    if {abs($determinant) < 1e-30} { error "the latch has no isolated metastable point" }
    list [expr {($d + $c) / $determinant}] [expr {-($a + $b) / $determinant}]
}

# Offset sigma of v(q) - v(qb), each device and kind apart
proc offset::budget {roles points coefficients} {
    variable kinds
    set nodeQ [node $roles $points Q]
    set nodeQB [node $roles $points QB]
    lassign [weights $nodeQ $nodeQB] weightQ weightQB
    set terms {}
    foreach side {Q QB} weight [list $weightQ $weightQB] nodeData [list $nodeQ $nodeQB] {
        set shares [dict get $nodeData shares]
        foreach role {pulldown reset dummy access upper lower} {
            foreach device [dict get $roles $side $role] {
                set point [dict get $points [dict get $device name]]
                set sigma [sigmas $device $coefficients]
                set gain [expr {abs($weight) * [share $device $role $shares]}]
                set current [expr {abs([dict get $point ids])}]
                set row [dict create name [dict get $device name] side $side role $role]
                dict set row vt [expr {$gain * abs([dict get $point gm]) * [dict get $sigma vt]}]
                foreach kind {beta w l} {
                    dict set row $kind [expr {$gain * $current * [dict get $sigma $kind]}]
                }
                dict set row sigma_vt [dict get $sigma vt]
                lappend terms $row
            }
        }
    }
    set g [expr {([dict get $nodeQ forward] + [dict get $nodeQB forward]
                  - [dict get $nodeQ output] - [dict get $nodeQB output]) / 2.0}]
    dict create terms $terms g $g
}

# Root of the sum of squares of chosen terms
proc offset::total {terms {kinds {vt beta w l}} {roles {}}} {
    set sum 0.0
    foreach term $terms {
        if {[llength $roles] && [dict get $term role] ni $roles} continue
        foreach kind $kinds { set sum [expr {$sum + [dict get $term $kind] ** 2}] }
    }
    return [expr {sqrt($sum)}]
}

# Threshold sigma of the matched pair's difference
proc offset::pair {terms} {
    set sum 0.0
    set count 0
    foreach term $terms {
        if {[dict get $term role] ne "pulldown"} continue
        set sum [expr {$sum + [dict get $term sigma_vt] ** 2}]
        incr count
    }
    if {$count < 2} { error "the pair has $count pull-down devices" }
    return [expr {sqrt($sum)}]
}
