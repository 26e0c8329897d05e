# Static noise bench on one latch half

set here [file dirname [file normalize [info script]]]
source [file join $here latch.tcl]
source [file join $here eval.tcl]

namespace eval static {
    # Transient length and the start that is left out of the variance
    variable length 0.5e-6
    variable settle 5e-9

    # Grid points a behavioural source holds
    variable segment 1000

    # Seed of the series, also handed to trnoise, whose draws do not repeat anyway
    variable noise_seed 1
}

# Copy of the bit cell with each half's gates tied to its own node
# Every pulldown and upper device takes its own side's node as gate, so each half is an
# inverter whose input is its output, held at its trip point.
proc static::half {text roles {cell puf_bitcell} {name puf_half}} {
    set moves [dict create]
    foreach side {Q QB} other {QB Q} {
        foreach role {pulldown upper} {
            foreach device [dict get $roles $side $role] {
                set device_name [dict get $device name]
                if {[string first . $device_name] >= 0} {
                    error "device $device_name sits in a subcircuit, and the half needs a flat cell"
                }
                dict set moves [string tolower $device_name] [list $side $other]
            }
        }
    }

    set lines {}
    set inside 0
    set moved 0
    set pins {}
    foreach line [cellnet::lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            set inside 1
            set pins [lrange $words 2 end]
            lappend lines [join [lreplace $words 1 1 $name]]
            continue
        }
        if {!$inside} continue
        if {$head eq ".ends"} {
            lappend lines ".ends $name"
            set inside 0
            continue
        }
        if {[dict exists $moves $head]} {
            lassign [dict get $moves $head] side other
            set gate [lindex $words 2]
            if {![string equal -nocase $gate $other]} {
                error "device [lindex $words 0] has gate $gate, not $other"
            }
            set own [lsearch -inline -nocase -exact $pins $side]
            if {$own eq ""} { error "cell $cell has no pin $side" }
            lset words 2 $own
            incr moved
        }
        lappend lines [join $words]
    }
    if {[llength $lines] == 0} { error "netlist has no subcircuit $cell" }
    if {$inside} { error "subcircuit $cell is not closed" }
    if {$moved != [dict size $moves]} {
        error "moved $moved gates of [dict size $moves] devices"
    }
    return [join $lines \n]
}

# Time-weighted mean and variance of a waveform after a start time
proc static::variance {rows column from} {
    set span 0.0
    set sum 0.0
    set squares 0.0
    set previous ""
    foreach row $rows {
        set time [lindex $row 0]
        set value [lindex $row $column]
        if {![string is double -strict $time] || ![string is double -strict $value]} {
            error "waveform row is not numeric: $row"
        }
        if {$time < $from} continue
        if {$previous ne ""} {
            lassign $previous before old
            set width [expr {$time - $before}]
            if {$width < 0} { error "waveform time falls at $time s" }
            set span [expr {$span + $width}]
            set sum [expr {$sum + $width * ($value + $old) / 2.0}]
            set squares [expr {$squares + $width * ($value * $value + $old * $old) / 2.0}]
        }
        set previous [list $time $value]
    }
    if {$span <= 0} { error "the waveform holds no time after $from s" }
    set mean [expr {$sum / $span}]
    return [list $mean [expr {max($squares / $span - $mean * $mean, 0.0)}] $span]
}

# Transfer of a current into Q and the .noise spectrum of v(q) at the trip point
proc static::spectra {run} {
    set transfer [file join [dict get $run dir] transfer.txt]
    set spectrum [file join [dict get $run dir] spectrum.txt]
    file delete $transfer $spectrum
    set deck [spice::deck $run noise "latch half at its trip point" "[latch::testbench $run puf_half]
IAC 0 q dc 0 ac 1
VNREF nref 0 dc 0 ac 1
RNREF nref 0 1k" "op
let level = v(q)
let other = v(qb)
echo fig level \$&level
echo fig other \$&other
ac dec 40 1e3 1e13
let z = mag(v(q))
let z0 = z\[0\]
let z3 = z0 / sqrt(2)
meas ac f3 when z=z3
echo fig pole \$&f3
wrdata $transfer z
let fstart = f3 * $noisesource::band_low
let fstop = f3 * $noisesource::band_high
noise v(q) vnref dec 20 \$&fstart \$&fstop
setplot noise1
wrdata $spectrum onoise_spectrum"]
    set figures [spice::figures [spice::run $run $deck] {level other pole}]
    dict set figures transfer $transfer
    dict set figures spectrum $spectrum
    return $figures
}

# Source lines of the repeatable series, one behavioural source a segment
proc static::series_sources {amplitude flicker pole step length} {
    variable segment
    variable noise_seed
    set count [expr {int(ceil($length / $step)) + 1}]
    set times {}
    for {set k 0} {$k < $count} {incr k} { lappend times [expr {$k * $step}] }
    set slow [noisesource::flicker $noise_seed 0 $times $flicker \
        [expr {$pole * $noisesource::band_low}] $pole]
    set lines {}
    for {set first 0; set part 0} {$first < $count} {incr first $segment; incr part} {
        set size [expr {min($segment, $count - $first)}]
        set white [noisesource::gaussian $noise_seed [expr {$part + 1}] 0 $size]
        set values [lmap draw $white value [lrange $slow $first [expr {$first + $size - 1}]] {
            expr {$amplitude * $draw + $value}
        }]
        lappend lines "BN$part 0 q I=[noisesource::stretch [expr {$first * $step}] $step $values]"
    }
    return $lines
}

# Run one noisy transient and return its variance and point count
proc static::transient {run name sources step cap} {
    variable length
    variable settle
    variable noise_seed
    set data [file join [dict get $run dir] $name.txt]
    file delete $data
    set deck [spice::deck $run $name "latch half with $name noise" "[latch::testbench $run puf_half]
[join $sources \n]" "set rndseed=$noise_seed
tran $step $length 0 $cap
wrdata $data v(q)
echo fig ran 1"]
    set start [clock milliseconds]
    spice::figures [spice::run $run $deck] ran
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set rows [spice::columns $data 1]
    lassign [variance $rows 1 $settle] mean value span
    return [dict create variance $value points [llength $rows] seconds $seconds]
}

# Options of the bench ahead of the run options
proc static::options {argv} {
    set chosen [dict create step "" cap ""]
    set rest {}
    foreach {key value} $argv {
        switch -- $key {
            -step { dict set chosen step $value }
            -cap { dict set chosen cap $value }
            default { lappend rest $key $value }
        }
    }
    return [list $chosen $rest]
}

proc static::main {argv} {
    lassign [options $argv] chosen rest
    set run [spice::setup $rest]
    set corner [dict get $run corner]

    # Take the noise step and cap of the noise bench at this corner
    if {![dict exists $evaluation::tau $corner]} { error "no regeneration time constant for corner $corner" }
    set latch_tau [dict get $evaluation::tau $corner]
    set step [dict get $chosen step]
    set cap [dict get $chosen cap]
    if {$step eq ""} { set step [expr {$latch_tau * $noisesource::step_over_tau}] }
    if {$cap eq ""} { set cap [expr {$step * $noisesource::cap_over_step}] }
    puts stderr "static bench at $corner, step [format %.3g [expr {$step * 1e12}]] ps,\
        cap [format %.3g [expr {$cap * 1e12}]] ps"

    # Tie each half of the cell to itself
    set handle [open [dict get $run netlist]]
    set text [read $handle]
    close $handle
    set path [file join [dict get $run dir] half.spice]
    set handle [open $path w]
    puts $handle $text
    puts $handle "* Bit cell with each half tied to itself, written by bench/static.tcl"
    puts $handle [half $text [cellnet::roles [cellnet::devices $text]]]
    close $handle
    dict set run netlist $path

    # Size the source from the half's own .noise
    set figures [spectra $run]
    set pole [dict get $figures pole]
    set tau [expr {1.0 / (2.0 * $noisesource::pi * $pole)}]
    set source [latch::size $pole [dict get $figures transfer] [dict get $figures spectrum]]
    set reference [dict get $source variance]
    set white [dict get $source white]
    set flicker [dict get $source flicker]
    set amplitude [noisesource::amplitude $white $step $tau]
    puts stderr "trip point [format %.4f [dict get $figures level]] V, pole [format %.4g $pole] Hz,\
        sigma [format %.4g [expr {sqrt($reference) * 1e3}]] mV, amplitude [format %.4g $amplitude] A"

    # Run the repeatable series and trnoise
    set series [transient $run series [series_sources $amplitude $flicker $pole $step $static::length] $step $cap]
    set trnoise [transient $run trnoise [list "INOISE 0 q dc 0 trnoise($amplitude $step 1\
        [noisesource::flicker_amplitude $flicker])"] $step $cap]

    # Report
    spice::report trip_v [dict get $figures level]
    spice::report trip_other_v [dict get $figures other]
    spice::report pole_ghz [expr {$pole * 1e-9}]
    spice::report tau_ps [expr {$tau * 1e12}]
    spice::report sigma_static_mv [expr {sqrt($reference) * 1e3}]
    spice::report band_outside_percent [expr {[dict get $source outside] * 100}]
    spice::report source_white_pa [expr {sqrt($white) * 1e12}]
    spice::report source_flicker $flicker
    spice::report step_ps [expr {$step * 1e12}]
    spice::report cap_ps [expr {$cap * 1e12}]
    spice::report loss [noisesource::loss [expr {$step / $tau}]]
    spice::report series_points [dict get $series points] %d
    spice::report series_seconds [dict get $series seconds]
    spice::report trnoise_points [dict get $trnoise points] %d
    spice::report trnoise_seconds [dict get $trnoise seconds]
    spice::report variance_ratio [expr {[dict get $series variance] / $reference}] %.4f
    spice::report trnoise_ratio [expr {[dict get $trnoise variance] / $reference}] %.4f
}

if {[info script] eq $::argv0} {
    if {[catch {static::main $argv} message]} {
        puts stderr "static bench failed: $message"
        exit 1
    }
}
