# Latch bench at the metastable point

set here [file dirname [file normalize [info script]]]
source [file join $here spice.tcl]
source [file join $here cellnet.tcl]
source [file join $here offset.tcl]
source [file join $here noisesource.tcl]

namespace eval latch {
    variable sweep_v 0.15
    variable sweep_step 0.5m
    variable kick_a 1e-9
    variable landing_v 1e-4
}

# Find the zero-current crossing of the floating source
proc latch::crossing {rows} {
    set crossings {}
    for {set i 1} {$i < [llength $rows]} {incr i} {
        lassign [lindex $rows [expr {$i - 1}]] v0 i0 q0 qb0
        lassign [lindex $rows $i] v1 i1 q1 qb1
        if {$i0 * $i1 < 0 || ($i1 == 0.0 && $i0 != 0.0)} {
            set t [expr {$i0 / ($i0 - $i1)}]
            lappend crossings [dict create \
                offset [expr {$v0 + $t * ($v1 - $v0)}] \
                q [expr {$q0 + $t * ($q1 - $q0)}] \
                qb [expr {$qb0 + $t * ($qb1 - $qb0)}] \
                slope [expr {($i1 - $i0) / ($v1 - $v0)}]]
        }
    }
    foreach row [list [lindex $rows 0] [lindex $rows end]] {
        if {[lindex $row 1] == 0.0} { error "the sweep ends on its crossing, widen it" }
    }
    if {[llength $crossings] != 1} {
        error "the source current crosses zero [llength $crossings] times in the sweep"
    }
    return [lindex $crossings 0]
}

# Read the operating point of every device
proc latch::points {text devices} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(@\S+)\[(\w+)\]\s*=\s*(\S+)\s*$} $line -> probe key value]} {
            if {![string is double -strict $value]} { error "probe $probe\[$key\] reads '$value'" }
            dict set values [string tolower $probe] $key [expr {abs($value)}]
        }
    }
    set points [dict create]
    foreach device $devices {
        set probe [string tolower [dict get $device probe]]
        foreach key {gm gds gmb ids} {
            if {![dict exists $values $probe $key]} { error "no $key for [dict get $device name]" }
        }
        dict set points [dict get $device name] [dict get $values $probe]
    }
    return $points
}

# Cell with R, WL low and both bit lines at VDD, of the bit cell or of a copy of it
proc latch::testbench {run {cell puf_bitcell}} {
    return "VDD vdd 0 {vdd}
VR r 0 0
VWL wl 0 0
VBL bl 0 {vdd}
VBLB blb 0 {vdd}
XDUT q qb r wl bl blb vdd 0 $cell"
}

# Sweep a floating source between Q and QB through the metastable point
proc latch::sweep {run} {
    variable sweep_v
    variable sweep_step
    set data [file join [dict get $run dir] sweep.txt]
    file delete $data
    set deck [spice::deck $run sweep "metastable sweep" "[testbench $run]
VD q qx 0
RD qx qb 1m" "dc vd -$sweep_v $sweep_v $sweep_step
wrdata $data i(vd) v(q) v(qb)
echo fig swept 1"]
    spice::figures [spice::run $run $deck] swept
    set crossing [crossing [spice::columns $data 3]]
    dict set crossing g [expr {2.0 * abs([dict get $crossing slope])}]
    return $crossing
}

proc latch::main {argv} {
    variable kick_a
    variable landing_v

    set run [spice::setup $argv]
    set handle [open [dict get $run netlist]]
    set devices [cellnet::devices [read $handle]]
    close $handle
    set roles [cellnet::roles $devices]
    puts stderr "latch bench at [dict get $run corner], [llength $devices] devices"

    # Sweep the floating source between Q and QB
    set crossing [sweep $run]
    set offset [dict get $crossing offset]
    set g [dict get $crossing g]

    # Land on the metastable point and measure around it
    set probes [join [lmap device $devices {
        set probe [dict get $device probe]
        format "print %s\[gm\] %s\[gds\] %s\[gmb\] %s\[ids\]" $probe $probe $probe $probe
    }] \n]
    set transfer [file join [dict get $run dir] transfer.txt]
    set spectrum [file join [dict get $run dir] spectrum.txt]
    file delete $transfer $spectrum
    set deck [spice::deck $run meta "metastable point" "[testbench $run]
IK 0 q pwl(0 0 1p $kick_a)
IAC 0 q dc 0 ac 1
IACB qb 0 dc 0 ac 1
VNREF nref 0 dc 0 ac 1
RNREF nref 0 1k
.nodeset v(q)=[dict get $crossing q] v(qb)=[dict get $crossing qb]" "op
let split = v(q) - v(qb)
let level = (v(q) + v(qb)) / 2
echo fig split \$&split
echo fig level \$&level
$probes
ac dec 40 1e3 1e13
let z = mag(v(q) - v(qb))
let z0 = z\[0\]
let z3 = z0 / sqrt(2)
meas ac f3 when z=z3
let tau_ac = 1 / (2 * pi * f3)
echo fig z0 \$&z0
echo fig tau_ac \$&tau_ac
echo fig pole \$&f3
wrdata $transfer z
let fstart = f3 * $noisesource::band_low
let fstop = f3 * $noisesource::band_high
let tstop = 20 * tau_ac
let tmax = tau_ac / 50
set tstop = \$&tstop
set tmax = \$&tmax
noise v(q,qb) vnref dec 20 \$&fstart \$&fstop
let noise = onoise_total
echo fig noise \$&noise
setplot noise1
wrdata $spectrum onoise_spectrum
tran \$tmax \$tstop 0 \$tmax
let d = v(q) - v(qb)
let d0 = d\[0\]
let u = abs(d - d0)
meas tran t2 when u=2m cross=1
meas tran t20 when u=20m cross=1
let tau_tran = (t20 - t2) / ln(10)
echo fig start \$&d0
echo fig tau_tran \$&tau_tran"]
    set text [spice::run $run $deck]
    set figures [spice::figures $text {split level z0 tau_ac pole noise start tau_tran}]
    foreach {name value} [list op [dict get $figures split] tran [dict get $figures start]] {
        if {abs($value - $offset) > $landing_v} {
            error "the $name point lies [format %.3g [expr {($value - $offset) * 1e3}]] mV from the metastable point"
        }
    }

    # Work out the offset from the kit's mismatch and the operating point
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models sg13g2_moslv_mismatch.lib]
    set budget [offset::budget $roles [points $text $devices] [offset::coefficients $kit]]
    set terms [dict get $budget terms]

    # Report
    set tau_ac [dict get $figures tau_ac]
    set capacitance [expr {2.0 / [dict get $figures z0] * $tau_ac}]
    set kelvin [expr {[dict get $run temp] + 273.15}]
    set ktc [expr {sqrt(1.380649e-23 * $kelvin / $capacitance)}]
    set noise [dict get $figures noise]
    spice::report offset_mv [expr {$offset * 1e3}]
    spice::report offset_noise [expr {$offset / $noise}]
    spice::report offset_hand_units [expr {$offset / [offset::total $terms]}]
    spice::report level_v [dict get $figures level]
    spice::report g_us [expr {$g * 1e6}]
    spice::report g_hand_us [expr {[dict get $budget g] * 1e6}]
    spice::report tau_ps [expr {[dict get $figures tau_tran] * 1e12}]
    spice::report tau_ac_ps [expr {$tau_ac * 1e12}]
    spice::report c_ff [expr {$capacitance * 1e15}]
    spice::report noise_mv [expr {$noise * 1e3}]
    spice::report noise_ktc_mv [expr {$ktc * 1e3}]
    spice::report offset_hand_mv [expr {[offset::total $terms] * 1e3}]
    spice::report offset_hand_vt_mv [expr {[offset::total $terms vt] * 1e3}]
    spice::report offset_pair_mv [expr {[offset::total $terms vt pulldown] * 1e3}]
    spice::report pair_pelgrom_mv [expr {[offset::pair $terms] * 1e3}]
    spice::report offset_to_noise [expr {[offset::total $terms] / $noise}]

    # Size the differential source from the same point
    set source [size [dict get $figures pole] $transfer $spectrum]
    spice::report sigma_meta_mv [expr {sqrt([dict get $source variance]) * 1e3}]
    spice::report band_outside_percent [expr {[dict get $source outside] * 100}]
    spice::report source_white_pa [expr {sqrt([dict get $source white]) * 1e12}]
    spice::report source_flicker [dict get $source flicker]
    spice::report transfer_over_hand [expr {[dict get $figures z0] * $g / 2.0}]
}

# Reference variance and the differential source of the metastable point
# The source's density is the output density over its own measured transfer.
proc latch::size {pole transfer spectrum} {
    set low [expr {$pole * $noisesource::band_low}]
    set high [expr {$pole * $noisesource::band_high}]
    set outside [noisesource::band_check $low $high $pole]
    set ac [spice::columns $transfer 1]
    set noise [spice::columns $spectrum 1]
    set frequencies [lmap row $ac { lindex $row 0 }]
    set magnitudes [lmap row $ac { lindex $row 1 }]
    set noise_frequencies [lmap row $noise { lindex $row 0 }]
    set output [lmap row $noise { expr {[lindex $row 1] ** 2} }]
    set variance [noisesource::integrate $noise_frequencies $output $low $high]
    set density [lmap f $noise_frequencies value $output {
        expr {$value / [noisesource::at $frequencies $magnitudes $f] ** 2}
    }]
    lassign [noisesource::fit $noise_frequencies $density $low $pole] white flicker
    return [dict create variance $variance outside $outside white $white flicker $flicker]
}

if {[info script] eq $::argv0} {
    if {[catch {latch::main $argv} message]} {
        puts stderr "latch bench failed: $message"
        exit 1
    }
}
