# Ones fraction and hd statistics of the eval and pair runs
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root bench ones.tcl]
set cases [file join $root tests cases eval]
source $script

# Run the script on one fixture set and return {exit-status output}
proc runOnes {case args} {
    global script cases
    set command [list [info nameofexecutable] $script [file join $cases $case] {*}$args]
    set channel [open |[concat $command {2>@1}] r]
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error "ones.tcl did not finish: $message"
        }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

# Exit status and whether the failure line names the folder and holds the text
proc rejects {case text args} {
    global cases
    lassign [runOnes $case -samples 3 {*}$args] status output
    set line [lindex [regexp -all -inline -line {^ones failed: .*$} $output] end]
    list $status [string match "*[file join $cases $case]*" $line] [string match "*$text*" $line]
}

# Build a response from the bits set to 1
proc bitsWith {indices} {
    set bits [string repeat 0 64]
    foreach index $indices { set bits [string replace $bits $index $index 1] }
    return $bits
}

# Swap a namespace variable for one test
proc withLimit {name value script} {
    set saved [set ones::$name]
    set ones::$name $value
    set status [catch {uplevel 1 $script} result options]
    set ones::$name $saved
    return -options $options $result
}

set full [string repeat 1 64]
set half [string repeat 01 32]

puts "ones: responses and figures"

test ones-response-good {a response of 64 bits is read among other lines} {
    ones::response "ran eval.sp in 6.2 s\nresponse $half\nones_fraction = 0.5\n" response
} $half

test ones-response-short {a response of 63 characters fails} -body {
    ones::response "response [string range $half 0 62]" response
} -returnCodes error -result {response has 63 characters, expected 64}

test ones-response-long {a response of 65 characters fails} -body {
    ones::response "response ${half}1" response
} -returnCodes error -result {response has 65 characters, expected 64}

test ones-response-garbled {a response with a 2 fails} -body {
    ones::response "response [string replace $half 5 5 2]" response
} -returnCodes error -match glob -result {response holds a character other than 0 and 1*}

test ones-response-missing {a log without a response line fails} -body {
    ones::response "ran eval.sp in 6.2 s\nones_fraction = 0.5\n" response
} -returnCodes error -result {no response line}

test ones-response-twice {two response lines fail, equal or not} -body {
    list [catch {ones::response "response $half\nresponse $half" response} first] $first \
        [catch {ones::response "response $half\nresponse $full" response} second] $second
} -result {1 {2 response lines} 1 {2 response lines}}

test ones-response-fields {a response line with a third field fails} -body {
    ones::response "response $half $half" response
} -returnCodes error -match glob -result {response line is not*}

test ones-response-words {response_a and response_b are not read as response} {
    set text "response_a $full\nresponse $half\nresponse_b [string repeat 0 64]"
    list [ones::response $text response] [ones::response $text response_a] \
        [ones::count [ones::response $text response_b]]
} [list $half $full 0]

test ones-figure-good {a figure is read among others} {
    ones::figure "cycle_ns = 2.5\nones_fraction = 0.515625\nenergy_fj = 40" ones_fraction
} 0.515625

test ones-figure-missing {a missing figure fails} -body {
    ones::figure "cycle_ns = 2.5" ones_fraction
} -returnCodes error -result {no ones_fraction figure}

test ones-figure-garbled {a figure that is not a number fails} -body {
    list [catch {ones::figure "ones_fraction = 0.5x" ones_fraction} first] $first \
        [catch {ones::figure "ones_fraction = nan" ones_fraction} second] $second \
        [catch {ones::figure "ones_fraction = Inf" ones_fraction} third] $third \
        [catch {ones::figure "ones_fraction =" ones_fraction} fourth] $fourth
} -result {1 {ones_fraction is not a number: '0.5x'} 1 {ones_fraction is not a number: 'nan'} 1 {ones_fraction is not a number: 'Inf'} 1 {ones_fraction is not a number: ''}}

test ones-figure-twice {two lines of one figure fail} -body {
    ones::figure "hd_percent = 50\nhd_percent = 50" hd_percent
} -returnCodes error -result {2 hd_percent figures}

test ones-counts {ones and differing positions are counted} {
    list [ones::count $half] [ones::count $full] [ones::differ $half $full] \
        [ones::differ $full $half] [ones::differ $half $half]
} {32 64 32 32 0}

puts "ones: printed figures against counts"

test ones-agree-exact {exact figures agree with their counts} {
    ones::agree ones_fraction 0.515625 33 64
    ones::agree hd_percent 51.5625 33 0.64
    ones::agree hd_percent 0 0 0.64
} {}

test ones-agree-count {a figure one count high or low fails} -body {
    list [catch {ones::agree ones_fraction 0.53125 33 64} high] $high \
        [catch {ones::agree ones_fraction 0.5 33 64} low] $low
} -result {1 {ones_fraction = 0.53125 gives 34 counts, the responses hold 33} 1 {ones_fraction = 0.5 gives 32 counts, the responses hold 33}}

test ones-agree-hd {an hd one count high or low fails} -body {
    list [catch {ones::agree hd_percent 53.125 33 0.64}] [catch {ones::agree hd_percent 50 33 0.64}]
} -result {1 1}

test ones-agree-tolerance {a figure just inside the count tolerance passes, one just past fails} -body {
    set step $ones::countTolerance
    list [catch {ones::agree ones_fraction [expr {(33 + 0.9 * $step) / 64}] 33 64}] \
        [catch {ones::agree ones_fraction [expr {(33 - 0.9 * $step) / 64}] 33 64}] \
        [catch {ones::agree ones_fraction [expr {(33 + 1.1 * $step) / 64}] 33 64}] \
        [catch {ones::agree ones_fraction [expr {(33 - 1.1 * $step) / 64}] 33 64}]
} -result {0 0 1 1}

puts "ones: bit groups and statistics"

test ones-indices {bit index is 8 row + column} {
    list [ones::indices column 3] [ones::indices row 2] \
        [llength [ones::indices mirrored]] [llength [ones::indices unmirrored]] \
        [lrange [ones::indices mirrored] 0 4] [lrange [ones::indices unmirrored] 0 4]
} {{3 11 19 27 35 43 51 59} {16 17 18 19 20 21 22 23} 32 32 {1 3 5 7 9} {0 2 4 6 8}}

test ones-indices-edge {the edge group holds columns 0 and 7 and the inner group the rest} {
    list [llength [ones::indices edge]] [llength [ones::indices inner]] \
        [lrange [ones::indices edge] 0 3] [lrange [ones::indices inner] 0 6]
} {16 48 {0 7 8 15} {1 2 3 4 5 6 9}}

test ones-indices-unknown {an unknown bit group fails} -body {
    ones::indices diagonal
} -returnCodes error -result {unknown bit group 'diagonal'}

test ones-standard-error {standard error uses n - 1} {
    list [format %.6f [ones::standardError {1 2 3 4}]] [ones::standardError {0.5 0.5 0.5}]
} {0.645497 0.0}

test ones-standard-error-one {a standard error of one sample fails} -body {
    ones::standardError {0.5}
} -returnCodes error -result {a standard error needs at least two samples, not 1}

test ones-units {distances over no spread} {
    list [ones::units 0.0 0.0] [ones::units 0.1 0.0] [ones::units -0.1 0.0] [ones::units 0.3 0.1]
} {0.0 Inf -Inf 2.9999999999999996}

test ones-tables-mirrored {ones in the mirrored or unmirrored columns only, in both orders} {
    set odd [bitsWith [ones::indices mirrored]]
    set even [bitsWith [ones::indices unmirrored]]
    set result {}
    foreach responses [list [list $odd $odd $even] [list $even $even $odd]] {
        set tables [ones::tables $responses]
        lappend result [format %.4f [lindex [dict get $tables mirrored] 0]] \
            [format %.4f [lindex [dict get $tables unmirrored] 0]] \
            [format %.4f [lindex [dict get $tables difference] 0]] \
            [format %.4f [lindex [dict get $tables difference] 1]]
    }
    set result
} {0.6667 0.3333 0.3333 0.6667 0.3333 0.6667 -0.3333 0.6667}

test ones-tables-edge {ones in the edge or inner columns only, in both orders} {
    set outer [bitsWith [ones::indices edge]]
    set middle [bitsWith [ones::indices inner]]
    set result {}
    foreach responses [list [list $outer $outer $middle] [list $middle $middle $outer]] {
        set tables [ones::tables $responses]
        lappend result [format %.4f [lindex [dict get $tables edge] 0]] \
            [format %.4f [lindex [dict get $tables inner] 0]] \
            [format %.4f [lindex [dict get $tables edge_difference] 0]] \
            [format %.4f [lindex [dict get $tables edge_difference] 1]]
    }
    set result
} {0.6667 0.3333 0.3333 0.6667 0.3333 0.6667 -0.3333 0.6667}

test ones-tables-rows {a full row 0 shows in row 0 and in every column} {
    set tables [ones::tables [list [bitsWith {0 1 2 3 4 5 6 7}] [bitsWith {0 1 2 3 4 5 6 7}]]]
    set rows [dict get $tables row]
    set columns [dict get $tables column]
    list [dict get $rows 0] [dict get $rows 1] [lsort -unique [dict values $columns]] \
        [dict get $tables all]
} {{1.0 0.0} {0.0 0.0} {{0.125 0.0}} 0.125}

test ones-furthest {the entry furthest in its own standard errors is picked, in both orders} {
    set entries {2 {0.6 0.1} 5 {0.3 0.1}}
    set reversed {5 {0.3 0.1} 2 {0.6 0.1}}
    list [ones::furthest $entries 0.5] [ones::furthest $reversed 0.5] \
        [ones::furthest {2 {0.8 0.1} 5 {0.3 0.01}} 0.5] [ones::furthest {5 {0.3 0.01} 2 {0.8 0.1}} 0.5]
} {{5 -2.0} {5 -2.0} {5 -20.0} {5 -20.0}}

test ones-furthest-high {an entry above the mean is picked, in both orders} {
    list [lindex [ones::furthest {1 {0.9 0.1} 4 {0.45 0.1}} 0.5] 0] \
        [lindex [ones::furthest {4 {0.45 0.1} 1 {0.9 0.1}} 0.5] 0]
} {1 1}

puts "ones: hand check of hd_percent"

# Six responses of p = 0.5 give 2p(1-p) = 50 %
set evenPairs [list $half $full [string repeat 0 64] $half $half $half]

test ones-hd-expected {2p(1-p) comes from the ones of every response} {
    set check [ones::hdCheck {49 50 51} $evenPairs]
    set quarter [list [bitsWith {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}] [string repeat 0 64]]
    set low [ones::hdCheck {23 25 27} $quarter]
    list [dict get $check p] [dict get $check expected] [dict get $check units] \
        [dict get $low p] [dict get $low expected]
} {0.5 50.0 0.0 0.125 21.875}

test ones-hd-halved {an hd of half of 2p(1-p) fails} -body {
    ones::hdCheck {24 25 26} $evenPairs
} -returnCodes error -match glob -result {mean hd 25.0000 % is -43.30 standard errors from 2p(1-p) = 50.0000 %*}

test ones-hd-factor {an hd of p(1-p), half of 2p(1-p), fails} -body {
    set quarter [list [bitsWith {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}] [string repeat 0 64]]
    ones::hdCheck {10.9 10.9375 11} $quarter
} -returnCodes error -match glob -result {mean hd 10.9458 % is * standard errors from 2p(1-p) = 21.8750 %*}

# Steps of -0.4 -0.4 0.8 give a standard error of 0.4, so the means sit 3.9 and 4.1 se away
test ones-hd-limit {a mean hd just inside 4 se passes, one just past fails, on both sides} -body {
    set result {}
    foreach offset {1.56 -1.56 1.64 -1.64} {
        set values [lmap step {-0.4 -0.4 0.8} { expr {50 + $offset + $step} }]
        if {[catch {ones::hdCheck $values $evenPairs} check]} {
            lappend result fail
        } else {
            lappend result [format %.2f [dict get $check units]]
        }
    }
    set result
} -result {3.90 -3.90 fail fail}

test ones-hd-limit-variable {the limit is read from ones::hdLimit} -body {
    withLimit hdLimit 3.8 {
        catch {ones::hdCheck {51.16 51.16 52.36} $evenPairs}
    }
} -result 1

test ones-hd-no-spread {equal hd values away from 2p(1-p) fail, equal ones at 2p(1-p) pass} -body {
    list [catch {ones::hdCheck {40 40 40} $evenPairs}] [catch {ones::hdCheck {50 50 50} $evenPairs}]
} -result {1 0}

puts "ones: script on fixture sets"

test ones-script-good {the good set passes and its tables read right} {
    lassign [runOnes good -samples 3] status output
    set rows {}
    foreach name {unmirrored mirrored difference} {
        regexp -line "^$name\\s+(\\S+)\\s+(\\S+)" $output -> value error
        lappend rows $value
    }
    lassign $rows unmirrored mirrored difference
    list $status [expr {abs($mirrored - $unmirrored - $difference) < 2e-6}] \
        [regexp -line {^mean hd\s+49\.4792\s+2\.2703$} $output] \
        [regexp -line {^2p\(1-p\)\s+49\.9661\s+p 0\.486979$} $output] \
        [regexp -line {^3\s+0\.833333\s+0\.110240$} $output] \
        [regexp -line {^furthest column 3, 2\.83 se from 0\.520833$} $output]
} {0 1 1 1 1 1}

test ones-script-other-corner {a corner without run folders fails} {
    lassign [runOnes good -samples 3 -corner ff_hot] status output
    list $status [string match "*no run folder of corner ff_hot in [file join $cases good eval]*" $output]
} {1 1}

test ones-script-samples {one sample fewer or more than the folders fails} {
    list [rejects good "3 run folders of corner tt, expected 2" -samples 2] \
        [rejects good "3 run folders of corner tt, expected 4" -samples 4]
} {{1 1 1} {1 1 1}}

test ones-script-no-spec {a spec folder that does not exist fails} {
    lassign [runOnes nokit_spec -samples 3] status output
    list $status [string match "*no spec folder*nokit_spec*" $output]
} {1 1}

test ones-script-usage {a stray option or a sample count below 2 is a usage error} {
    list [lindex [runOnes good -rows 8] 0] [lindex [runOnes good -samples 1] 0] \
        [lindex [runOnes good -samples three] 0] [lindex [runOnes good -samples] 0]
} {2 2 2 2}

foreach {case text} {
    ones_off_by_one {ones_fraction = 0.5 gives 32 counts, the responses hold 31}
    response_short {response has 63 characters, expected 64}
    response_missing {no response line}
    response_twice {2 response lines}
    response_garbled {character other than 0 and 1}
    fraction_missing {no ones_fraction figure}
    fraction_garbled {ones_fraction is not a number: 'nan'}
    hd_off_by_one {hd_percent = 46.875 gives 30 counts, the responses hold 29}
    sample_missing {2 run folders of corner tt, expected 3, tt_sample_2 missing}
    sample_extra {4 run folders of corner tt, expected 3}
    sample_renamed {eval: tt_sample_2 missing}
    hd_halved {-13.86 standard errors}
    hd_high_past {4.16 standard errors}
    hd_low_past {-4.16 standard errors}
} {
    test ones-script-$case "the $case set fails and names its folder" [list rejects $case $text] {1 1 1}
}

test ones-script-inside {sets just inside 4 se pass on both sides} {
    set result {}
    foreach case {hd_high_inside hd_low_inside} {
        lassign [runOnes $case -samples 3] status output
        regexp -line {^difference\s+\S+\s+\S+\s+(\S+) se$} [lindex [split $output \n] end-1] -> units
        lappend result $status $units
    }
    set result
} {0 3.93 0 -3.93}

cleanupTests
