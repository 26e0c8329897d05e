# Noise sources sized from .noise

namespace eval noisesource {
    # Share of a one-pole integral that the band may leave out
    variable outside_limit 0.01

    # Band of the reference, in units of the pole frequency
    variable band_low 1e-3
    variable band_high 100.0

    # Noise step over the latch's regeneration time constant, and step cap over the noise step
    # A behavioural pwl() source is sampled only where the solver steps, so the cap must lie
    # below the step, or the series is interpolated twice and loses variance.
    variable step_over_tau 0.5
    variable cap_over_step [expr {2.0 / 3.0}]

    # Flicker is carried by Lorentzian components, this many a decade
    variable flicker_per_decade 2

    variable pi 3.141592653589793
}

# Check that a value is a finite number
proc noisesource::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        error "$what '$value' is no number"
    }
    return $value
}

# Share of a one-pole integral outside a band
proc noisesource::outside {low high pole} {
    variable pi
    foreach {value what} [list $low "band start" $high "band end" $pole "pole frequency"] {
        if {[number $value $what] <= 0} { error "$what $value is not positive" }
    }
    if {$low >= $high} { error "band $low to $high Hz is empty" }
    return [expr {1.0 - 2.0 / $pi * (atan($high / $pole) - atan($low / $pole))}]
}

# Fail when the band leaves out more than the limit of a one-pole integral
proc noisesource::band_check {low high pole} {
    variable outside_limit
    set share [outside $low $high $pole]
    if {$share > $outside_limit} {
        error "the band [format %.4g $low] to [format %.4g $high] Hz leaves [format %.3f [expr {$share * 100}]] percent\
            of a one-pole integral outside, more than [format %g [expr {$outside_limit * 100}]] percent"
    }
    return $share
}

# Check a spectrum: increasing frequencies and one finite, non-negative value each
proc noisesource::spectrum {frequencies values} {
    if {[llength $frequencies] < 2} { error "a spectrum needs two points at least" }
    if {[llength $values] != [llength $frequencies]} {
        error "[llength $values] values for [llength $frequencies] frequencies"
    }
    set previous 0.0
    foreach frequency $frequencies value $values {
        number $frequency frequency
        number $value "spectrum value"
        if {$frequency <= $previous} { error "frequency $frequency does not increase" }
        if {$value < 0} { error "spectrum value $value at $frequency Hz is negative" }
        set previous $frequency
    }
}

# Frequency where a transfer falls to its low-frequency value over sqrt(2)
proc noisesource::pole {frequencies magnitudes} {
    spectrum $frequencies $magnitudes
    set level [expr {[lindex $magnitudes 0] / sqrt(2.0)}]
    for {set i 1} {$i < [llength $frequencies]} {incr i} {
        set m1 [lindex $magnitudes $i]
        if {$m1 <= $level} {
            set m0 [lindex $magnitudes [expr {$i - 1}]]
            set f0 [lindex $frequencies [expr {$i - 1}]]
            set f1 [lindex $frequencies $i]
            if {$m0 <= 0 || $m1 <= 0} { error "transfer reaches zero at $f1 Hz" }
            set share [expr {log($m0 / $level) / log($m0 / $m1)}]
            return [expr {$f0 * pow($f1 / $f0, $share)}]
        }
    }
    error "the transfer never falls 3 dB below its value at [lindex $frequencies 0] Hz"
}

# Value of a spectrum at a frequency, interpolated on log axes
proc noisesource::at {frequencies values frequency} {
    set last [expr {[llength $frequencies] - 1}]
    if {$frequency < [lindex $frequencies 0] || $frequency > [lindex $frequencies $last]} {
        error "frequency $frequency Hz lies outside the spectrum"
    }
    for {set i 1} {$i <= $last} {incr i} {
        if {[lindex $frequencies $i] >= $frequency} break
    }
    set f0 [lindex $frequencies [expr {$i - 1}]]
    set f1 [lindex $frequencies $i]
    set v0 [lindex $values [expr {$i - 1}]]
    set v1 [lindex $values $i]
    if {$v0 <= 0 || $v1 <= 0} { return [expr {$v0 + ($v1 - $v0) * ($frequency - $f0) / ($f1 - $f0)}] }
    return [expr {$v0 * pow($v1 / $v0, log($frequency / $f0) / log($f1 / $f0))}]
}

# Integral of a density over a band, by trapezoids on a linear axis
# Each stretch between points is treated as a power law, which is exact for white and 1/f parts.
proc noisesource::integrate {frequencies values low high} {
    spectrum $frequencies $values
    if {$low >= $high} { error "band $low to $high Hz is empty" }
    set points [list [list $low [at $frequencies $values $low]]]
    foreach frequency $frequencies value $values {
        if {$frequency > $low && $frequency < $high} { lappend points [list $frequency $value] }
    }
    lappend points [list $high [at $frequencies $values $high]]
    set total 0.0
    for {set i 1} {$i < [llength $points]} {incr i} {
        lassign [lindex $points [expr {$i - 1}]] f0 v0
        lassign [lindex $points $i] f1 v1
        if {$v0 > 0 && $v1 > 0 && $v0 != $v1} {
            set slope [expr {log($v1 / $v0) / log($f1 / $f0)}]
            if {abs($slope + 1.0) < 1e-9} {
                set total [expr {$total + $v0 * $f0 * log($f1 / $f0)}]
            } else {
                set total [expr {$total + $v0 * $f0 / ($slope + 1.0) * (pow($f1 / $f0, $slope + 1.0) - 1.0)}]
            }
        } else {
            set total [expr {$total + ($f1 - $f0) * ($v0 + $v1) / 2.0}]
        }
    }
    return $total
}

# Fit a white part and a 1/f part to a current density over a band
# Each point is weighted by its own value, so every frequency counts alike.
proc noisesource::fit {frequencies density low high} {
    spectrum $frequencies $density
    set s11 0.0; set s12 0.0; set s22 0.0; set r1 0.0; set r2 0.0
    set count 0
    foreach frequency $frequencies value $density {
        if {$frequency < $low || $frequency > $high} continue
        if {$value <= 0} { error "current density $value at $frequency Hz is not positive" }
        set a [expr {1.0 / $value}]
        set b [expr {1.0 / ($frequency * $value)}]
        set s11 [expr {$s11 + $a * $a}]
        set s12 [expr {$s12 + $a * $b}]
        set s22 [expr {$s22 + $b * $b}]
        set r1 [expr {$r1 + $a}]
        set r2 [expr {$r2 + $b}]
        incr count
    }
    if {$count < 3} { error "the band $low to $high Hz holds $count points, fewer than 3" }
    set determinant [expr {$s11 * $s22 - $s12 * $s12}]
    if {$determinant <= 0} { error "the fit of the current density is singular" }
    set white [expr {($r1 * $s22 - $r2 * $s12) / $determinant}]
    set flicker [expr {($r2 * $s11 - $r1 * $s12) / $determinant}]
    if {$white <= 0} { error "the fitted white density [format %.4g $white] is not positive" }
    if {$flicker < 0} { error "the fitted flicker part [format %.4g $flicker] is negative" }
    return [list $white $flicker]
}

# Variance kept by a linearly interpolated white series of step NT behind one pole
# The series has the density sinc^4(f NT) of its low-frequency value, and the pole of
# time constant tau filters it. The ratio is NT over tau.
proc noisesource::loss {ratio} {
    variable pi
    if {[number $ratio "step ratio"] <= 0} { error "step ratio $ratio is not positive" }

    # Integrate lobe by lobe of the sinc, x being f tau
    set lobes 400
    set slices 64
    set width [expr {1.0 / $ratio}]
    set total 0.0
    for {set lobe 0} {$lobe < $lobes} {incr lobe} {
        set start [expr {$lobe * $width}]
        set h [expr {$width / $slices}]
        set sum 0.0
        for {set k 0} {$k <= $slices} {incr k} {
            set x [expr {$start + $k * $h}]
            set u [expr {$pi * $x * $ratio}]
            set sinc [expr {$u == 0 ? 1.0 : sin($u) / $u}]
            set value [expr {pow($sinc, 4) / (1.0 + pow(2.0 * $pi * $x, 2))}]
            set weight [expr {($k == 0 || $k == $slices) ? 1 : (($k % 2) ? 4 : 2)}]
            set sum [expr {$sum + $weight * $value}]
        }
        set total [expr {$total + $sum * $h / 3.0}]
    }
    return [expr {$total / 0.25}]
}

# Amplitude of a series of step NT that carries a white density behind a pole of tau
proc noisesource::amplitude {density step tau} {
    if {[number $density density] <= 0} { error "density $density is not positive" }
    if {[number $step step] <= 0} { error "step $step is not positive" }
    if {[number $tau tau] <= 0} { error "tau $tau is not positive" }
    return [expr {sqrt($density / (2.0 * $step) / [loss [expr {$step / $tau}]])}]
}

# trnoise amplitude of a 1/f part K/f, whose one-sided density is NAMP^2/(pi f)
proc noisesource::flicker_amplitude {flicker} {
    variable pi
    if {[number $flicker "flicker part"] < 0} { error "flicker part $flicker is negative" }
    return [expr {sqrt($pi * $flicker)}]
}

# Mix 32 bits
proc noisesource::mix {value} {
    set value [expr {$value & 0xFFFFFFFF}]
    set value [expr {(($value ^ ($value >> 16)) * 0x45D9F3B) & 0xFFFFFFFF}]
    set value [expr {(($value ^ ($value >> 16)) * 0x45D9F3B) & 0xFFFFFFFF}]
    return [expr {$value ^ ($value >> 16)}]
}

# Seed Tcl's generator from a seed, a stream and a cell
# Keys are hashed, because the generator gives nearly equal first draws for neighbouring seeds.
proc noisesource::start {seed stream cell} {
    foreach {value what} [list $seed seed $stream stream $cell cell] {
        if {![string is integer -strict $value] || $value < 0} { error "$what '$value' is no count" }
    }
    set key [mix [expr {$seed + 0x9E3779B9}]]
    set key [mix [expr {$key ^ ($stream * 0x85EBCA6B + 1)}]]
    set key [mix [expr {$key ^ ($cell * 0xC2B2AE35 + 7)}]]
    expr {srand($key % 2147483646 + 1)}
    return
}

# Standard normal draws of one stream of one cell
proc noisesource::gaussian {seed stream cell count} {
    variable pi
    if {![string is integer -strict $count] || $count < 0} { error "count '$count' is no count" }
    start $seed $stream $cell
    set values {}
    while {[llength $values] < $count} {
        set first [expr {rand()}]
        set second [expr {rand()}]
        set radius [expr {sqrt(-2.0 * log($first))}]
        lappend values [expr {$radius * cos(2.0 * $pi * $second)}] [expr {$radius * sin(2.0 * $pi * $second)}]
    }
    return [lrange $values 0 [expr {$count - 1}]]
}

# 1/f current of one cell at increasing times, as a sum of Lorentzian components
# Every component is an Ornstein-Uhlenbeck process of variance K ln(10) / per_decade, which
# sums to K/f between the lowest and highest corner. It is drawn on stream 0, so it runs on
# through every evaluation of a run. The draws are taken time by time, so the values at the
# first times do not change when more times follow.
proc noisesource::flicker {seed cell times flicker low high} {
    variable pi
    variable flicker_per_decade
    if {[number $flicker "flicker part"] < 0} { error "flicker part $flicker is negative" }
    if {$low <= 0 || $high <= $low} { error "flicker band $low to $high Hz is empty" }
    set values [lrepeat [llength $times] 0.0]
    if {$flicker == 0 || [llength $times] == 0} { return $values }
    set decades [expr {log10($high / $low)}]
    set count [expr {int(ceil($decades * $flicker_per_decade)) + 1}]
    set spacing [expr {$decades / ($count - 1)}]
    set sigma [expr {sqrt($flicker * log(10.0) * $spacing)}]
    set draws [gaussian $seed 0 $cell [expr {$count * [llength $times]}]]
    for {set k 0} {$k < $count} {incr k} {
        set tau [expr {1.0 / (2.0 * $pi * $low * pow(10.0, $k * $spacing))}]
        set state ""
        set previous ""
        set i 0
        set index $k
        foreach time $times {
            set draw [lindex $draws $index]
            incr index $count
            if {$state eq ""} {
                set state [expr {$sigma * $draw}]
            } else {
                if {$time <= $previous} { error "flicker times do not increase at $time s" }
                set decay [expr {exp(-($time - $previous) / $tau)}]
                set state [expr {$state * $decay + $sigma * sqrt(1.0 - $decay * $decay) * $draw}]
            }
            lset values $i [expr {[lindex $values $i] + $state}]
            set previous $time
            incr i
        }
    }
    return $values
}

# Arguments of a behavioural pwl() of one stretch of series on a grid
# The stretch holds zero one step before its first point and after its last, and a flat
# zero beyond, because ngspice extrapolates pwl() from its end segments.
proc noisesource::stretch {first step values} {
    if {[llength $values] == 0} { error "a stretch needs one value at least" }
    if {[number $step step] <= 0} { error "step $step is not positive" }
    set points {}
    foreach k {-2 -1} { lappend points [format %.6e [expr {$first + $k * $step}]] 0 }
    set k 0
    foreach value $values {
        number $value "series value"
        lappend points [format %.6e [expr {$first + $k * $step}]] [format %.5e $value]
        incr k
    }
    foreach extra {0 1} { lappend points [format %.6e [expr {$first + ($k + $extra) * $step}]] 0 }
    return "pwl(time, [join $points {, }])"
}
