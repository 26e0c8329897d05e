# Sizing, band check and series of the noise sources
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench noisesource.tcl]

# Round to a few digits for comparison
proc near {value digits} { format %.${digits}g $value }

# One-pole density of white current S behind a transfer R / (1 + j f / fp)
proc onePole {frequencies white flicker resistance pole} {
    lmap f $frequencies { expr {($white + $flicker / $f) * $resistance ** 2 / (1.0 + ($f / $pole) ** 2)} }
}

# Frequencies at 40 a decade
proc grid {start decades} {
    set frequencies {}
    for {set k 0} {$k <= 40 * $decades} {incr k} { lappend frequencies [expr {$start * 10 ** ($k / 40.0)}] }
    return $frequencies
}

puts "noisesource: band check"

test band-planned {the band from 1/1000 to 100 times the pole leaves 0.70 percent outside} {
    near [noisesource::band_check 1e6 1e11 1e9] 3
} 0.007

test band-hundredth {a band from 1/100 of the pole leaves 1.27 percent and fails} -body {
    noisesource::band_check 1e7 1e11 1e9
} -returnCodes error -match glob -result {*leaves 1.273 percent*}

test band-just-past {a band that leaves just over 1 percent fails} -body {
    noisesource::band_check 1e6 6.5e10 1e9
} -returnCodes error -match glob -result {*more than 1 percent*}

test band-just-inside {a band that leaves just under 1 percent passes} {
    expr {[noisesource::band_check 1e6 7e10 1e9] < 0.01}
} 1

test band-empty {an empty band fails} -body {
    noisesource::band_check 1e9 1e6 1e9
} -returnCodes error -match glob -result {*is empty*}

test band-garbled {a pole that is no number fails} -body {
    noisesource::band_check 1e6 1e11 nan
} -returnCodes error -match glob -result {*no number*}

puts "noisesource: pole and integral"

test pole-one {the pole of a one-pole transfer is found within 0.1 percent} {
    set frequencies [grid 1e5 7]
    set magnitudes [lmap f $frequencies { expr {1e4 / sqrt(1.0 + ($f / 3e9) ** 2)} }]
    near [expr {[noisesource::pole $frequencies $magnitudes] / 3e9}] 3
} 1

test pole-none {a transfer that never falls 3 dB fails} -body {
    noisesource::pole {1e6 1e7 1e8} {1.0 0.9 0.8}
} -returnCodes error -match glob -result {*never falls*}

test integral-hand {the white integral over the band matches R^2 S fp (atan(100) - atan(0.001))} {
    set frequencies [grid 1e5 8]
    set density [onePole $frequencies 1e-24 0.0 1e4 3e9]
    set hand [expr {1e-24 * 1e8 * 3e9 * (atan(100.0) - atan(0.001))}]
    near [expr {[noisesource::integrate $frequencies $density 3e6 3e11] / $hand}] 3
} 1

test integral-flicker {a 1/f density integrates to K ln(high / low)} {
    set frequencies [grid 1e3 4]
    set density [lmap f $frequencies { expr {2e-17 / $f} }]
    near [expr {[noisesource::integrate $frequencies $density 1e4 1e6] / (2e-17 * log(100.0))}] 6
} 1

test integral-outside {a band beyond the spectrum fails} -body {
    noisesource::integrate {1e6 1e7 1e8} {1 1 1} 1e5 1e8
} -returnCodes error -match glob -result {*outside the spectrum*}

test integral-negative {a negative density fails} -body {
    noisesource::integrate {1e6 1e7 1e8} {1 -1 1} 1e6 1e8
} -returnCodes error -match glob -result {*negative*}

test integral-order {frequencies that do not increase fail} -body {
    noisesource::integrate {1e6 1e8 1e7} {1 1 1} 1e6 1e7
} -returnCodes error -match glob -result {*does not increase*}

puts "noisesource: fit of the current density"

test fit-recovers {the fit returns the white and 1/f parts of a made-up density} {
    set frequencies [grid 1e6 4]
    set density [lmap f $frequencies { expr {1.6e-24 + 3.5e-17 / $f} }]
    lmap value [noisesource::fit $frequencies $density 1e6 1e10] { near $value 4 }
} {1.6e-24 3.5e-17}

test fit-white-only {a white density gives no flicker part} {
    set frequencies [grid 1e6 4]
    set density [lrepeat [llength $frequencies] 2e-24]
    lassign [noisesource::fit $frequencies $density 1e6 1e10] white flicker
    list [near $white 4] [expr {$flicker / 1e6 < 1e-9 * $white}]
} {2e-24 1}

test fit-few-points {a band with fewer than 3 points fails} -body {
    noisesource::fit {1e6 1e7 1e8} {1 1 1} 5e6 2e7
} -returnCodes error -match glob -result {*fewer than 3*}

test fit-rising {a density that rises with frequency gives a negative flicker part and fails} -body {
    set frequencies [grid 1e6 4]
    noisesource::fit $frequencies [lmap f $frequencies { expr {1e-24 + 1e-34 * $f} }] 1e6 1e10
} -returnCodes error -match glob -result {*negative*}

puts "noisesource: interpolation loss and amplitude"

# The second figures were computed with scipy.integrate.quad on the same integral
test loss-third {the loss at NT = tau/3 agrees with a scipy integral (0.86128)} {
    near [noisesource::loss [expr {1.0 / 3}]] 4
} 0.8613

test loss-one {the loss at NT = tau agrees with a scipy integral (0.66097)} {
    near [noisesource::loss 1.0] 4
} 0.661

test loss-small {the loss tends to 1 for a fine step} {
    expr {[noisesource::loss 0.01] > 0.99}
} 1

test loss-garbled {a step ratio of zero fails} -body {
    noisesource::loss 0
} -returnCodes error -match glob -result {*not positive*}

test amplitude-hand {the amplitude is sqrt(S / (2 NT) / loss)} {
    set hand [expr {sqrt(1e-24 / (2 * 18e-12) / [noisesource::loss [expr {18.0 / 54}]])}]
    near [expr {[noisesource::amplitude 1e-24 18e-12 54e-12] / $hand}] 6
} 1

test amplitude-white {the amplitude without loss would be sqrt(S / (2 NT)), 0.167 uA for 1e-24 at 18 ps} {
    near [expr {[noisesource::amplitude 1e-24 18e-12 54e-12] * sqrt([noisesource::loss [expr {18.0 / 54}]])}] 3
} 1.67e-07

test flicker-trnoise {the trnoise 1/f amplitude is sqrt(pi K)} {
    near [noisesource::flicker_amplitude 1e-17] 4
} 5.605e-09

puts "noisesource: repeatable series"

test series-repeats {one series drawn twice is identical} {
    expr {[noisesource::gaussian 3 5 17 50] eq [noisesource::gaussian 3 5 17 50]}
} 1

test series-seed {a second seed changes every value} {
    set first [noisesource::gaussian 3 5 17 50]
    set second [noisesource::gaussian 4 5 17 50]
    llength [lmap a $first b $second { if {$a == $b} { set a } else continue }]
} 0

test series-cell {neighbouring cells draw different first values} {
    set firsts [lmap cell {0 1 2 3} { lindex [noisesource::gaussian 1 1 $cell 1] 0 }]
    llength [lsort -unique -real $firsts]
} 4

test series-evaluation {neighbouring evaluations are uncorrelated} {
    set first [noisesource::gaussian 1 1 0 4000]
    set second [noisesource::gaussian 1 2 0 4000]
    set sum 0.0
    foreach a $first b $second { set sum [expr {$sum + $a * $b}] }
    expr {abs($sum / 4000) < 0.06}
} 1

test series-unit {the draws have unit variance within 3 percent} {
    set values [noisesource::gaussian 9 1 0 20000]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value * $value}] }
    expr {abs($sum / 20000 - 1.0) < 0.03}
} 1

test series-garbled {a seed that is no count fails} -body {
    noisesource::gaussian x 1 0 5
} -returnCodes error -match glob -result {*no count*}

test flicker-repeats {the 1/f current repeats under its seed and changes with it} {
    set times {0 1e-9 2e-9 5e-9}
    set first [noisesource::flicker 1 3 $times 1e-17 1e6 1e9]
    list [expr {$first eq [noisesource::flicker 1 3 $times 1e-17 1e6 1e9]}] \
        [expr {$first eq [noisesource::flicker 2 3 $times 1e-17 1e6 1e9]}]
} {1 0}

test flicker-prefix {the 1/f values at some times do not change when later times follow} {
    set short [noisesource::flicker 1 0 {0 1e-11 2e-11} 1.767e-17 2.95e6 2.95e9]
    set long [noisesource::flicker 1 0 {0 1e-11 2e-11 3e-11} 1.767e-17 2.95e6 2.95e9]
    expr {[lrange $long 0 2] eq $short}
} 1

test flicker-variance {the 1/f current carries K ln(10) per decade} {
    set times {}
    for {set k 0} {$k < 4000} {incr k} { lappend times [expr {$k * 1e-6}] }
    set sum 0.0
    for {set cell 0} {$cell < 4} {incr cell} {
        foreach value [noisesource::flicker 5 $cell $times 1e-17 1e6 1e8] { set sum [expr {$sum + $value ** 2}] }
    }
    set expected [expr {1e-17 * log(10.0) * 2 * 5 / 4.0}]
    expr {abs($sum / 16000 / $expected - 1.0) < 0.1}
} 1

test stretch-ends {a stretch starts and ends with flat zeros a step apart} {
    noisesource::stretch 1e-9 1e-10 {0.5}
} {pwl(time, 8.000000e-10, 0, 9.000000e-10, 0, 1.000000e-09, 5.00000e-01, 1.100000e-09, 0, 1.200000e-09, 0)}

test stretch-empty {an empty stretch fails} -body {
    noisesource::stretch 1e-9 1e-10 {}
} -returnCodes error -match glob -result {*one value*}

puts "noisesource: sizing of the latch bench"

source [file join $root bench latch.tcl]

# Write a wrdata file of one column
proc writeColumn {path frequencies values} {
    set handle [open $path w]
    foreach f $frequencies value $values { puts $handle "$f $value" }
    close $handle
}

test size-one-pole {the latch sizing recovers the white and 1/f parts behind a made-up pole} {
    set folder [makeDirectory size]
    set frequencies [grid 1e5 8]
    set magnitudes [lmap f $frequencies { expr {2e4 / sqrt(1.0 + ($f / 3e9) ** 2)} }]
    set output [onePole $frequencies 8e-25 1.8e-17 2e4 3e9]
    writeColumn [file join $folder transfer.txt] $frequencies $magnitudes
    writeColumn [file join $folder spectrum.txt] $frequencies [lmap value $output { expr {sqrt($value)} }]
    set source [latch::size 3e9 [file join $folder transfer.txt] [file join $folder spectrum.txt]]
    list [near [dict get $source white] 3] [near [dict get $source flicker] 3] [near [dict get $source outside] 3]
} {8e-25 1.8e-17 0.007}

test size-missing {a missing spectrum fails} -body {
    set folder [makeDirectory size]
    latch::size 3e9 [file join $folder transfer.txt] [file join $folder nothing.txt]
} -returnCodes error -match glob -result {*missing*}

cleanupTests
