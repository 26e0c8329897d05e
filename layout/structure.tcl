# Guard ring and dummy check

namespace eval kp::structure {
    # Substrate-tie layers as Magic writes them
    variable tie_layers {psubdiff psubdiffcont}
    # Conductors of each metal, contacts counted by their metal only
    variable metal_layers [dict create \
        metal1 {metal1 ndiffc pdiffc psubdiffcont nsubdiffcont polycont via1} \
        metal2 {metal2 via1}]
    variable supplies {VDD VSS}
    variable record_keys {kind pairs ring_segments pair_cell ring_cells edge_loads load_cells}
}

# Text of a file, or an error with the given message when it is missing
proc kp::text_of {path missing} {
    if {![file exists $path]} {
        error $missing
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Read a record written by the tiler or the build
proc kp::read_record {path} {
    set text [text_of $path "record $path is missing"]
    set record [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} continue
        if {[catch {llength $trimmed} size] || $size != 2} {
            error "record $path line $number does not parse: $trimmed"
        }
        dict set record [lindex $trimmed 0] [lindex $trimmed 1]
    }
    foreach key $::kp::structure::record_keys {
        if {![dict exists $record $key]} {
            error "record $path lacks $key"
        }
    }
    foreach key {pairs ring_segments edge_loads} {
        set value [dict get $record $key]
        if {![string is integer -strict $value] || $value < 0} {
            error "record $path gives $key as '$value'"
        }
    }
    if {[dict get $record kind] ni {block leaf}} {
        error "record $path gives kind as '[dict get $record kind]'"
    }
    return $record
}

# Read a .mag file: the subcell uses and the rectangles of every layer
proc kp::read_mag {path} {
    set text [text_of $path "Magic wrote no file $path"]
    set uses {}
    set rects [dict create]
    set labels {}
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} continue
        if {[regexp {^use (\S+)\s+(\S+)} $line -> child instance]} {
            lappend uses [list $child $instance]
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> l b r t]} {
            # Magic's check area is no paint
            if {$layer eq "checkpaint"} continue
            dict lappend rects $layer [list $l $b $r $t]
        } elseif {[regexp {^rlabel (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> on l b r t text]} {
            lappend labels [list $text $on [expr {($l + $r) / 2}] [expr {($b + $t) / 2}]]
        }
    }
    dict create uses $uses rects $rects labels $labels
}

# Devices of an extracted cell: {x y gate terminals}
proc kp::read_devices {path} {
    set text [text_of $path "Magic wrote no extraction $path"]
    set devices {}
    foreach line [split $text \n] {
        if {![string match "device *" $line]} continue
        if {[catch {llength $line}]} {
            error "extraction $path holds a device line that does not parse: $line"
        }
        set x [lindex $line 3]
        set y [lindex $line 4]
        set rest [lrange $line 7 end]
        while {[llength $rest] > 0 && [string match "*=*" [lindex $rest 0]]} {
            set rest [lrange $rest 1 end]
        }
        # substrate, gate with length and attributes, then terminals in threes
        set gate [lindex $rest 1]
        set terminals {}
        foreach {net length attributes} [lrange $rest 4 end] {
            lappend terminals $net
        }
        if {![string is integer -strict $x] || ![string is integer -strict $y] \
                || $gate eq "" || [llength $terminals] < 2} {
            error "extraction $path holds a device line that does not parse: $line"
        }
        lappend devices [list $x $y $gate $terminals]
    }
    return $devices
}

# Length of one extraction unit in um, from the scale line
proc kp::ext_unit {path} {
    set text [text_of $path "Magic wrote no extraction $path"]
    if {![regexp -line {^scale (\S+) (\S+) (\S+)$} $text -> resistance capacitance length]
            || ![string is double -strict $length]} {
        error "extraction $path has no scale line"
    }
    expr {$length / 100.0}
}

# Instances of a cell inside another, through every level
proc kp::count_uses {mags cell target} {
    if {$cell eq $target} {
        return 1
    }
    set count 0
    foreach use [dict get $mags $cell uses] {
        incr count [count_uses $mags [lindex $use 0] $target]
    }
    return $count
}

# Judge the dummies of a matched pair from its extracted devices
# A dummy has its gate tied to one of its own terminals. The devices are
# ordered along the diffusion, and both ends must be dummies that share a
# diffusion node with the pair.
proc kp::judge_pair {cell devices} {
    if {[llength $devices] == 0} {
        error "$cell holds no device"
    }
    set ordered [lsort -integer -index 0 $devices]

    # Ends first, because a missing dummy also shorts its node to the end contact
    foreach end {left right} device [list [lindex $ordered 0] [lindex $ordered end]] {
        lassign $device x y gate terminals
        if {$gate ni $terminals} {
            error "$cell lacks a dummy gate at its $end end"
        }
    }
    set active {}
    foreach device $ordered {
        lassign $device x y gate terminals
        if {$gate ni $terminals} {
            lappend active $device
        }
    }
    if {[llength $active] != 2} {
        error "$cell holds [llength $active] active devices where a matched pair has 2"
    }
    foreach end {left right} device [list [lindex $ordered 0] [lindex $ordered end]] neighbour [list [lindex $active 0] [lindex $active end]] {
        lassign $device x y gate terminals
        set outer [lsearch -all -inline -not -exact $terminals $gate]
        set shared 0
        foreach net $outer {
            if {$net in [lindex $neighbour 3]} {
                set shared 1
            }
        }
        if {!$shared} {
            error "$cell has a dummy at its $end end that shares no diffusion with the pair"
        }
    }
}

# Join the shapes of the metals into nets
# Shapes is a list of {metal l b r t}. Shapes of one metal that share an edge
# or overlap are joined, and a Via1 shape listed in both metals joins them.
# Returns the net of every shape, and fills the bucket array for lookups.
proc kp::metal_nets {shapes bucket_array} {
    upvar 1 $bucket_array cells
    set bucket 400
    set count [llength $shapes]
    set vias [dict create]
    for {set k 0} {$k < $count} {incr k} {
        set parent($k) $k
        lassign [lindex $shapes $k] metal l b r t
        for {set i [expr {$l / $bucket}]} {$i <= $r / $bucket} {incr i} {
            for {set j [expr {$b / $bucket}]} {$j <= $t / $bucket} {incr j} {
                lappend cells($i,$j) $k
            }
        }
    }
    foreach key [array names cells] {
        set members $cells($key)
        set size [llength $members]
        for {set m 0} {$m < $size} {incr m} {
            set first [lindex $members $m]
            lassign [lindex $shapes $first] metal1 l1 b1 r1 t1
            for {set n [expr {$m + 1}]} {$n < $size} {incr n} {
                set second [lindex $members $n]
                lassign [lindex $shapes $second] metal2 l2 b2 r2 t2
                set dx [expr {min($r1, $r2) - max($l1, $l2)}]
                set dy [expr {min($t1, $t2) - max($b1, $b2)}]
                # A shared edge joins, a shared corner does not
                if {$dx < 0 || $dy < 0 || ($dx == 0 && $dy == 0)} continue
                if {$metal1 ne $metal2} {
                    # Only a via, listed in both metals, joins two metals
                    if {$l1 != $l2 || $b1 != $b2 || $r1 != $r2 || $t1 != $t2} continue
                    if {[lsearch -exact [lindex $shapes $first] via1] < 0} continue
                }
                set a [find_root parent $first]
                set z [find_root parent $second]
                if {$a != $z} {
                    set parent($a) $z
                }
            }
        }
    }
    set nets {}
    for {set k 0} {$k < $count} {incr k} {
        lappend nets [find_root parent $k]
    }
    return $nets
}

proc kp::find_root {array_name k} {
    upvar 1 $array_name parent
    while {$parent($k) != $k} {
        set parent($k) $parent($parent($k))
        set k $parent($k)
    }
    return $k
}

# Supply labels that metal does not join to the block's own supply pin
# Nets are traced through Metal1, Metal2 and Via1 only, never through
# diffusion or the substrate, which the extraction would join to VSS.
proc kp::unjoined_supplies {rects labels} {
    namespace upvar ::kp::structure metal_layers metal_layers supplies supplies
    set shapes {}
    dict for {metal layers} $metal_layers {
        foreach layer $layers {
            if {![dict exists $rects $layer]} continue
            foreach rect [dict get $rects $layer] {
                lappend shapes [concat $metal $rect [expr {$layer eq "via1" ? "via1" : ""}]]
            }
        }
    }
    array set cells {}
    set nets [metal_nets $shapes cells]

    # Net under a label point on a metal, or an empty string
    set net_at {{x y metal} {
        upvar 1 shapes shapes nets nets cells cells
        set key "[expr {$x / 400}],[expr {$y / 400}]"
        if {![info exists cells($key)]} {
            return ""
        }
        foreach k $cells($key) {
            lassign [lindex $shapes $k] on l b r t
            if {$on eq $metal && $l <= $x && $x <= $r && $b <= $y && $y <= $t} {
                return [lindex $nets $k]
            }
        }
        return ""
    }}

    set missing {}
    set pin_nets [dict create]
    foreach supply $supplies {
        set pin [lsearch -inline -index 0 -exact $labels $supply]
        if {$pin eq "" || ![dict exists $metal_layers [lindex $pin 1]]} {
            lappend missing "$supply has no pin label on metal"
            continue
        }
        lassign $pin text on x y
        set net [apply $net_at $x $y $on]
        if {$net eq ""} {
            lappend missing "the $supply pin lies on no metal"
            continue
        }
        dict set pin_nets $supply $net
    }
    if {[llength $missing] > 0} {
        return $missing
    }
    if {[dict get $pin_nets VDD] == [dict get $pin_nets VSS]} {
        return [list "VDD and VSS are joined by metal"]
    }
    foreach label $labels {
        lassign $label text on x y
        set supply [lindex [split $text .] end]
        if {$supply ni $supplies || $text eq $supply} continue
        if {![dict exists $metal_layers $on]} continue
        set net [apply $net_at $x $y $on]
        if {$net eq "" || $net != [dict get $pin_nets $supply]} {
            lappend missing "$text is not joined to the $supply pin by metal"
        }
    }
    return $missing
}

# Index of the interval of a sorted edge list that holds a value
proc kp::interval_of {edges value} {
    set low 0
    set high [expr {[llength $edges] - 2}]
    while {$low < $high} {
        set middle [expr {($low + $high + 1) / 2}]
        if {[lindex $edges $middle] <= $value} {
            set low $middle
        } else {
            set high [expr {$middle - 1}]
        }
    }
    return $low
}

# First device that the substrate tie does not enclose, or an empty string
# The tie rectangles are laid on a grid of their own edges, and the space
# outside the block is flooded through every grid cell that no tie covers.
proc kp::unenclosed_device {ties devices} {
    if {[llength $devices] == 0} {
        error "no device to enclose"
    }
    set xs {}
    set ys {}
    foreach rect $ties {
        lassign $rect l b r t
        lappend xs $l $r
        lappend ys $b $t
    }
    foreach device $devices {
        lappend xs [lindex $device 0]
        lappend ys [lindex $device 1]
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [concat [expr {[lindex $xs 0] - 10}] $xs [expr {[lindex $xs end] + 10}]]
    set ys [concat [expr {[lindex $ys 0] - 10}] $ys [expr {[lindex $ys end] + 10}]]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]

    # Mark the grid cells under a tie
    array set blocked {}
    foreach rect $ties {
        lassign $rect l b r t
        set i0 [lsearch -exact -integer -sorted $xs $l]
        set i1 [lsearch -exact -integer -sorted $xs $r]
        set j0 [lsearch -exact -integer -sorted $ys $b]
        set j1 [lsearch -exact -integer -sorted $ys $t]
        for {set i $i0} {$i < $i1} {incr i} {
            for {set j $j0} {$j < $j1} {incr j} {
                set blocked($i,$j) 1
            }
        }
    }

    # Flood from outside
    array set reached {0,0 1}
    set front [list [list 0 0]]
    while {[llength $front] > 0} {
        set next {}
        foreach cell $front {
            lassign $cell i j
            foreach {di dj} {1 0 -1 0 0 1 0 -1} {
                set a [expr {$i + $di}]
                set b [expr {$j + $dj}]
                if {$a < 0 || $b < 0 || $a >= $nx || $b >= $ny} continue
                if {[info exists reached($a,$b)] || [info exists blocked($a,$b)]} continue
                set reached($a,$b) 1
                lappend next [list $a $b]
            }
        }
        set front $next
    }

    foreach device $devices {
        lassign $device x y
        set key "[interval_of $xs $x],[interval_of $ys $y]"
        if {[info exists reached($key)]} {
            return $device
        }
    }
    return ""
}

# Instances in a cell of any of the listed cells
proc kp::count_listed {mags cell listed} {
    set count 0
    foreach use [dict get $mags $cell uses] {
        if {[lindex $use 0] in $listed} {
            incr count
        }
    }
    return $count
}

# Check one built layout against its record, and return a summary
# Every failure raises an error whose message says what is wrong.
proc kp::check_structure {gds cell record_path scratch} {
    if {[catch {read_record $record_path} record]} {
        error "$cell: $record"
    }
    if {![file exists $gds]} {
        error "$cell: layout $gds is missing"
    }
    if {[file size $gds] == 0} {
        error "$cell: layout $gds is empty"
    }
    file delete -force $scratch
    file mkdir $scratch
    set here [pwd]
    cd $scratch
    set code [catch {check_loaded $gds $cell $record} result options]
    cd $here
    return -options $options $result
}

proc kp::check_loaded {gds cell record} {
    gds read $gds
    set cells [lsearch -all -inline -not -exact [cellname list allcells] "(UNNAMED)"]
    if {$cell ni $cells} {
        error "$cell: layout $gds holds no cell $cell"
    }

    # Write every cell as text, and a flat copy of the block
    load $cell -silent
    writeall force
    set mags [dict create]
    foreach name $cells {
        if {[file exists $name.mag]} {
            dict set mags $name [read_mag $name.mag]
        }
    }
    if {![dict exists $mags $cell]} {
        error "$cell: Magic wrote no file for $cell"
    }
    set pending [list $cell]
    set seen {}
    while {[llength $pending] > 0} {
        set name [lindex $pending 0]
        set pending [lrange $pending 1 end]
        if {$name in $seen} continue
        lappend seen $name
        if {![dict exists $mags $name]} {
            error "$cell: subcell $name has no layout"
        }
        set contents [dict get $mags $name]
        if {[llength [dict get $contents uses]] == 0 && [dict size [dict get $contents rects]] == 0} {
            error "$cell: cell $name is empty"
        }
        foreach use [dict get $contents uses] {
            lappend pending [lindex $use 0]
        }
    }

    # Matched pairs and their dummies
    set pair_cell [dict get $record pair_cell]
    set pairs [count_uses $mags $cell $pair_cell]
    if {$pairs != [dict get $record pairs]} {
        error "$cell: found $pairs matched pairs where the record has [dict get $record pairs]"
    }
    if {$pairs > 0} {
        load $pair_cell -silent
        extract all
        if {[catch {judge_pair $pair_cell [read_devices $pair_cell.ext]} message]} {
            error "$cell: $message"
        }
    }
    set summary "$cell: $pairs matched pairs with a dummy gate at each end"

    if {[dict get $record kind] eq "leaf"} {
        return "$summary, no ring expected (leaf)"
    }

    # Ring segments
    set segments [count_listed $mags $cell [dict get $record ring_cells]]
    if {$segments != [dict get $record ring_segments]} {
        error "$cell: found $segments ring segments where the record has [dict get $record ring_segments]"
    }
    foreach piece [dict get $record ring_cells] {
        if {![dict exists $mags $piece]} continue
        if {![dict exists [dict get $mags $piece rects] psubdiffcont]} {
            error "$cell: ring piece $piece has no substrate contact"
        }
    }

    # Edge loads
    set loads [count_listed $mags $cell [dict get $record load_cells]]
    if {$loads != [dict get $record edge_loads]} {
        error "$cell: found $loads edge loads where the record has [dict get $record edge_loads]"
    }

    # Closed ring around every device
    set flat ${cell}__flat
    load $cell -silent
    flatten $flat
    load $flat -silent
    save $flat
    extract all
    set devices [read_devices $flat.ext]
    if {[llength $devices] == 0} {
        error "$cell: no device found to enclose"
    }
    set ties {}
    set flat_mag [read_mag $flat.mag]
    set rects [dict get $flat_mag rects]
    foreach layer $::kp::structure::tie_layers {
        if {[dict exists $rects $layer]} {
            lappend ties {*}[dict get $rects $layer]
        }
    }
    set open [unenclosed_device $ties $devices]
    if {$open ne ""} {
        lassign $open x y
        set unit [ext_unit $flat.ext]
        error [format "%s: no closed substrate-tie ring around the device at %.3f %.3f um" \
            $cell [expr {$x * $unit}] [expr {$y * $unit}]]
    }

    # Supplies joined by metal
    set unjoined [unjoined_supplies $rects [dict get $flat_mag labels]]
    if {[llength $unjoined] > 0} {
        set more [expr {[llength $unjoined] - 1}]
        error "$cell: [lindex $unjoined 0][expr {$more > 0 ? " and $more more" : ""}]"
    }
    return "$summary, $segments ring segments, $loads edge loads, ring closed around [llength $devices] devices, supplies joined by metal"
}
