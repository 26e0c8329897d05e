# Statistical model of the chapter
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root model chapter.tcl]
set checker [file join $root tests check model.py]
set cases [file join $root tests cases model]
source $script

# Failure text of every bad case, shared by both readers
set badCases {
    bad_constant_matrix {sigma_n 0 gives no finite SNR}
    bad_delta_negative {delta '-0.1' is negative}
    bad_empty_file {the case holds no matrix and no keys}
    bad_empty_row {evaluation 2 holds no cell}
    bad_equals {line 2: delta takes one value}
    bad_infinite {sigma_n '1e999' is not a finite number}
    bad_key_twice {line 3: key delta given twice}
    bad_key_with_matrix {key ai does not go with a matrix}
    bad_matrix_value {line 3: matrix takes no value}
    bad_missing_ai {missing key ai}
    bad_missing_delta {missing key delta}
    bad_missing_x {missing key x}
    bad_no_rows {the matrix holds no evaluation}
    bad_no_value {line 6: ap takes one value or more}
    bad_number {sigma_n '0.2x' is not a number}
    bad_probability_above {'1.5' is not a probability between 0 and 1}
    bad_probability_below {'-0.1' is not a probability between 0 and 1}
    bad_ragged_long {evaluation 3 holds 5 cells, evaluation 1 holds 4}
    bad_ragged_short {evaluation 3 holds 4 cells, evaluation 1 holds 5}
    bad_sigma_negative {sigma_n '-0.2' is negative}
    bad_sigma_zero {sigma_n 0 gives no finite SNR}
    bad_tie_without_spread {a_p = a_i with sigma_p 0 gives no finite SNR}
    bad_two_values {line 2: delta takes one value}
    bad_unparsed {line 3: unparsed line 'gain 3'}
    bad_value_decimal {evaluation 2 holds '1.0', not 0 or 1}
    bad_value_letter {evaluation 2 holds 'x', not 0 or 1}
    bad_value_two {evaluation 2 holds '2', not 0 or 1}
}
set goodCases {band normal points points_low predicted_above_first predicted_below_first skewed ties ties_low}

set matrixNames {N cells probabilities cell_variances noise_variance sigma_n mean_probability spread
    enrolled error_probability snr snr_min snr_max repeated regenerate selected predicted_error}
set pointNames {mean_probability spread enrolled error_probability snr snr_min snr_max
    regenerate selected predicted_error}

# Agreement at 1e-9 relative or 1e-12 absolute
proc agree {value expected} {
    expr {abs($value - $expected) <= max(1e-12, 1e-9 * max(abs($value), abs($expected)))}
}

proc agreeAll {values expected} {
    if {[llength $values] != [llength $expected]} {
        return 0
    }
    foreach value $values other $expected {
        if {![agree $value $other]} {
            return 0
        }
    }
    return 1
}

# Run one command and return {exit-status output}, output and errors merged
proc run {args} {
    set channel [open |[concat $args {2>@1}] r]
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error "[lindex $args 0] did not finish: $message"
        }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

proc runBoth {case} {
    global script checker cases
    set path [file join $cases $case.case]
    list [run [info nameofexecutable] $script $path] [run python3 $checker $path]
}

# Read name = values lines into a dictionary, failing on any other line
proc quantities {output} {
    set result {}
    foreach line [split [string trimright $output \n] \n] {
        if {![regexp {^(\w+) = (\S.*)$} $line -> name values]} {
            error "unparsed line '$line'"
        }
        if {[dict exists $result $name]} {
            error "$name printed twice"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "$name holds '$value'"
            }
        }
        dict set result $name $values
    }
    return $result
}

# Compare both readers on one good case and list every disagreement
proc compareCase {case names} {
    lassign [runBoth $case] tcl python
    lassign $tcl tclStatus tclOutput
    lassign $python pythonStatus pythonOutput
    if {$tclStatus != 0 || $pythonStatus != 0} {
        return [list "exit status $tclStatus and $pythonStatus" $tclOutput $pythonOutput]
    }
    set tclValues [quantities $tclOutput]
    set pythonValues [quantities $pythonOutput]
    set problems {}
    set names [list {*}$names]
    if {[dict keys $tclValues] ne $names} {
        lappend problems "chapter.tcl prints [dict keys $tclValues]"
    }
    if {[dict keys $pythonValues] ne $names} {
        lappend problems "model.py prints [dict keys $pythonValues]"
    }
    foreach name $names {
        if {[dict exists $tclValues $name] && [dict exists $pythonValues $name]
                && ![agreeAll [dict get $tclValues $name] [dict get $pythonValues $name]]} {
            lappend problems "$name: [dict get $tclValues $name] against [dict get $pythonValues $name]"
        }
    }
    return $problems
}

# Exit status of each reader, and whether each printed its failure line with the text
proc rejectCase {case text} {
    lassign [runBoth $case] tcl python
    lassign $tcl tclStatus tclOutput
    lassign $python pythonStatus pythonOutput
    list [expr {$tclStatus != 0}] \
        [regexp -line "^model failed: .*[regsub -all {\W} $text {\\&}]" $tclOutput] \
        [expr {$pythonStatus != 0}] \
        [regexp -line "^model check failed: .*[regsub -all {\W} $text {\\&}]" $pythonOutput]
}

set example {{0 1 1 0} {0 1 0 1}}

puts "model: tools of the cross-check"

test model-python {python3 with numpy and scipy is present} -body {
    lassign [run python3 -c "import numpy, scipy.stats; print('ok')"] status output
    list $status [string trim $output]
} -result {0 ok}

test model-case-files {the case folder holds the generator and exactly the listed cases} -body {
    set names [lmap path [glob -directory $cases *] { file tail $path }]
    set expected [list generate.tcl {*}[lmap case [concat $goodCases [dict keys $badCases]] { string cat $case .case }]]
    list [lsort $names] [expr {[lsort $names] eq [lsort $expected]}]
} -match glob -result {* 1}

test model-generated {the drawn cases equal a fresh run of their generator} -body {
    set folder [file join [temporaryDirectory] model_generated]
    file mkdir $folder
    lassign [run [info nameofexecutable] [file join $cases generate.tcl] $folder] status output
    set same {}
    foreach case {normal skewed} {
        set fresh [open [file join $folder $case.case]]
        set committed [open [file join $cases $case.case]]
        lappend same [expr {[read $fresh] eq [read $committed]}]
        close $fresh
        close $committed
    }
    file delete -force $folder
    list $status [regexp -all -line {^wrote } $output] $same
} -result {0 2 {1 1}}

puts "model: shape of a response matrix"

test model-shape-good {two evaluations of four cells} -body {
    model::shape $example
} -result {2 4}

test model-shape-empty {a matrix of no evaluation fails} -body {
    model::shape {}
} -returnCodes error -result {the matrix holds no evaluation}

test model-shape-no-cells {an evaluation of no cell fails, first or later} -body {
    list [catch {model::shape {{}}} first] $first [catch {model::shape {{0 1} {}}} second] $second
} -result {1 {evaluation 1 holds no cell} 1 {evaluation 2 holds no cell}}

test model-shape-ragged {a shorter or a longer evaluation fails} -body {
    list [catch {model::shape {{0 1 1} {0 1}}} shorter] $shorter \
        [catch {model::shape {{0 1} {0 1 1}}} longer] $longer
} -result {1 {evaluation 2 holds 2 cells, evaluation 1 holds 3} 1 {evaluation 2 holds 3 cells, evaluation 1 holds 2}}

test model-shape-values {every value other than exactly 0 or 1 fails} -body {
    lmap value {1.0 {} 2 x 01 -0 0.0} {
        catch {model::shape [list {0 1 1} [list 1 $value 0]]}
    }
} -result {1 1 1 1 1 1 1}

puts "model: enrolment statistics"

test model-probabilities {a_p of each cell (3.13)} -body {
    model::probabilities $example
} -result {0.0 1.0 0.5 0.5}

test model-cell-variances {sigma_n^2 of each cell (3.14)} -body {
    model::cell_variances $example
} -result {0.0 0.0 0.25 0.25}

test model-noise-variance {overall sigma_n^2 over W B N (3.15)} -body {
    model::noise_variance $example
} -result 0.125

test model-mean-probability {a_i is the mean of a_p (3.16)} -body {
    model::mean_probability {0.25 0.75 0.5 1}
} -result 0.625

test model-spread {sigma_i divides by W B, not W B - 1 (3.17)} -body {
    model::spread {0 1}
} -result 0.5

test model-mean-probability-bad {no a_p, or an a_p outside 0 to 1, fails} -body {
    list [catch {model::mean_probability {}} none] $none \
        [catch {model::mean_probability {0.5 1.5}} above] $above \
        [catch {model::mean_probability {0.5 010x}} garbled] $garbled
} -result {1 {no a_p value} 1 {a_p '1.5' is not a probability between 0 and 1} 1 {a_p '010x' is not a number}}

test model-leading-zero {a number with a leading zero is read as decimal} -body {
    model::mean_probability {00.5 0.50}
} -result 0.5

test model-enrolled {a_p above a_i enrols 1 and a_p = a_i enrols 0 (3.18)} -body {
    list [model::enrolled {0.3 0.5 0.7} 0.5] [model::enrolled {0 1} 0] [model::enrolled {0 1} 1]
} -result {{0 0 1} {0 1} {0 0}}

puts "model: error probability"

test model-error-hand-a {A for a_p 0.8, a_i 0.5, sigma_n 0.2 is Phi(-1.5) - Phi(-4) (3.20)} -body {
    agree [model::error_probability 0.8 0.5 0.2] 0.06677553002702495
} -result 1

test model-error-hand-b {B for a_p 0.3, a_i 0.5, sigma_n 0.2 is 1 - Phi(1) + Phi(-1.5) (3.21)} -body {
    agree [model::error_probability 0.3 0.5 0.2] 0.22546245520031516
} -result 1

test model-error-tie {a_p = a_i is taken as B, 0.5 + Phi(-2.5) at sigma_n 0.2} -body {
    agree [model::error_probability 0.5 0.5 0.2] 0.5062096653257762
} -result 1

test model-integral-point-mass {at sigma_n 0 the integral holds a_p from 0 up to a_i, ends included} -body {
    lmap ap {0 0.3 0.5 0.5000001 0.8 1} { model::integral $ap 0.5 0.0 }
} -result {1.0 1.0 1.0 0.0 0.0 0.0}

test model-error-point-mass {a cell that never changed has no error at sigma_n 0} -body {
    list [model::error_probability {0 0.3 0.5 0.8 1} 0.5 0] [model::error_probability {0 1} 0 0]
} -result {{0.0 0.0 0.0 0.0 0.0} {0.0 0.0}}

test model-error-cells {one sigma_n a cell gives the same as one common sigma_n} -body {
    set common [model::error_probability {0.8 0.3} 0.5 0.2]
    set cells [model::error_probability {0.8 0.3} 0.5 {0.2 0.2}]
    list [expr {$common eq $cells}] [agreeAll [model::error_probability {0.8 0.3} 0.5 {0.2 0}] \
        [list [lindex $common 0] 0.0]]
} -result {1 1}

test model-error-bad {a negative sigma_n, a probability outside 0 to 1 or a count mismatch fails} -body {
    list [catch {model::error_probability 0.8 0.5 -0.2} negative] $negative \
        [catch {model::error_probability 1.2 0.5 0.2} outside] $outside \
        [catch {model::error_probability 0.8 -0.1 0.2} mean] $mean \
        [catch {model::error_probability {0.8 0.3 0.4} 0.5 {0.2 0.2}} count] $count
} -result {1 {sigma_n '-0.2' is negative} 1 {a_p '1.2' is not a probability between 0 and 1} 1 {a_i '-0.1' is not a probability between 0 and 1} 1 {2 sigma_n values for 3 cells}}

puts "model: SNR"

test model-snr-hand {SNR of a_p 0.8 at a_i 0.5, sigma_p 0.15, sigma_n 0.2 is 10 log10 2.8125 (3.22)} -body {
    agree [model::snr 0.8 0.5 0.15 0.2] 4.4909253111941885
} -result 1

test model-snr-min {SNR at a_p = a_i is SNR_min, 20 log10 0.75 (3.23)} -body {
    list [agree [model::snr_min 0.15 0.2] -2.4987747321659985] \
        [agree [model::snr 0.5 0.5 0.15 0.2] [model::snr_min 0.15 0.2]]
} -result {1 1}

test model-snr-max {SNR_max equals the SNR of a_p 0 and 1 at a_i = 0.5 only (3.24)} -body {
    set half [model::snr_max 0.5 0.15 0.2]
    set low [model::snr_max 0.375 0.15 0.2]
    list [agree $half 8.333065152846988] [agreeAll [model::snr {0 1} 0.5 0.15 0.2] [list $half $half]] \
        [agree [lindex [model::snr 0 0.375 0.15 0.2] 0] $low] [agree [lindex [model::snr 1 0.375 0.15 0.2] 0] $low]
} -result {1 1 1 0}

test model-snr-case {SNR of the ties case against its hand value} -body {
    # a_p 0.5 0.25 0.75 0 1 give a_i 0.5 and sigma_i^2 = sigma_n^2 = 0.125, so a_p = 1 gives 10 log10 3
    set case [model::quantities [model::read_case [file join $cases ties.case]]]
    list [agree [lindex [dict get $case snr] end] 4.771212547196624] [agree [dict get $case snr_min] 0.0]
} -result {1 1}

test model-snr-bad {sigma_n 0, a negative sigma, or a zero ratio gives no SNR} -body {
    list [catch {model::snr 0.8 0.5 0.15 0} zero] $zero \
        [catch {model::snr_min 0.15 0} minimum] $minimum \
        [catch {model::snr_max 0.5 0.15 0} maximum] $maximum \
        [catch {model::snr 0.8 0.5 -0.15 0.2} negative] $negative \
        [catch {model::snr 0.5 0.5 0 0.2} tie] $tie \
        [catch {model::snr_min 0 0.2} spread] $spread
} -result {1 {sigma_n 0 gives no finite SNR} 1 {sigma_n 0 gives no finite SNR} 1 {sigma_n 0 gives no finite SNR} 1 {sigma_p '-0.15' is negative} 1 {a_p = a_i with sigma_p 0 gives no finite SNR} 1 {sigma_p 0 gives no finite SNR}}

puts "model: regeneration and selection"

test model-repeated {x is the column sums over N (3.25)} -body {
    model::repeated $example
} -result {0.0 1.0 0.5 0.5}

test model-regenerate {x below a_i gives 0, x = a_i and above give 1 (3.26)} -body {
    model::regenerate {0 0.25 0.5 0.75 1} 0.5
} -result {0 0 1 1 1}

test model-regenerate-tie {the tie regenerates 1 where the enrolment gives 0} -body {
    list [model::regenerate 0.5 0.5] [model::enrolled 0.5 0.5]
} -result {1 0}

test model-regenerate-one {x = 1 gives 1, also at a_i = 1} -body {
    list [model::regenerate 1 0.5] [model::regenerate 1 1] [model::regenerate 0.9999 1]
} -result {1 1 0}

test model-regenerate-bad {x outside 0 to 1 fails} -body {
    list [catch {model::regenerate 1.01 0.5}] [catch {model::regenerate -0.01 0.5}]
} -result {1 1}

test model-selected-edges {x exactly a_i -+ delta is not kept (3.27)} -body {
    list [model::selected {0.25 0.75} 0.5 0.25] [model::selected {0.2 0.8} 0.5 0.3]
} -result {{0 0} {0 0}}

test model-selected-outside {x just past either band edge is kept} -body {
    model::selected {0.2421875 0.7578125 0 1} 0.5 0.25
} -result {1 1 1 1}

test model-selected-inside {x just inside either band edge is not kept} -body {
    model::selected {0.2578125 0.7421875 0.5} 0.5 0.25
} -result {0 0 0}

test model-selected-empty-side {a band edge at 0 keeps nothing below it} -body {
    model::selected {0 0.5 0.5078125} 0.25 0.25
} -result {0 0 1}

test model-selected-bad {a negative delta fails} -body {
    model::selected 0.5 0.5 -0.1
} -returnCodes error -result {delta '-0.1' is negative}

puts "model: predicted error"

test model-predicted-orders {a_p above and below 0.5 give the same rate in either order} -body {
    list [agree [model::predicted_error {0.3 0.8}] 0.25] [agree [model::predicted_error {0.8 0.3}] 0.25]
} -result {1 1}

test model-predicted-sides {the smaller of a_p and 1 - a_p is taken on both sides} -body {
    list [agree [model::predicted_error {0.1 0.9}] 0.1] [model::predicted_error 0.5] [model::predicted_error {0 1}]
} -result {1 0.5 0.0}

test model-predicted-empty {no a_p fails} -body {
    model::predicted_error {}
} -returnCodes error -result {no a_p value}

puts "model: command line"

test model-usage {no case file is a usage error} -body {
    lindex [run [info nameofexecutable] $script] 0
} -result 2

test model-missing-file {a case file that does not exist fails in both readers} -body {
    set path [file join $cases nokit_missing.case]
    lassign [run [info nameofexecutable] $script $path] tclStatus tclOutput
    lassign [run python3 $checker $path] pythonStatus pythonOutput
    list $tclStatus [string match "model failed: cannot read*" $tclOutput] \
        $pythonStatus [string match "model check failed: cannot read*" $pythonOutput]
} -result {1 1 1 1}

puts "model: good cases against numpy and scipy"

foreach case $goodCases {
    set names [expr {[string match points* $case] || [string match predicted* $case] ? $pointNames : $matrixNames}]
    test model-case-$case "both readers agree on every quantity of $case" \
        [list compareCase $case $names] {}
}

puts "model: bad cases in both readers"

dict for {case text} $badCases {
    test model-$case "both readers fail on $case" [list rejectCase $case $text] {1 1 1 1}
}

cleanupTests
