#!/usr/bin/env tclsh
# Trim sweep coverage without the nulling source

source [file join [file dirname [info script]] study.tcl]

namespace eval study::coverage {}

# Coverage of the code sweep for one offset-to-noise ratio
proc study::coverage::figures {ratio unit low_code high_code cells limit} {
    study::positive unit $unit
    foreach name {low_code high_code} {
        if {![string is integer -strict [set $name]]} {
            error "$name must be a whole code: '[set $name]'"
        }
    }
    set low [expr {$low_code * $unit}]
    set high [expr {$high_code * $unit}]
    set inside [study::inside_probability $ratio $low $high]
    return [dict create \
        ratio $ratio \
        sweep_low $low \
        sweep_high $high \
        inside $inside \
        none_inside [study::none_inside $inside $cells] \
        cells_needed [study::cells_needed $inside $limit]]
}

# Ratio of the cell from a balance-point figure file
proc study::coverage::cell_ratio {file reference} {
    if {$reference ni {sigma_meta sigma_kt}} {
        error "unknown noise reference '$reference'"
    }
    set figures [study::read_figures $file [list offset_sigma $reference]]
    set offset [study::positive offset_sigma [dict get $figures offset_sigma]]
    set noise [study::positive $reference [dict get $figures $reference]]
    return [expr {$offset / $noise}]
}

# Ratio in the decision's own terms, both spreads as currents into Q
proc study::coverage::flip_ratio {flip point noise reference} {
    set spread [study::positive flip_sigma \
        [dict get [study::read_figures $flip flip_sigma] flip_sigma]]
    switch -- $reference {
        sigma_meta {
            set cell [study::read_figures $point {g_node sigma_meta}]
            set scale [expr {[study::positive g_node [dict get $cell g_node]] \
                * [study::positive sigma_meta [dict get $cell sigma_meta]]}]
        }
        sigma_fit {
            set scale [study::positive sigma_current_fit [dict get \
                [study::read_figures $noise sigma_current_fit] sigma_current_fit]]
        }
        default {
            error "unknown noise reference '$reference'"
        }
    }
    return [expr {$spread / $scale}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set point [file join $study::root build study tt point.txt]
    set ratio ""
    set flip ""
    set noise [file join $study::root build study tt noise.txt]
    set reference sigma_meta
    set unit 1.5
    set low_code -4
    set high_code 3
    set cells 8
    set limit 1e-3
    foreach {option value} $argv {
        switch -- $option {
            -point     { set point $value }
            -ratio     { set ratio $value }
            -flip      { set flip $value }
            -noise     { set noise $value }
            -reference { set reference $value }
            -unit      { set unit $value }
            -cells     { set cells $value }
            -limit     { set limit $value }
            default {
                puts stderr "trim_coverage: unknown option $option"
                exit 2
            }
        }
    }
    if {[catch {
        if {$ratio eq "" && $flip ne ""} {
            puts "trim_coverage: reading $flip ($reference)"
            set ratio [study::coverage::flip_ratio $flip $point $noise $reference]
        } elseif {$ratio eq ""} {
            puts "trim_coverage: reading $point ($reference)"
            set ratio [study::coverage::cell_ratio $point $reference]
        }
        study::coverage::figures $ratio $unit $low_code $high_code $cells $limit
    } figures]} {
        puts stderr "trim_coverage: $figures"
        exit 1
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
}
