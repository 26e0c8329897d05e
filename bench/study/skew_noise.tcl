#!/usr/bin/env tclsh
# Noisy evaluations around the skew step

source [file join [file dirname [info script]] study.tcl]
source [file join [file dirname [info script]] skew_step.tcl]

namespace eval study::noisy {
    variable evaluations 80
    variable levels {-1.5 -0.75 0 0.75 1.5}
    variable noise_step 5e-12
    variable stop_time 1.5e-9
}

# White current noise of one node, one-sided, from the .noise variance
proc study::noisy::node_density {conductance capacitance sigma} {
    study::positive conductance $conductance
    study::positive capacitance $capacitance
    study::positive sigma $sigma
    return [expr {2.0 * $conductance * $capacitance * $sigma ** 2}]
}

# Gaussian samples from a seeded generator of this interpreter
proc study::noisy::gaussian {count} {
    set values {}
    while {[llength $values] < $count} {
        set first [expr {rand()}]
        set second [expr {rand()}]
        if {$first <= 0.0} {
            continue
        }
        set radius [expr {sqrt(-2.0 * log($first))}]
        lappend values [expr {$radius * cos(6.283185307179586 * $second)}] \
            [expr {$radius * sin(6.283185307179586 * $second)}]
    }
    return [lrange $values 0 [expr {$count - 1}]]
}

# White noise current as a linearly interpolated series, as trnoise makes it
proc study::noisy::noise_source {name node amplitude} {
    variable noise_step
    variable stop_time
    set count [expr {int(ceil($stop_time / $noise_step)) + 1}]
    set points {}
    set index 0
    foreach value [gaussian $count] {
        lappend points [format %.4g [expr {$index * $noise_step}]] \
            [format %.5g [expr {$amplitude * $value}]]
        incr index
    }
    return "$name 0 $node pwl([join $points { }])"
}

# Every evaluation is its own cell instance in one transient. This ngspice
# fills its trnoise pool from the process id at start-up, and neither set
# rndseed nor .option seed fixes it, so the samples are drawn here instead.
# Sample amplitude of white noise, with the step held to tau/3
proc study::noisy::amplitude {density step tau} {
    study::positive density $density
    study::positive "noise step" $step
    study::positive tau $tau
    if {$step > $tau / 3.0} {
        error "noise step $step is above tau/3 ([expr {$tau / 3.0}])"
    }
    return [expr {sqrt($density / (2.0 * $step))}]
}

proc study::noisy::deck {corner seed current amplitude loads} {
    variable evaluations
    variable noise_step
    variable stop_time
    set vdd [lindex [study::corner $corner] 1]
    expr {srand($seed)}
    set body [list "VR r 0 pulse($vdd 0 50p 30p 30p 10n 20n)"]
    set control [list "tran $noise_step $stop_time" "let last = length(time) - 1"]
    for {set index 0} {$index < $evaluations} {incr index} {
        if {$index == 0} {
            set q q
            set qb qb
        } else {
            set q q$index
            set qb qb$index
            lappend body "X1_$index $q $qb r wl bl blb vdd 0 puf_bitcell"
        }
        lappend body \
            "INULL$index 0 $q dc $current" \
            [noise_source IQN$index $q $amplitude] \
            [noise_source IQBN$index $qb $amplitude]
        foreach load $loads {
            lassign $load name geometry code
            lappend body [study::skew::load_line $name $geometry $code $q _$index]
        }
        lappend control \
            "let difference = v($q)\[last\] - v($qb)\[last\]" \
            "echo \"eval_difference = \$&difference\""
    }
    return [study::cell_deck "noisy skew evaluation" $corner \
        [join $body \n] [join $control \n] $seed]
}

proc study::noisy::ones {corner folder kit seed current amplitude loads} {
    variable evaluations
    set text [study::run_deck $folder noisy_$seed \
        [deck $corner $seed $current $amplitude $loads] $kit]
    set vdd [lindex [study::corner $corner] 1]
    set ones 0
    foreach difference [study::series $text eval_difference $evaluations] {
        if {[study::decision $difference [expr {$vdd / 2.0}]] > 0} {
            incr ones
        }
    }
    return $ones
}

proc study::noisy::log_likelihood {points centre sigma} {
    set sum 0.0
    foreach point $points {
        lassign $point current ones total
        set chance [study::normal_cdf [expr {($current - $centre) / $sigma}]]
        set chance [expr {min(max($chance, 1e-12), 1.0 - 1e-12)}]
        set sum [expr {$sum + $ones * log($chance) + ($total - $ones) * log(1.0 - $chance)}]
    }
    return $sum
}

# Maximum-likelihood probit fit of {current ones total} points on a grid
# that is refined around its best point a fixed number of times
proc study::noisy::fit {points scale} {
    study::positive scale $scale
    set crossing 0
    foreach point $points {
        if {[llength $point] != 3} {
            error "point is not {current ones total}: '$point'"
        }
        lassign $point current ones total
        study::number current $current
        if {![string is integer -strict $ones] || ![string is integer -strict $total]
                || $ones < 0 || $ones > $total || $total < 1} {
            error "bad count in point '$point'"
        }
        if {$ones > 0 && $ones < $total} {
            set crossing 1
        }
    }
    if {!$crossing} {
        error "no level gives an in-between count"
    }
    set centre 0.0
    set centre_span [expr {4.0 * $scale}]
    set log_sigma [expr {log($scale)}]
    set log_span 3.0
    for {set round 0} {$round < 6} {incr round} {
        set best -Inf
        for {set i -20} {$i <= 20} {incr i} {
            set trial_centre [expr {$centre + $i * $centre_span / 20.0}]
            for {set j -20} {$j <= 20} {incr j} {
                set trial_log [expr {$log_sigma + $j * $log_span / 20.0}]
                set value [log_likelihood $points $trial_centre [expr {exp($trial_log)}]]
                if {$value > $best} {
                    set best $value
                    set best_centre $trial_centre
                    set best_log $trial_log
                }
            }
        }
        set centre $best_centre
        set log_sigma $best_log
        set centre_span [expr {$centre_span / 5.0}]
        set log_span [expr {$log_span / 5.0}]
    }
    return [list $centre [expr {exp($log_sigma)}]]
}

proc study::noisy::run {corner folder kit point skew} {
    variable evaluations
    variable levels
    variable noise_step

    set cell [study::read_figures $point {c_node g_node sigma_meta tau}]
    set steps [study::read_figures $skew {null_w150_on null_w150_off null_none}]
    set conductance [dict get $cell g_node]
    set sigma [dict get $cell sigma_meta]
    set density [node_density $conductance [dict get $cell c_node] $sigma]
    set amplitude [amplitude $density $noise_step [dict get $cell tau]]
    set scale [expr {$conductance * $sigma}]
    set figures [dict create node_density $density amplitude $amplitude \
        sigma_current_plan $scale]

    # Probability of a one against a constant current into Q
    set points {}
    set seed 1
    set centre [dict get $steps null_none]
    foreach level $levels {
        set current [expr {$centre + $level * $scale}]
        puts "skew_noise: $evaluations evaluations at [format %.3g $current] A"
        set ones [ones $corner $folder $kit $seed $current $amplitude {}]
        dict set figures current_$seed $current
        dict set figures ones_$seed $ones
        lappend points [list $current $ones $evaluations]
        incr seed
    }
    lassign [fit $points $scale] fit_centre fit_sigma
    dict set figures fit_centre $fit_centre
    dict set figures sigma_current_fit $fit_sigma
    dict set figures sigma_fit [expr {$fit_sigma / $conductance}]
    dict set figures sigma_ratio [expr {$fit_sigma / $scale}]
    dict set figures step_single_noise [expr {abs([dict get $steps null_w150_on] \
        - [dict get $steps null_w150_off]) / $fit_sigma}]

    # The smallest switched load in its two states, between its nulls
    set vdd [lindex [study::corner $corner] 1]
    set middle [expr {([dict get $steps null_w150_on] + [dict get $steps null_w150_off]) / 2.0}]
    foreach {state code} [list on 0 off $vdd] {
        puts "skew_noise: $evaluations evaluations with the w150 load $state"
        set load [list w150 [dict get $study::skew::loads w150] $code]
        dict set figures ones_w150_$state \
            [ones $corner $folder $kit $seed $middle $amplitude [list $load]]
        incr seed
    }
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set options [study::options skew_noise $argv]
    set corner [dict get $options -corner]
    set folder [dict get $options -out]
    set kit [dict get $options -kit]
    set folder [file join $folder $corner]
    set start [clock milliseconds]
    if {[catch {
        study::noisy::run $corner $folder $kit [file join $folder point.txt] \
            [file join $folder skew.txt]
    } figures]} {
        puts stderr "skew_noise: $figures"
        exit 1
    }
    study::write_figures [file join $folder noise.txt] $figures
    dict for {name value} $figures {
        puts "$name = $value"
    }
    puts "skew_noise: wrote [file join $folder noise.txt] in\
        [expr {([clock milliseconds] - $start) / 1000.0}] s"
}
