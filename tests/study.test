# Review studies
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases study]
set study [file join $root bench study]
file mkdir [file join $root build study-test]
configure -tmpdir [file join $root build study-test]
foreach script {study cell_point trim_coverage skew_step skew_noise flip_spread} {
    source [file join $study $script.tcl]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Run one study script and return {exit-status output}
proc runScript {name args} {
    global study
    set channel [open |[list [info nameofexecutable] [file join $study $name.tcl] {*}$args 2>@1] r]
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error "$name did not finish: $message"
        }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

proc sign {origin value} {
    expr {$value >= $origin ? 1 : -1}
}

puts "study: hand figures"

# 3.9 mV um over sqrt(0.5 um x 0.13 um)
test pelgrom-hand {pull-down sigma against the hand figure} {
    near [study::pelgrom 0.0039 0.5 0.13] 0.0152971 1e-5
} 1

test pelgrom-garbled {a garbled width fails} -body {
    study::pelgrom 0.0039 0.5u 0.13
} -returnCodes error -match glob -result {width is not a number*}

test pelgrom-zero {a zero length fails} -body {
    study::pelgrom 0.0039 0.5 0
} -returnCodes error -match glob -result {length must be positive*}

# sqrt(2 x 1.380649e-23 x 300.15 / 4.583e-15) = 1.3447 mV
test thermal-hand {differential kT/C noise against the hand figure} {
    near [study::thermal_sigma 4.582956e-15 27] 1.34479e-3 1e-4
} 1

test thermal-below-zero {a temperature below absolute zero fails} -body {
    study::thermal_sigma 4.6e-15 -274
} -returnCodes error -match glob -result {absolute temperature must be positive*}

# sqrt((3 x 4)^2 + (4 x 4)^2) / 2 = 10
test offset-terms {terms are summed in power and divided by g} {
    study::offset_sigma 2 {{3 4} {-4 4}}
} 10.0

test offset-empty {no terms fails} -body {
    study::offset_sigma 1e-4 {}
} -returnCodes error -result {no mismatch terms}

test offset-malformed {a term with three fields fails} -body {
    study::offset_sigma 1e-4 {{1 2 3}}
} -returnCodes error -match glob -result {mismatch term is not*}

test offset-negative-sigma {a negative sigma fails} -body {
    study::offset_sigma 1e-4 {{1e-5 -0.01}}
} -returnCodes error -match glob -result {negative sigma*}

puts "study: sweep coverage"

# Phi(4.5/20) - Phi(-6/20) = 0.58901 - 0.38209
test inside-hand {ratio 20 against the hand figure} {
    near [study::inside_probability 20 -6 4.5] 0.20692 1e-4
} 1

test inside-empty-sweep {low above high fails} -body {
    study::inside_probability 20 4.5 -6
} -returnCodes error -match glob -result {sweep is empty*}

test inside-zero-ratio {a zero ratio fails} -body {
    study::inside_probability 0 -6 4.5
} -returnCodes error -match glob -result {ratio must be positive*}

test normal-tails {tails past eight sigma are held, not an error} {
    list [expr {[study::normal_cdf 40] > 0.999999}] [expr {[study::normal_cdf -40] < 1e-14}]
} {1 1}

test none-hand {0.79^8} {
    near [study::none_inside 0.21 8] 0.151711 1e-5
} 1

test none-fractional-cells {a fractional cell count fails} -body {
    study::none_inside 0.21 7.5
} -returnCodes error -match glob -result {cells must be a whole number*}

test none-bad-probability {a probability above one fails} -body {
    study::none_inside 1.2 8
} -returnCodes error -match glob -result {inside probability is not a probability*}

# 0.5^2 equals 0.25, which is not below a limit of 0.25
test needed-at-limit {exactly at the limit needs one more cell} {
    study::cells_needed 0.5 0.25
} 3

test needed-just-past-limit {just above the limit} {
    study::cells_needed 0.5 0.2500001
} 2

test needed-zero-limit {a zero limit fails} -body {
    study::cells_needed 0.5 0
} -returnCodes error -result {limit must be above zero}

test needed-exhausted {a limit out of reach fails} -body {
    study::cells_needed 1e-9 1e-3 100
} -returnCodes error -result {more than 100 cells are needed}

test coverage-ratio-20 {the case's figures at ratio 20} {
    set figures [study::coverage::figures 20 1.5 -4 3 8 1e-3]
    list [format %.3f [dict get $figures inside]] \
        [format %.3f [dict get $figures none_inside]] [dict get $figures cells_needed]
} {0.207 0.157 30}

test coverage-cell {the cell's own ratio from its balance point} {
    set ratio [study::coverage::cell_ratio [file join $cases point_tt.txt] sigma_meta]
    set figures [study::coverage::figures $ratio 1.5 -4 3 8 1e-3]
    list [format %.2f $ratio] [format %.3f [dict get $figures inside]] \
        [format %.4f [dict get $figures none_inside]] [dict get $figures cells_needed]
} {8.93 0.442 0.0094 12}

test coverage-garbled {a garbled offset fails} -body {
    study::coverage::cell_ratio [file join $cases point_garbled.txt] sigma_meta
} -returnCodes error -match glob -result {figure offset_sigma * is not a number*}

test coverage-missing-figure {a missing offset fails} -body {
    study::coverage::cell_ratio [file join $cases point_missing.txt] sigma_meta
} -returnCodes error -match glob -result {figure offset_sigma missing*}

test coverage-missing-file {a missing file fails} -body {
    study::coverage::cell_ratio [file join $cases no_such_point.txt] sigma_meta
} -returnCodes error -match glob -result {figure file missing*}

test coverage-reference {an unknown noise reference fails} -body {
    study::coverage::cell_ratio [file join $cases point_tt.txt] sigma_guess
} -returnCodes error -result {unknown noise reference 'sigma_guess'}

test coverage-fractional-code {a fractional code fails} -body {
    study::coverage::figures 9 1.5 -4.5 3 8 1e-3
} -returnCodes error -match glob -result {low_code must be a whole code*}

test coverage-script {the script prints its figures and fails on a missing file} {
    set good [runScript trim_coverage -ratio 20]
    set bad [runScript trim_coverage -point [file join $cases no_such_point.txt]]
    list [lindex $good 0] [regexp {cells_needed = 30} [lindex $good 1]] [lindex $bad 0]
} {0 1 1}

puts "study: decisions, bisection and parsing"

test decision-just-past {just past the threshold in both senses} {
    list [study::decision 0.6000001 0.6] [study::decision -0.6000001 0.6]
} {1 -1}

test decision-unresolved {just inside the threshold fails} -body {
    study::decision 0.5999999 0.6
} -returnCodes error -match glob -result {pair unresolved*}

test decision-garbled {a garbled difference fails} -body {
    study::decision 1.2V 0.6
} -returnCodes error -match glob -result {pair difference is not a number*}

test bisect-rising {a rising sign change} {
    near [study::bisect {sign 0.3} 0 1 30] 0.3 1e-6
} 1

test bisect-falling {a falling sign change} {
    near [study::bisect {apply {{value} {expr {$value < 0.3 ? 1 : -1}}}} 0 1 30] 0.3 1e-6
} 1

test bisect-no-change {no sign change fails} -body {
    study::bisect {sign 2} 0 1 10
} -returnCodes error -match glob -result {no sign change*}

test parse-first {the first of repeated figures is kept} {
    study::parse_figures "c_node = 4.5e-15\nc_node = 1\nG_NODE = 9.2e-05" {c_node g_node}
} {c_node 4.5e-15 g_node 9.2e-05}

test parse-garbled {a garbled figure fails} -body {
    study::parse_figures "c_node = 4.5e-15fF" c_node
} -returnCodes error -match glob -result {figure c_node in text is not a number*}

test parse-missing {a missing figure fails} -body {
    study::parse_figures "c_node = 4.5e-15" {c_node tau}
} -returnCodes error -result {figure tau missing in text}

test parse-nan {a figure that is not finite fails} -body {
    study::number tau NaN
} -returnCodes error -match glob -result {tau is not*}

test series-count {a short series fails} -body {
    study::series "eval_difference = 1.2\neval_difference = -1.2" eval_difference 3
} -returnCodes error -result {expected 3 values of eval_difference, found 2}

test series-garbled {a garbled value in a series fails} -body {
    study::series "eval_difference = 1.2\neval_difference = oops" eval_difference 2
} -returnCodes error -match glob -result {eval_difference is not a number*}

test kit-mismatch {the kit's coefficients are read} -body {
    set values [study::point::kit_mismatch [file join $env(PDK_ROOT) ihp-sg13g2 \
        libs.tech ngspice models sg13g2_moslv_mismatch.lib]]
    list [dict get $values nmos delvto] [dict get $values pmos delvto]
} -result {0.0039 0.0022}

test kit-mismatch-cut {a library without the pmos lines fails} -body {
    study::point::kit_mismatch [file join $cases mismatch_cut.lib]
} -returnCodes error -match glob -result {sg13g2_lv_pmos_delvto_mm not found*}

puts "study: noise fit"

test density-hand {node density is 2 g C sigma^2} {
    near [study::noisy::node_density 9.2e-5 4.58e-15 1.7e-3] [expr {2 * 9.2e-5 * 4.58e-15 * 1.7e-3 ** 2}] 1e-12
} 1

test amplitude-step {a step just inside tau/3 passes, just past fails} -body {
    list [near [study::noisy::amplitude 2e-24 5e-12 15.1e-12] [expr {sqrt(2e-24 / 1e-11)}] 1e-12] \
        [catch {study::noisy::amplitude 2e-24 5e-12 14.9e-12}]
} -result {1 1}

# Counts at the expected probabilities of a probit with sigma 2 and centre 1
test fit-known {the fit recovers a known probit in either point order} {
    set points {}
    foreach current {-3 -1 1 3 5} {
        set chance [study::normal_cdf [expr {($current - 1.0) / 2.0}]]
        lappend points [list $current [expr {round(1000 * $chance)}] 1000]
    }
    set forward [study::noisy::fit $points 1.5]
    set backward [study::noisy::fit [lreverse $points] 1.5]
    list [near [lindex $forward 1] 2.0 0.01] [near [lindex $forward 0] 1.0 0.01] \
        [expr {$forward eq $backward}]
} {1 1 1}

test fit-no-crossing {counts of none and all only fail} -body {
    study::noisy::fit {{-1 0 40} {1 40 40}} 1.0
} -returnCodes error -result {no level gives an in-between count}

test fit-bad-count {more ones than evaluations fails} -body {
    study::noisy::fit {{0 41 40}} 1.0
} -returnCodes error -match glob -result {bad count*}

test mean-sigma {sample mean and sigma} {
    study::skew::mean_sigma {1 2 3 4}
} [list 2.5 [expr {sqrt(5.0 / 3.0)}]]

test mean-sigma-one {one value fails} -body {
    study::skew::mean_sigma {1}
} -returnCodes error -result {need two values or more for a sigma}

test gaussian-seeded {the noise samples repeat with their seed} {
    expr {srand(5)}
    set first [study::noisy::gaussian 4]
    expr {srand(5)}
    expr {$first eq [study::noisy::gaussian 4]}
} 1

test noisy-missing-skew {the noisy run fails without the step figures} -body {
    study::noisy::run tt [makeDirectory noisy] ihp-sg13g2 \
        [file join $cases point_tt.txt] [file join $cases no_such_skew.txt]
} -returnCodes error -match glob -result {figure file missing*}

puts "study: flip currents"

test correlation-signs {full correlation in both senses} {
    list [format %.6f [study::flip::correlation {1 2 3 5} {2 4 6 10}]] \
        [format %.6f [study::flip::correlation {1 2 3 5} {-2 -4 -6 -10}]]
} {1.000000 -1.000000}

test correlation-lengths {unequal lengths fail} -body {
    study::flip::correlation {1 2 3} {1 2}
} -returnCodes error -match glob -result {correlation needs two lists*}

test correlation-constant {a constant list fails} -body {
    study::flip::correlation {1 1 1} {1 2 3}
} -returnCodes error -result {correlation of a constant list}

test flip-same-order {both decks hold the sample cells in one order} {
    set order {}
    foreach deck [list [study::flip::static_deck tt 1 0.55 5] \
            [study::flip::evaluation_deck tt 1 {0 0 0 0 0}]] {
        lappend order [regexp -all -inline -line {^X1\S*} $deck]
    }
    list [expr {[lindex $order 0] eq [lindex $order 1]}] [llength [lindex $order 0]] \
        [regexp -line {^\.lib cornerMOSlv\.lib mos_tt_mismatch$} $deck]
} {1 5 1}

# Stand-in decisions, each cell flipping at its own current
proc fakeDecisions {targets corner folder kit seed currents args} {
    set signs {}
    foreach current $currents target $targets {
        lappend signs [expr {$current >= $target ? 1 : -1}]
    }
    return $signs
}

test flip-bisect-all {every cell is bisected to its own current} -setup {
    rename study::flip::decisions realDecisions
    interp alias {} study::flip::decisions {} fakeDecisions {1e-7 -2.5e-6 3e-6}
} -body {
    set found [study::flip::bisect_all tt . ihp-sg13g2 1 3]
    set close 1
    foreach value $found target {1e-7 -2.5e-6 3e-6} {
        if {abs($value - $target) > 1e-11} {
            set close 0
        }
    }
    set close
} -cleanup {
    interp alias {} study::flip::decisions {}
    rename realDecisions study::flip::decisions
} -result 1

test flip-bisect-out-of-range {a cell flipping past the range fails} -setup {
    rename study::flip::decisions realDecisions
    interp alias {} study::flip::decisions {} fakeDecisions {1e-7 5e-6}
} -body {
    study::flip::bisect_all tt . ihp-sg13g2 1 2
} -cleanup {
    interp alias {} study::flip::decisions {}
    rename realDecisions study::flip::decisions
} -returnCodes error -result {sample 1 does not change its decision within 4e-6 A}

# Stand-in bisection, the base cell at 1 nA and cell k at k nA above it
proc fakeBisect {corner folder kit seed count args} {
    set flips {}
    for {set index 0} {$index < $count} {incr index} {
        lappend flips [expr {1e-9 + $index * 1e-9}]
    }
    return $flips
}

test flip-weights {weights are each cell's shift over the step} -setup {
    rename study::flip::bisect_all realBisect
    interp alias {} study::flip::bisect_all {} fakeBisect
} -body {
    set weights [study::flip::weights tt . ihp-sg13g2 5e-3]
    list [dict size $weights] [format %.3g [dict get $weights xpair.xnq]] \
        [format %.3g [dict get $weights xprqb]]
} -cleanup {
    interp alias {} study::flip::bisect_all {}
    rename realBisect study::flip::bisect_all
} -result {12 2e-07 2.4e-06}

test coverage-flip {ratio in the decision's terms from the case files} {
    list [format %.2f [study::coverage::flip_ratio [file join $cases flip_tt.txt] \
            [file join $cases point_tt.txt] [file join $cases noise_tt.txt] sigma_meta]] \
        [format %.2f [study::coverage::flip_ratio [file join $cases flip_tt.txt] \
            [file join $cases point_tt.txt] [file join $cases noise_tt.txt] sigma_fit]]
} {4.41 6.51}

test coverage-flip-missing {a missing noise file fails} -body {
    study::coverage::flip_ratio [file join $cases flip_tt.txt] \
        [file join $cases point_tt.txt] [file join $cases no_such_noise.txt] sigma_fit
} -returnCodes error -match glob -result {figure file missing*}

puts "study: ngspice runs"

test point-run {the balance point matches the committed case} -body {
    set folder [makeDirectory point]
    lassign [runScript cell_point -out $folder] status output
    set fresh [study::read_figures [file join $folder tt point.txt] \
        {balance c_node g_node sigma_meta offset_sigma}]
    set stored [study::read_figures [file join $cases point_tt.txt] \
        {balance c_node g_node sigma_meta offset_sigma}]
    set same 1
    dict for {name value} $stored {
        if {![near [dict get $fresh $name] $value 1e-4]} {
            set same 0
        }
    }
    list $status $same
} -result {0 1}

test point-nokit {a kit that is not there fails} -body {
    lindex [runScript cell_point -out [makeDirectory nokit] -kit nokit] 0
} -result 1

test point-no-root {a missing PDK_ROOT fails} -body {
    set saved [array get env PDK_ROOT]
    unset -nocomplain env(PDK_ROOT)
    set result [lindex [runScript cell_point -out [makeDirectory noroot]] 0]
    array set env $saved
    set result
} -result 1

test balance-just-inside {just inside 1 mV in both orders} {
    list [format %.5f [study::point::balance 0.5 0.5009]] \
        [format %.5f [study::point::balance 0.5009 0.5]]
} {0.50045 0.50045}

test balance-just-past {just past 1 mV in both orders fails} -body {
    list [catch {study::point::balance 0.5 0.5010001}] [catch {study::point::balance 0.5010001 0.5}]
} -result {1 1}

test balance-garbled {a garbled node voltage fails} -body {
    study::point::balance 0.55V 0.55
} -returnCodes error -match glob -result {v(q) is not a number*}

cleanupTests
