# Devices of the bit cell netlist

namespace eval cellnet {
    variable models {sg13_lv_nmos nmos sg13_lv_pmos pmos}
    variable ports {Q QB R WL BL BLB VDD VSS}
}

# Join continuation lines and drop comments
proc cellnet::lines {text} {
    set lines {}
    foreach raw [split $text \n] {
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        regsub {\s\$.*$} $line "" line
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} { error "continuation line with nothing before it" }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    return $lines
}

# Read the subcircuits of a netlist
proc cellnet::subcircuits {text} {
    set subcircuits [dict create]
    set current ""
    foreach line [lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            if {$current ne ""} { error "subcircuit $current is not closed" }
            set current [lindex $words 1]
            set pins {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} break
                lappend pins $word
            }
            dict set subcircuits $current [dict create pins $pins elements {}]
            continue
        }
        if {$head eq ".ends"} {
            if {$current eq ""} { error ".ends outside a subcircuit" }
            set current ""
            continue
        }
        if {$current eq "" || [string index $head 0] eq "."} continue
        dict with subcircuits $current { lappend elements $words }
    }
    if {$current ne ""} { error "subcircuit $current is not closed" }
    return $subcircuits
}

# Split an instance line into nodes, master and parameters
proc cellnet::instance {words} {
    set parameters [dict create]
    set rest {}
    foreach word [lrange $words 1 end] {
        if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
            dict set parameters [string tolower $key] $value
        } else {
            lappend rest $word
        }
    }
    if {[llength $rest] < 2} { error "instance line too short: [join $words]" }
    return [list [lrange $rest 0 end-1] [lindex $rest end] $parameters]
}

# Convert a SPICE number with its scale suffix
proc cellnet::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set text [string tolower [string trim $text "'\{\}"]]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> mantissa suffix]} {
        error "not a number: $text"
    }
    if {$suffix eq ""} { return [expr {double($mantissa)}] }
    foreach {unit factor} $scales {
        if {[string match $unit* $suffix]} { return [expr {$mantissa * $factor}] }
    }
    error "not a number: $text"
}

# Flatten a cell into its MOS devices
proc cellnet::devices {text {cell puf_bitcell}} {
    variable ports
    set subcircuits [subcircuits $text]
    if {![dict exists $subcircuits $cell]} { error "netlist has no subcircuit $cell" }
    set pins [dict get $subcircuits $cell pins]
    if {[string toupper $pins] ne $ports} { error "cell $cell has ports '$pins', not '$ports'" }
    set map [dict create]
    foreach pin $pins { dict set map $pin [string toupper $pin] }
    set devices {}
    expand $subcircuits $cell $map "" devices
    if {[llength $devices] == 0} { error "cell $cell holds no MOS device" }
    return $devices
}

proc cellnet::expand {subcircuits cell map prefix devicesName} {
    variable models
    upvar 1 $devicesName devices
    foreach words [dict get $subcircuits $cell elements] {
        set name [lindex $words 0]
        switch -- [string tolower [string index $name 0]] {
            x {
                lassign [instance $words] nodes master parameters
                set nodes [lmap node $nodes { local $map $prefix $node }]
                if {[dict exists $models $master]} {
                    if {[llength $nodes] != 4} { error "device $name has [llength $nodes] nodes" }
                    lappend devices [device $prefix$name [dict get $models $master] $master $nodes $parameters]
                } elseif {[dict exists $subcircuits $master]} {
                    set inner [dict get $subcircuits $master pins]
                    if {[llength $inner] != [llength $nodes]} { error "instance $name of $master has the wrong pin count" }
                    set submap [dict create]
                    foreach pin $inner node $nodes { dict set submap $pin $node }
                    expand $subcircuits $master $submap $prefix$name. devices
                } else {
                    error "instance $name uses unknown master $master"
                }
            }
            c - r {}
            default { error "unexpected element $name" }
        }
    }
}

proc cellnet::local {map prefix node} {
    if {[dict exists $map $node]} { return [dict get $map $node] }
    if {$node eq "0"} { return VSS }
    return [string tolower $prefix$node]
}

proc cellnet::device {name type master nodes parameters} {
    foreach key {w l} {
        if {![dict exists $parameters $key]} { error "device $name has no $key" }
    }
    set m [expr {[dict exists $parameters m] ? [number [dict get $parameters m]] : 1.0}]
    lassign $nodes drain gate source bulk
    dict create name $name type $type gate $gate bulk $bulk \
        diffusion [lsort [list $drain $source]] \
        w [number [dict get $parameters w]] l [number [dict get $parameters l]] m $m \
        probe "@n.xdut.[string tolower $name].n$master"
}

# Give every device its role on one side of the latch
proc cellnet::roles {devices} {
    set roles [dict create]
    foreach side {Q QB} other {QB Q} bitline {BL BLB} {
        foreach role {pulldown reset dummy access upper lower} { dict set roles $side $role {} }
    }
    set stacks {}
    foreach device $devices {
        set diffusion [dict get $device diffusion]
        set gate [dict get $device gate]
        set placed 0
        foreach side {Q QB} other {QB Q} bitline {BL BLB} {
            if {[dict get $device type] eq "nmos"} {
                set role ""
                if {$diffusion eq [lsort [list $side VSS]]} {
                    if {$gate eq $other} {
                        set role pulldown
                    } elseif {$gate eq "R"} {
                        set role reset
                    } elseif {$gate eq "VSS"} {
                        set role dummy
                    }
                } elseif {$diffusion eq [lsort [list $side $bitline]] && $gate eq "WL"} {
                    set role access
                }
            } else {
                set inner [lsearch -all -inline -not $diffusion $side]
                set role ""
                if {$side in $diffusion && [llength $inner] == 1 && $gate eq "R" \
                        && [string toupper [lindex $inner 0]] ni {Q QB R WL BL BLB VDD VSS}} {
                    set role lower
                    dict set device stack [lindex $inner 0]
                }
            }
            if {$role ne ""} {
                dict with roles $side { lappend $role $device }
                set placed 1
                break
            }
        }
        if {!$placed} { lappend stacks $device }
    }

    # Place each upper device by the stack node that it shares with a lower one
    foreach device $stacks {
        set placed 0
        foreach side {Q QB} other {QB Q} {
            set nodes [lsort -unique [lmap lower [dict get $roles $side lower] { dict get $lower stack }]]
            foreach node $nodes {
                if {[dict get $device type] eq "pmos" && [dict get $device gate] eq $other \
                        && [dict get $device diffusion] eq [lsort [list $node VDD]]} {
                    dict set device stack $node
                    dict with roles $side { lappend upper $device }
                    set placed 1
                }
            }
        }
        if {!$placed} { error "device [dict get $device name] has no place in the NOR cell" }
    }

    foreach side {Q QB} {
        foreach role {pulldown reset access upper lower} {
            if {[llength [dict get $roles $side $role]] == 0} { error "side $side has no $role device" }
        }
    }
    return $roles
}

# Sum W/L of one role
proc cellnet::strength {roles side role} {
    set total 0.0
    foreach device [dict get $roles $side $role] {
        set total [expr {$total + [dict get $device w] * [dict get $device m] / [dict get $device l]}]
    }
    return $total
}

# Take the lesser of the two sides' ratios
proc cellnet::ratio {roles numerator denominator} {
    set ratios {}
    foreach side {Q QB} {
        set bottom [strength $roles $side $denominator]
        if {$bottom <= 0} { error "side $side has no $denominator device" }
        lappend ratios [expr {[strength $roles $side $numerator] / $bottom}]
    }
    return [tcl::mathfunc::min {*}$ratios]
}
