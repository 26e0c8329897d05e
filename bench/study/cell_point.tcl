#!/usr/bin/env tclsh
# Bit cell at its metastable point

source [file join [file dirname [info script]] study.tcl]

namespace eval study::point {
    # Every device of the cell, by instance path below X1
    variable devices {
        xpair.xnq  nmos  xpair.xnqb nmos
        xpair.xdq  nmos  xpair.xdqb nmos
        xrq        nmos  xrqb       nmos
        xaq        nmos  xaqb       nmos
        xpxq       pmos  xpxqb      pmos
        xprq       pmos  xprqb      pmos
    }
    variable vth_step 1e-3
    variable mobility_step 0.01
}

proc study::point::device {path type} {
    return "@n.x1.$path.nsg13_lv_$type"
}

proc study::point::label {path} {
    return [string map {. _} $path]
}

# Read the Pelgrom coefficients of the kit's mismatch library
proc study::point::kit_mismatch {file} {
    if {![file readable $file]} {
        error "kit mismatch library missing: $file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set coefficients [dict create]
    foreach type {nmos pmos} {
        foreach item {delvto factuo} {
            set pattern "^\\.param\\s+sg13g2_lv_${type}_${item}_mm\\s*=\\s*(\\S+)"
            if {![regexp -line $pattern $text -> value]} {
                error "sg13g2_lv_${type}_${item}_mm not found in $file"
            }
            study::positive "${type} $item coefficient" $value
            dict set coefficients $type $item $value
        }
    }
    return $coefficients
}

# Find the balance point, its node capacitance, conductance and noise
proc study::point::balance_deck {corner} {
    set body {
VR r 0 0
IQ 0 q dc 0 ac 1 0
IQB 0 qb dc 0 ac 1 180
    }
    set control {
op
let balance_q = v(q)
let balance_qb = v(qb)
print balance_q balance_qb

* differential drive, half-circuit admittance from v(q) - v(qb)
ac lin 1 1e8 1e8
let admittance = 2/(v(q)-v(qb))
let c_node = real(imag(admittance)/(2*pi*frequency))
let g_node = real(-real(admittance))
let tau = c_node/g_node
let band_low = 1/(2*pi*tau)/100
let band_high = 1/(2*pi*tau)*100
print c_node g_node tau
set low = "$&band_low"
set high = "$&band_high"

* common-mode drive
alter @iqb[acphase] = 0
ac lin 1 1e8 1e8
let c_common = real(imag(1/v(q))/(2*pi*frequency))
print c_common

* noise of v(q, qb) over a hundredth to a hundred times the pole
noise v(q,qb) iq dec 50 $low $high
let sigma_meta = onoise_total
print sigma_meta
    }
    return [study::cell_deck "balance point of puf_bitcell" $corner $body $control]
}

# Current of each device into the pair at the balance point, per step
proc study::point::sensitivity_deck {corner balance} {
    variable devices
    variable vth_step
    variable mobility_step
    set body [join [list \
        "VR r 0 0" \
        "VQ q 0 $balance" \
        "VQB qb 0 $balance"] \n]
    set control [list \
        "op" \
        "let base = i(vqb) - i(vq)" \
        "print base"]
    foreach {path type} $devices {
        set name [device $path $type]
        set key [label $path]
        lappend control \
            "print ${name}\[w\] ${name}\[l\]" \
            "alter ${name}\[delvto\] = $vth_step" \
            "op" \
            "let vth_$key = i(vqb) - i(vq) - op1.base" \
            "print vth_$key" \
            "alter ${name}\[delvto\] = 0" \
            "alter ${name}\[factuo\] = [expr {1 + $mobility_step}]" \
            "op" \
            "let mobility_$key = i(vqb) - i(vq) - op1.base" \
            "print mobility_$key" \
            "alter ${name}\[factuo\] = 1"
    }
    return [study::cell_deck "mismatch sensitivity of puf_bitcell" $corner \
        $body [join $control \n]]
}

# Parse device sizes printed as '@n.x1.path.nsg13_lv_type[w] = value'
proc study::point::sizes {text} {
    variable devices
    set printed [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(@\S+)\s*=\s*(\S+)} $line -> name value]} {
            dict set printed [string tolower $name] $value
        }
    }
    set sizes [dict create]
    foreach {path type} $devices {
        foreach item {w l} {
            set name "[device $path $type]\[$item\]"
            if {![dict exists $printed $name]} {
                error "size $item of $path missing in the sensitivity log"
            }
            dict set sizes $path $item \
                [study::positive "$item of $path" [dict get $printed $name]]
        }
    }
    return $sizes
}

# Common level of a pair that must sit within 1 mV of balance
proc study::point::balance {q qb} {
    study::number "v(q)" $q
    study::number "v(qb)" $qb
    if {abs($q - $qb) >= 1e-3} {
        error "operating point is not balanced: v(q) - v(qb) = [expr {$q - $qb}] V"
    }
    return [expr {($q + $qb) / 2.0}]
}

proc study::point::run {corner folder kit} {
    variable devices
    variable vth_step
    variable mobility_step
    global env

    puts "cell_point: balance point at $corner"
    set text [study::run_deck $folder balance [balance_deck $corner] $kit]
    set figures [study::parse_figures $text \
        {balance_q balance_qb c_node g_node tau c_common sigma_meta} balance.log]
    set balance [balance [dict get $figures balance_q] [dict get $figures balance_qb]]
    foreach name {c_node g_node tau c_common sigma_meta} {
        study::positive $name [dict get $figures $name]
    }

    puts "cell_point: mismatch sensitivities at $balance V"
    set text [study::run_deck $folder sensitivity \
        [sensitivity_deck $corner $balance] $kit]
    set names {}
    foreach {path type} $devices {
        lappend names vth_[label $path] mobility_[label $path]
    }
    set currents [study::parse_figures $text $names sensitivity.log]
    set sizes [sizes $text]

    set library [file join $env(PDK_ROOT) $kit libs.tech ngspice models \
        sg13g2_moslv_mismatch.lib]
    set kit_values [kit_mismatch $library]

    # Collect current terms in A per V of threshold and per unit of mobility
    set terms {}
    set pair_terms {}
    foreach {path type} $devices {
        set key [label $path]
        set area_w [expr {[dict get $sizes $path w] * 1e6}]
        set area_l [expr {[dict get $sizes $path l] * 1e6}]
        set sigma_vth [study::pelgrom \
            [dict get $kit_values $type delvto] $area_w $area_l]
        set sigma_mobility [study::pelgrom \
            [dict get $kit_values $type factuo] $area_w $area_l]
        set per_volt [expr {[dict get $currents vth_$key] / $vth_step}]
        set per_unit [expr {[dict get $currents mobility_$key] / $mobility_step}]
        lappend terms [list $per_volt $sigma_vth] [list $per_unit $sigma_mobility]
        if {$path in {xpair.xnq xpair.xnqb}} {
            lappend pair_terms [list $per_volt $sigma_vth]
        }
        dict set figures sensitivity_$key $per_volt
        dict set figures sigma_vth_$key $sigma_vth
    }
    set conductance [dict get $figures g_node]
    dict set figures balance $balance
    dict set figures offset_sigma [study::offset_sigma $conductance $terms]
    dict set figures offset_sigma_pair [study::offset_sigma $conductance $pair_terms]
    dict set figures sigma_kt [study::thermal_sigma [dict get $figures c_node] \
        [lindex [study::corner $corner] 2]]
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set options [study::options cell_point $argv]
    set corner [dict get $options -corner]
    set folder [dict get $options -out]
    set kit [dict get $options -kit]
    set folder [file join $folder $corner]
    set start [clock milliseconds]
    if {[catch {study::point::run $corner $folder $kit} figures]} {
        puts stderr "cell_point: $figures"
        exit 1
    }
    study::write_figures [file join $folder point.txt] $figures
    foreach name {balance c_node c_common g_node tau sigma_meta sigma_kt \
            offset_sigma offset_sigma_pair} {
        puts "$name = [dict get $figures $name]"
    }
    puts "cell_point: wrote [file join $folder point.txt] in\
        [expr {([clock milliseconds] - $start) / 1000.0}] s"
}
