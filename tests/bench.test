# Cell bench tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {spice cellnet offset latch cell sigma} {
    source [file join $root bench $file.tcl]
}
set cases [file join $root tests cases bench]
set scratch [makeDirectory bench_scratch]
puts "bench.test: cases in tests/cases/bench"

proc readCase {name} {
    set handle [open [file join $::cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

proc writeScratch {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Corners
puts "corners"
test corners-locked {the locked limits give the CI corners} {
    set corners [spice::corners]
    list [lsort [dict keys $corners]] [dict get $corners ss_cold process] \
        [dict get $corners ss_cold vdd] [dict get $corners ss_cold temp]
} {{ff_hot ss_cold tt} ss 1.08 -40}
test corners-missing {a missing limits file fails} -body {
    spice::corners [file join $scratch nothing.toml]
} -returnCodes error -match glob -result {couldn't open*}
test corners-none {a limits file without corners fails} -body {
    spice::corners [writeScratch nocorner.toml "kind = \"analog\"\nkit = \"nokit\"\n"]
} -returnCodes error -match glob -result {no corner in *}
test setup-corner {an unknown corner fails} -body {
    spice::setup [list -corner nokit -dir $scratch]
} -returnCodes error -result {unknown corner nokit}
test setup-option {an unknown option fails} -body {
    spice::setup {-speed fast}
} -returnCodes error -result {unknown option -speed}
test netlist-missing {a missing netlist fails} -body {
    spice::netlist_file $scratch [file join $scratch nothing.spice]
} -returnCodes error -match glob -result {netlist * is missing}
test header-seed {a seed selects the mismatch library} -body {
    set path [spice::header_file $scratch ss 1.08 -40 7]
    set handle [open $path]
    set text [read $handle]
    close $handle
    list [regexp {cornerMOSlv.lib mos_ss_mismatch} $text] [regexp {\.option seed=7} $text] \
        [regexp {\.param vdd=1.08} $text]
} -result {1 1 1}

# ngspice figures
puts "ngspice figures"
test figures-read {fig lines give numbers} {
    spice::figures "Circuit: x\nfig a 1.5\nfig b -2E-3\nNote: done\n" {a b}
} {a 1.5 b -0.002}
test figures-error {an ngspice error fails} -body {
    spice::figures "fig a 1\nError: no such vector q\n" a
} -returnCodes error -result {ngspice reported: Error: no such vector q}
test figures-measure {a failed measure fails} -body {
    spice::figures " meas tran t20 when u=20m cross=1 failed!\nfig t20\n" t20
} -returnCodes error -result {ngspice reported: meas tran t20 when u=20m cross=1 failed!}
test figures-optional {a failed optional measure leaves its figure out} {
    spice::figures " meas tran t20 when u=20m cross=1 failed!\nfig t20\nfig a 2\n" {a t20} t20
} {a 2.0}
test figures-nan {a figure that is nan fails} -body {
    spice::figures "fig a nan\n" a
} -returnCodes error -result {figure a has no number: 'nan'}
test figures-garbled {a figure that is no number fails} -body {
    spice::figures "fig a 1.2.3\n" a
} -returnCodes error -result {figure a has no number: '1.2.3'}
test figures-missing {a figure missing from the log fails} -body {
    spice::figures "fig a 1\n" {a b}
} -returnCodes error -result {figure b missing from the log}
test figures-aborted {an aborted analysis fails} -body {
    spice::figures "tran simulation(s) aborted\n" {}
} -returnCodes error -result {ngspice reported: tran simulation(s) aborted}
test report-number {a figure that is no number is not printed} -body {
    spice::report tau_ps {}
} -returnCodes error -result {figure tau_ps is not a number: }

# Waveform files
puts "waveform files"
set wave [writeScratch wave.txt " 0 0 0 5\n 1e-9 1 1e-9 3\n 2e-9 3 2e-9 1\n 3e-9 2 3e-9 4\n"]
test columns-read {wrdata columns give rows of time and values} {
    lindex [spice::columns $wave 2] 1
} {1e-9 1 3}
test columns-missing {a missing data file fails} -body {
    spice::columns [file join $scratch none.txt] 1
} -returnCodes error -match glob -result {data file * is missing}
test columns-count {a row with the wrong field count fails} -body {
    spice::columns [writeScratch short.txt " 0 1\n 1 2 3\n"] 1
} -returnCodes error -result {data line has 3 fields:  1 2 3}
test columns-garbled {a row that is no number fails} -body {
    spice::columns [writeScratch word.txt " 0 1\n 1 x\n"] 1
} -returnCodes error -result {data line is not numeric:  1 x}
test columns-short {a file with one row fails} -body {
    spice::columns [writeScratch one.txt " 0 1\n"] 1
} -returnCodes error -match glob -result {data file * holds fewer than two rows}
set rows [spice::columns $wave 2]
test at-between {a value between points is interpolated} {
    format %.4g [spice::at $rows 1 1.5e-9]
} 2
test at-outside {a time after the run fails} -body {
    spice::at $rows 1 4e-9
} -returnCodes error -match glob -result {time 4e-9 lies outside the run*}
test rise-found {a rising crossing is interpolated} {
    format %.3g [spice::rise_time $rows 1 2.0 0]
} 1.5e-09
test rise-after {a crossing before the start time is passed over} {
    format %.4g [spice::rise_time $rows 2 2.0 0.5e-9]
} 2.333e-09
test rise-none {no crossing gives an empty time} {
    spice::rise_time $rows 1 5.0 0
} {}
test peak-late {the peak is found late in the window} {
    spice::peak $rows 2 0.5e-9 3e-9
} 4
test peak-early {the peak is found early in the window} {
    spice::peak $rows 2 0 2e-9
} 5
test peak-empty {an empty window fails} -body {
    spice::peak $rows 1 1.2e-9 1.8e-9
} -returnCodes error -result {no point between 1.2e-9 and 1.8e-9}

# Netlist roles
puts "netlist roles"
test number-scales {SPICE scale suffixes convert} {
    lmap text {0.5u 95f 0.102p 1meg 3.0459e-16 2} { format %.4g [cellnet::number $text] }
} {5e-07 9.5e-14 1.02e-13 1e+06 3.046e-16 2}
test number-garbled {an unknown suffix fails} -body {
    cellnet::number 0.3x
} -returnCodes error -result {not a number: 0.3x}
test roles-schematic {the schematic gives a cell ratio of 1.67} {
    set roles [cellnet::roles [cellnet::devices [readCase cell_schematic.spice]]]
    list [format %.3f [cellnet::ratio $roles pulldown access]] [format %.3f [cellnet::ratio $roles upper access]] \
        [lmap device [dict get $roles Q upper] { dict get $device name }] \
        [lmap device [dict get $roles QB dummy] { dict get $device name }]
} {1.667 1.000 XPXQ XPAIR.XDQB}
test roles-flat {a flat netlist with split fingers gives the same ratio} {
    set roles [cellnet::roles [cellnet::devices [readCase cell_flat.spice]]]
    list [format %.3f [cellnet::ratio $roles pulldown access]] [llength [dict get $roles Q pulldown]] \
        [dict get [lindex [dict get $roles Q pulldown] 0] probe]
} {1.667 2 @n.xdut.x2.nsg13_lv_nmos}
test ratio-weak-q {a weaker Q side sets the cell ratio} {
    format %.3f [cellnet::ratio [cellnet::roles [cellnet::devices [readCase cell_weak_q.spice]]] pulldown access]
} 1.500
test ratio-weak-qb {a weaker QB side sets the cell ratio} {
    format %.3f [cellnet::ratio [cellnet::roles [cellnet::devices [readCase cell_weak_qb.spice]]] pulldown access]
} 1.500
test ratio-multiplier {a pull-down of two 0.25 um devices (m=2) counts as one of 0.5 um} {
    set roles [cellnet::roles [cellnet::devices [readCase cell_multiplier.spice]]]
    list [dict get [lindex [dict get $roles Q pulldown] 0] m] [format %.3f [cellnet::strength $roles Q pulldown]] \
        [format %.3f [cellnet::ratio $roles pulldown access]]
} {2.0 3.846 1.667}
test roles-missing {a cell without an access device fails} -body {
    cellnet::roles [cellnet::devices [readCase cell_no_access.spice]]
} -returnCodes error -result {side Q has no access device}
test roles-extra {a device outside the NOR cell fails} -body {
    cellnet::roles [cellnet::devices [readCase cell_extra.spice]]
} -returnCodes error -result {device XEXTRA has no place in the NOR cell}
test devices-garbled {a width that is no number fails} -body {
    cellnet::devices [readCase cell_garbled.spice]
} -returnCodes error -result {not a number: 0.3x}
test devices-ports {a cell with other ports fails} -body {
    cellnet::devices ".subckt puf_bitcell Q QB R WL BL BLB VDD\n.ends\n"
} -returnCodes error -result {cell puf_bitcell has ports 'Q QB R WL BL BLB VDD', not 'Q QB R WL BL BLB VDD VSS'}
test devices-open {an unclosed subcircuit fails} -body {
    cellnet::devices ".subckt puf_bitcell Q QB R WL BL BLB VDD VSS\nX1 Q QB VSS VSS sg13_lv_nmos w=1u l=1u\n"
} -returnCodes error -result {subcircuit puf_bitcell is not closed}
test devices-none {a netlist without the cell fails} -body {
    cellnet::devices "* empty\n"
} -returnCodes error -result {netlist has no subcircuit puf_bitcell}

# Metastable sweep
puts "metastable sweep"
proc line {offset slope {from -0.01} {to 0.01} {step 0.005}} {
    set rows {}
    for {set v $from} {$v <= $to + 1e-12} {set v [expr {$v + $step}]} {
        lappend rows [list $v [expr {$slope * ($v - $offset)}] [expr {0.55 + $v / 2}] [expr {0.55 - $v / 2}]]
    }
    return $rows
}
test crossing-found {the zero-current crossing and its slope are found} {
    set crossing [latch::crossing [line 0.0012 46e-6]]
    list [format %.4f [dict get $crossing offset]] [format %.3g [dict get $crossing slope]] \
        [format %.4f [dict get $crossing q]]
} {0.0012 4.6e-05 0.5506}
test crossing-none {a sweep with no crossing fails} -body {
    latch::crossing [line 0.05 46e-6]
} -returnCodes error -result {the source current crosses zero 0 times in the sweep}
test crossing-twice {a sweep that crosses twice fails} -body {
    latch::crossing {{-0.01 -1 0 0} {0 1 0 0} {0.01 -1 0 0} {0.02 -2 0 0}}
} -returnCodes error -result {the source current crosses zero 2 times in the sweep}
test crossing-edge {a sweep that ends on its crossing fails} -body {
    latch::crossing [line 0.01 46e-6]
} -returnCodes error -result {the sweep ends on its crossing, widen it}

# Operating point and hand offset
puts "hand offset"
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models sg13g2_moslv_mismatch.lib]
set devices [cellnet::devices [readCase cell_schematic.spice]]
set roles [cellnet::roles $devices]
set points [latch::points [readCase meta_tt.txt] $devices]
test kit-coefficients {the kit gives 3.9 and 2.2 mV um} {
    set coefficients [offset::coefficients $kit]
    list [dict get $coefficients nmos vt] [dict get $coefficients pmos vt] [dict get $coefficients nmos beta]
} {0.0039 0.0022 0.005}
test kit-missing {a missing mismatch file fails} -body {
    offset::coefficients [file join $scratch nokit.lib]
} -returnCodes error -match glob -result {mismatch file * is missing}
test kit-incomplete {a mismatch file without a pmos line fails} -body {
    set handle [open $kit]
    set text [read $handle]
    close $handle
    offset::coefficients [writeScratch partial.lib [string map {pmos_delvto nokit_delvto} $text]]
} -returnCodes error -match glob -result {no sg13g2_lv_pmos_delvto_mm in *}
test pelgrom-device {a 0.5/0.13 nmos has a 15.3 mV threshold sigma} {
    format %.2f [expr {[dict get [offset::sigmas [lindex $devices 0] [offset::coefficients $kit]] vt] * 1e3}]
} 15.30
test hand-tt {the tt operating point gives the hand offset} {
    set budget [offset::budget $roles $points [offset::coefficients $kit]]
    set terms [dict get $budget terms]
    lmap value [list [offset::total $terms] [offset::total $terms vt] [offset::total $terms vt pulldown] \
        [offset::pair $terms] [dict get $budget g]] { format %.4g [expr {$value * 1e3}] }
} {15.39 15.17 13.75 21.63 0.09204}
test hand-symmetric {a symmetric latch gives the root sum of its weighted terms} {
    # Each side has a pull-down of gm 60 uS and a stack that splits its node current in half
    set point {gm 60e-6 gds 4e-6 gmb 0 ids 5e-6}
    set stackUpper {gm 40e-6 gds 10e-6 gmb 0 ids 5e-6}
    set stackLower {gm 10e-6 gds 0 gmb 0 ids 5e-6}
    set off {gm 0 gds 0 gmb 0 ids 0}
    set simple [dict create]
    set flat [dict create]
    foreach side {Q QB} {
        foreach role {pulldown reset dummy access upper lower} {
            set name $side.$role
            set device [dict create name $name type nmos w 1e-6 l 1e-6 m 1 stack $side.stack]
            dict set simple $side $role [list $device]
            dict set flat $name [dict get {pulldown 1 reset 0 dummy 0 access 0 upper 2 lower 3} $role]
        }
    }
    set points [dict create]
    dict for {name kind} $flat {
        dict set points $name [lindex [list $off $point $stackUpper $stackLower] $kind]
    }
    # g = 60 + 40/2 - 4 = 76 uS, and the terms are 60, 20 and 5 uS times 3.9 mV on each side,
    # so sigma = sqrt(2 (3600 + 400 + 25)) 3.9 / 76 = 4.604 mV
    set coefficients {nmos {vt 0.0039 beta 0 w 0 l 0} pmos {vt 0.0022 beta 0 w 0 l 0}}
    set budget [offset::budget $simple $points $coefficients]
    list [format %.4g [expr {[dict get $budget g] * 1e6}]] \
        [format %.4g [expr {[offset::total [dict get $budget terms] vt] * 1e3}]]
} {76 4.604}
test points-missing {a device without its operating point fails} -body {
    latch::points [join [lrange [split [readCase meta_tt.txt] \n] 1 end] \n] $devices
} -returnCodes error -result {no gm for XPAIR.XNQ}
test points-garbled {an operating point that is no number fails} -body {
    latch::points "@n.xdut.xpair.xnq.nsg13_lv_nmos\[gm\] = 5.8e-05x\n" $devices
} -returnCodes error -result {probe @n.xdut.xpair.xnq.nsg13_lv_nmos[gm] reads '5.8e-05x'}
test weights-singular {a latch with no isolated metastable point fails} -body {
    offset::weights {forward 1e-5 output 1e-5} {forward 1e-5 output 1e-5}
} -returnCodes error -result {the latch has no isolated metastable point}
test pair-single {a pair with one pull-down fails} -body {
    offset::pair [list [dict create role pulldown sigma_vt 0.015]]
} -returnCodes error -result {the pair has 1 pull-down devices}

# Write margin, worst reading and stored state
puts "write and read"
test flip-found {the flip level is interpolated between sweep points} {
    format %.3f [cell::flip_level {{1.08 1.0} {0.5 0.8} {0.3 0.2} {0.2 -0.2} {0.0 -1.0}}]
} 0.250
test flip-none {a sweep without a flip gives no margin} {
    cell::flip_level {{1.08 1.0} {0.5 0.8} {0.0 0.6}}
} 0.0
test flip-start {a sweep that starts flipped fails} -body {
    cell::flip_level {{1.08 -1.0} {0.0 -1.0}}
} -returnCodes error -result {the sweep does not start in the stored state}
test flip-order {a sweep that runs upwards fails} -body {
    cell::flip_level {{0.0 1.0} {1.08 -1.0}}
} -returnCodes error -result {the sweep does not run downwards}
test worst-first {the largest reading is found first} {
    cell::worst {0.13 0.09 0.11}
} 0.13
test worst-last {the largest reading is found last} {
    cell::worst {0.09 0.11 0.13}
} 0.13
test worst-empty {no reading fails} -body {
    cell::worst {}
} -returnCodes error -result {no reading to compare}
test worst-garbled {a reading that is no number fails} -body {
    cell::worst {0.1 x}
} -returnCodes error -result {reading is not a number: x}
test holds-limits {a stored value holds at 90 and 10 percent of vdd} {
    list [cell::holds 1.08 0.0 1.2 1] [cell::holds 1.0799 0.0 1.2 1] \
        [cell::holds 1.2 0.12 1.2 1] [cell::holds 1.2 0.1201 1.2 1] \
        [cell::holds 0.0 1.2 1.2 0] [cell::holds 1.2 0.0 1.2 0]
} {1 0 1 0 1 0}

# Sigma over samples
puts "sigma over samples"
proc samples {folder values {extra ""}} {
    set top [file join $::scratch $folder]
    file delete -force $top
    set i 0
    foreach value $values {
        incr i
        file mkdir [file join $top tt_sample_$i]
        set handle [open [file join $top tt_sample_$i command.log] w]
        puts $handle "latch bench at tt, 12 devices\noffset_mv = $value\noffset_hand_mv = 2.0\nnoise_mv = 0.5"
        if {$i == 1} { puts -nonewline $handle $extra }
        close $handle
    }
    return $top
}
test deviation-known {sigma of 1 2 3 4 uses n - 1} {
    format %.5f [sigma::deviation {1 2 3 4}]
} 1.29099
test deviation-one {one sample gives no sigma} -body {
    sigma::deviation {1}
} -returnCodes error -result {a sigma needs at least two samples, not 1}
test chisquare-quantile {the 99.5 percent point of 39 degrees of freedom} {
    format %.2f [sigma::chisquare 39 0.995]
} 65.48
test chisquare-range {a probability of 1 fails} -body {
    sigma::chisquare 39 1.0
} -returnCodes error -result {probability 1.0 is not inside (0, 1)}
test interval-forty {40 samples bound sigma within 0.77 and 1.40} {
    lmap value [sigma::interval 1.0 40 0.99] { format %.3f $value }
} {0.772 1.397}
test agrees-inside {a hand figure just inside the interval agrees} {
    list [sigma::agrees 1.3969 0.772 1.397] [sigma::agrees 0.7721 0.772 1.397]
} {1 1}
test agrees-outside {a hand figure just outside the interval disagrees} {
    list [sigma::agrees 1.3971 0.772 1.397] [sigma::agrees 0.7719 0.772 1.397]
} {0 0}
test agrees-garbled {a hand figure that is no positive number fails} -body {
    sigma::agrees -1 0.772 1.397
} -returnCodes error -result {hand figure -1 is not a positive number}
test collect-order {samples are read in numeric order} {
    sigma::collect [sigma::logs [samples ordered {1 2 3 4 5 6 7 8 9 10 11}]] offset_mv
} {1.0 2.0 3.0 4.0 5.0 6.0 7.0 8.0 9.0 10.0 11.0}
test collect-missing {a sample without the figure fails} -body {
    sigma::collect [sigma::logs [samples lacking {1 2}]] tau_ps
} -returnCodes error -match glob -result {sample * has no tau_ps}
test sample-garbled {a sample line that does not parse fails} -body {
    sigma::collect [sigma::logs [samples garbled {1 2} "tau_ps = fast\n"]] offset_mv
} -returnCodes error -match glob -result {unparsed line in *: tau_ps = fast}
test logs-none {a folder without samples fails} -body {
    sigma::logs $scratch
} -returnCodes error -match glob -result {no sample in *}
test logs-folder {a missing folder fails} -body {
    sigma::logs [file join $scratch nothing]
} -returnCodes error -match glob -result {no folder *}
test main-count {a run with fewer samples than asked fails} -body {
    sigma::main [list [samples short {1 2 3}] -samples 40]
} -returnCodes error -result {found 3 samples, expected 40}
test main-figures {a full run prints its figures} -body {
    sigma::main [list [samples full {-2 -1 0 1 2 3}] -samples 6]
} -output {samples = 6
offset_mean_mv = 0.5
offset_sigma_mv = 1.871
offset_sigma_low_mv = 1.022
offset_sigma_high_mv = 6.519
offset_hand_mv = 2
offset_ratio = 0.9354
hand_agrees = 1
noise_mv = 0.5
offset_to_noise = 3.742
}

# Benches on the schematic
puts "latch bench at tt and cell bench at ss_cold, on the schematic"
array set benchRuns {}
proc bench {script corner} {
    # Run each bench once, so the tests below share its figures and files
    if {![info exists ::benchRuns($script.$corner)]} {
        set output [exec tclsh [file join $::root bench $script] -corner $corner -netlist schematic \
            -dir [file join $::scratch $script.$corner] 2>@1]
        set figures [dict create]
        foreach line [split $output \n] {
            if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
        }
        set ::benchRuns($script.$corner) $figures
    }
    return $::benchRuns($script.$corner)
}

# Read a file that a bench run wrote
proc runFile {script corner name} {
    set handle [open [file join $::scratch $script.$corner $name]]
    set text [read $handle]
    close $handle
    return $text
}

proc runColumns {script corner name count} {
    spice::columns [file join $::scratch $script.$corner $name] $count
}

# List the printed figures that differ from their expected values
# A tolerance of 0 asks for the same four digits that spice::report prints.
proc differing {figures expected {tolerance 0}} {
    set differences {}
    foreach {name value} $expected {
        set printed [dict get $figures $name]
        if {$tolerance == 0} {
            set same [expr {$printed eq [format %.4g $value]}]
        } else {
            set same [expr {abs($printed - $value) <= $tolerance * abs($value)}]
        }
        if {!$same} { lappend differences "$name = $printed, not [format %.4g $value]" }
    }
    return $differences
}
test latch-tt {tau from growth and from the pole agree, and so do both conductances} -body {
    set figures [bench latch.tcl tt]
    list [expr {abs([dict get $figures tau_ps] / [dict get $figures tau_ac_ps] - 1) < 0.05}] \
        [expr {abs([dict get $figures g_hand_us] / [dict get $figures g_us] - 1) < 0.01}] \
        [expr {abs([dict get $figures offset_mv]) < 1e-3}] \
        [expr {[dict get $figures offset_to_noise] >= 5}]
} -result {1 1 1 1}
test cell-ss-cold {both writes and the reads succeed at ss_cold} -body {
    set figures [bench cell.tcl ss_cold]
    list [dict get $figures write0_ok] [dict get $figures write1_ok] [dict get $figures read_ok] \
        [expr {[dict get $figures reset_high_mv] < 1}] [expr {[dict get $figures cell_ratio] >= 1.5}]
} -result {1 1 1 1 1}

# Printed figures against the files of the same runs
puts "bench figures against their own runs"
test latch-tt-offset {the offset matches the sweep and agrees with its hand units and noise ratios} -body {
    set figures [bench latch.tcl tt]
    set crossing [latch::crossing [runColumns latch.tcl tt sweep.txt 3]]
    set noise [dict get $figures noise_mv]
    concat [differing $figures [list offset_mv [expr {[dict get $crossing offset] * 1e3}]]] \
        [differing $figures [list \
            offset_mv [expr {[dict get $figures offset_hand_mv] * [dict get $figures offset_hand_units]}] \
            offset_mv [expr {$noise * [dict get $figures offset_noise]}] \
            offset_hand_mv [expr {$noise * [dict get $figures offset_to_noise]}]] 2e-3]
} -result {}
test latch-tt-hand {the hand figures follow from the run's own operating point} -body {
    set figures [bench latch.tcl tt]
    set runDevices [cellnet::devices [runFile latch.tcl tt cells.spice]]
    set runPoints [latch::points [runFile latch.tcl tt meta.log] $runDevices]
    set budget [offset::budget [cellnet::roles $runDevices] $runPoints [offset::coefficients $kit]]
    set terms [dict get $budget terms]
    differing $figures [list \
        offset_hand_mv [expr {[offset::total $terms] * 1e3}] \
        offset_hand_vt_mv [expr {[offset::total $terms vt] * 1e3}] \
        offset_pair_mv [expr {[offset::total $terms vt pulldown] * 1e3}] \
        pair_pelgrom_mv [expr {sqrt(2) * 3.9 / sqrt(0.5 * 0.13)}] \
        g_hand_us [expr {[dict get $budget g] * 1e6}]]
} -result {}
test latch-tt-small-signal {level, g, tau and noise match the run's log, and C agrees with g tau and kT/C} -body {
    set figures [bench latch.tcl tt]
    set log [spice::figures [runFile latch.tcl tt meta.log] {level tau_ac noise tau_tran}]
    set crossing [latch::crossing [runColumns latch.tcl tt sweep.txt 3]]
    set kelvin [expr {[dict get [spice::corners] tt temp] + 273.15}]
    set capacitance [expr {[dict get $figures c_ff] * 1e-15}]
    concat [differing $figures [list \
            level_v [dict get $log level] \
            g_us [expr {2 * abs([dict get $crossing slope]) * 1e6}] \
            tau_ps [expr {[dict get $log tau_tran] * 1e12}] \
            tau_ac_ps [expr {[dict get $log tau_ac] * 1e12}] \
            noise_mv [expr {[dict get $log noise] * 1e3}]]] \
        [differing $figures [list c_ff [expr {[dict get $figures g_us] * [dict get $figures tau_ac_ps] * 1e-3}]] 0.01] \
        [differing $figures [list noise_ktc_mv [expr {sqrt(1.380649e-23 * $kelvin / $capacitance) * 1e3}]] 2e-3]
} -result {}
test cell-ss-cold-ratio {the schematic gives a cell ratio of 0.5/0.3 and a pull-up ratio of 1} -body {
    differing [bench cell.tcl ss_cold] [list cell_ratio [expr {0.5 / 0.3}] pullup_ratio 1.0]
} -result {}
test cell-ss-cold-reset {reset level, memory, resolution and rail follow from the reset waveforms} -body {
    set figures [bench cell.tcl ss_cold]
    set vdd [dict get [spice::corners] ss_cold vdd]
    set edge [cellnet::number $cell::edge]
    set fall [expr {[cellnet::number $cell::reset_start] + $edge + [cellnet::number $cell::reset_width]}]
    set released [expr {$fall + $edge / 2}]
    set highs {}
    set residuals {}
    set times {}
    set rails {}
    foreach state {1 0} {
        set waves [runColumns cell.tcl ss_cold reset$state.txt 3]
        lappend highs [spice::at $waves 1 $fall] [spice::at $waves 2 $fall]
        lappend residuals [expr {[spice::at $waves 1 $released] - [spice::at $waves 2 $released]}]

        # Time the split from R at half swing to 0.8 vdd
        lappend times [expr {[spice::rise_time $waves 3 [expr {0.8 * $vdd}] $released] - $released}]
        lassign [lrange [lindex $waves end] 1 2] q qb
        lappend rails [expr {max($vdd - max($q, $qb), min($q, $qb))}]
    }
    differing $figures [list \
        reset_high_mv [expr {[tcl::mathfunc::max {*}$highs] * 1e3}] \
        reset_memory_uv [expr {([lindex $residuals 0] - [lindex $residuals 1]) / 2.0 * 1e6}] \
        resolve_ns [expr {[tcl::mathfunc::max {*}$times] * 1e9}] \
        rail_mv [expr {[tcl::mathfunc::max {*}$rails] * 1e3}]]
} -result {}
test cell-ss-cold-access {write time and read disturb follow from the access waveform} -body {
    set figures [bench cell.tcl ss_cold]
    set waves [runColumns cell.tcl ss_cold access.txt 4]
    set edge [cellnet::number $cell::edge]
    set pulse [cellnet::number $cell::pulse]
    set slot [expr {$pulse + 4 * $edge + 0.5e-9}]

    # Time each write from WL at half swing to the split crossing zero
    set times {}
    foreach step {2 4} column {4 3} {
        set open [expr {$step * $slot + $edge / 2}]
        lappend times [expr {[spice::rise_time $waves $column 0.0 $open] - $open}]
    }

    # Take the low node of each read while WL is open
    set lows {}
    foreach step {1 3 5} column {2 1 2} {
        set open [expr {$step * $slot + $edge / 2}]
        lappend lows [spice::peak $waves $column $open [expr {$open + 1.5 * $edge + $pulse}]]
    }
    differing $figures [list \
        write_ps [expr {[tcl::mathfunc::max {*}$times] * 1e12}] \
        read_disturb_mv [expr {[tcl::mathfunc::max {*}$lows] * 1e3}]]
} -result {}
test cell-ss-cold-margin {each write margin follows from its sweep, and the lesser one is reported} -body {
    set figures [bench cell.tcl ss_cold]
    set margins [lmap state {0 1} {
        expr {[cell::flip_level [runColumns cell.tcl ss_cold margin$state.txt 1]] * 1e3}
    }]
    differing $figures [list \
        write0_margin_mv [lindex $margins 0] \
        write1_margin_mv [lindex $margins 1] \
        write_margin_mv [tcl::mathfunc::min {*}$margins]]
} -result {}

cleanupTests
