# Offset sigma over Monte Carlo samples

package require math::statistics

namespace eval sigma {
    variable confidence 0.99
}

# Read the figures that one sample printed
proc sigma::figures {path} {
    if {![file readable $path]} { error "sample log $path is missing" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set figures [dict create]
    foreach line [split $text \n] {
        if {[string first = $line] < 0} continue
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]
                || ![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "unparsed line in $path: $line"
        }
        dict set figures $name [expr {double($value)}]
    }
    return $figures
}

# List the sample logs of a signoff sim folder
proc sigma::logs {folder} {
    if {![file isdirectory $folder]} { error "no folder $folder" }
    set paths [glob -nocomplain -directory $folder -type d *_sample_*]
    if {[llength $paths] == 0} { error "no sample in $folder" }
    lmap path [lsort -dictionary $paths] { file join $path command.log }
}

# Gather one figure from every sample
proc sigma::collect {paths name} {
    set values {}
    foreach path $paths {
        set figures [figures $path]
        if {![dict exists $figures $name]} { error "sample [file dirname $path] has no $name" }
        lappend values [dict get $figures $name]
    }
    return $values
}

proc sigma::mean {values} {
    if {[llength $values] == 0} { error "no values" }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Sample standard deviation, n - 1 in the denominator
proc sigma::deviation {values} {
    set count [llength $values]
    if {$count < 2} { error "a sigma needs at least two samples, not $count" }
    set average [mean $values]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + ($value - $average) ** 2}] }
    return [expr {sqrt($sum / ($count - 1))}]
}

# Invert the chi-square distribution by bisection
proc sigma::chisquare {freedom probability} {
    if {$probability <= 0 || $probability >= 1} { error "probability $probability is not inside (0, 1)" }
    set low 0.0
    set high [expr {$freedom + 20.0 * sqrt(2.0 * $freedom) + 20.0}]
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[math::statistics::cdf-chisquare $freedom $middle] < $probability} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Two-sided confidence interval of a sigma from n samples
proc sigma::interval {deviation count {confidence ""}} {
    if {$confidence eq ""} { set confidence $sigma::confidence }
    set freedom [expr {$count - 1}]
    set tail [expr {(1.0 - $confidence) / 2.0}]
    list [expr {$deviation * sqrt($freedom / [chisquare $freedom [expr {1.0 - $tail}]])}] \
         [expr {$deviation * sqrt($freedom / [chisquare $freedom $tail])}]
}

# Judge a hand figure against the interval
proc sigma::agrees {hand low high} {
    if {![string is double -strict $hand] || $hand <= 0} { error "hand figure $hand is not a positive number" }
    return [expr {$hand >= $low && $hand <= $high}]
}

proc sigma::main {argv} {
    set options [dict create -figure offset_mv -hand offset_hand_mv -noise noise_mv -samples 40]
    set arguments {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set word [lindex $argv $i]
        if {[dict exists $options $word]} {
            dict set options $word [lindex $argv [incr i]]
        } else {
            lappend arguments $word
        }
    }
    if {[llength $arguments] != 1} { error "usage: tclsh bench/sigma.tcl FOLDER ?-samples N?" }
    set paths [logs [lindex $arguments 0]]
    set expected [dict get $options -samples]
    if {[llength $paths] != $expected} { error "found [llength $paths] samples, expected $expected" }
    puts stderr "reading [llength $paths] samples"

    set offsets [collect $paths [dict get $options -figure]]
    set hand [mean [collect $paths [dict get $options -hand]]]
    set noise [mean [collect $paths [dict get $options -noise]]]
    set deviation [deviation $offsets]
    lassign [interval $deviation [llength $offsets]] low high
    set agrees [agrees $hand $low $high]

    puts "samples = [llength $offsets]"
    puts "offset_mean_mv = [format %.4g [mean $offsets]]"
    puts "offset_sigma_mv = [format %.4g $deviation]"
    puts "offset_sigma_low_mv = [format %.4g $low]"
    puts "offset_sigma_high_mv = [format %.4g $high]"
    puts "offset_hand_mv = [format %.4g $hand]"
    puts "offset_ratio = [format %.4g [expr {$deviation / $hand}]]"
    puts "hand_agrees = $agrees"
    puts "noise_mv = [format %.4g $noise]"
    puts "offset_to_noise = [format %.4g [expr {$deviation / $noise}]]"
    if {!$agrees} {
        puts stderr "the hand figure lies outside the [expr {$sigma::confidence * 100}] percent interval"
        exit 1
    }
}

if {[info script] eq $::argv0} {
    if {[catch {sigma::main $argv} message]} {
        puts stderr "sigma failed: $message"
        exit 1
    }
}
