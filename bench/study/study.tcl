# Review study procedures

package require Tcl 8.6
package require math::statistics

namespace eval study {
    variable boltzmann 1.380649e-23
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

proc study::number {name value} {
    if {![string is double -strict $value]} {
        error "$name is not a number: '$value'"
    }
    if {$value != $value || abs($value) == Inf} {
        error "$name is not finite: '$value'"
    }
    return $value
}

proc study::positive {name value} {
    number $name $value
    if {$value <= 0} {
        error "$name must be positive: $value"
    }
    return $value
}

proc study::probability {name value} {
    number $name $value
    if {$value < 0 || $value > 1} {
        error "$name is not a probability: $value"
    }
    return $value
}

# Threshold sigma of one device, coefficient in V um and sizes in um
proc study::pelgrom {coefficient width length} {
    positive coefficient $coefficient
    positive width $width
    positive length $length
    return [expr {$coefficient / sqrt($width * $length)}]
}

# Differential thermal noise of two nodes of capacitance C each
proc study::thermal_sigma {capacitance celsius} {
    positive capacitance $capacitance
    number temperature $celsius
    variable boltzmann
    set kelvin [expr {$celsius + 273.15}]
    positive "absolute temperature" $kelvin
    return [expr {sqrt(2.0 * $boltzmann * $kelvin / $capacitance)}]
}

# Offset of the metastable point from current terms {sensitivity sigma}.
# The terms of both halves are summed in power, and the total current is
# turned into v(q) - v(qb) through the net regeneration conductance.
proc study::offset_sigma {conductance terms} {
    positive conductance $conductance
    if {[llength $terms] == 0} {
        error "no mismatch terms"
    }
    set power 0.0
    foreach term $terms {
        if {[llength $term] != 2} {
            error "mismatch term is not {sensitivity sigma}: '$term'"
        }
        lassign $term sensitivity sigma
        number sensitivity $sensitivity
        number sigma $sigma
        if {$sigma < 0} {
            error "negative sigma in term '$term'"
        }
        set power [expr {$power + ($sensitivity * $sigma) ** 2}]
    }
    return [expr {sqrt($power) / $conductance}]
}

# Normal distribution, held within eight sigma where the tcllib form fails
proc study::normal_cdf {x} {
    number x $x
    if {$x > 8.0} {
        set x 8.0
    } elseif {$x < -8.0} {
        set x -8.0
    }
    return [::math::statistics::pnorm $x]
}

# Chance that a cell offset lies in the sweep, all in noise sigmas
proc study::inside_probability {ratio low high} {
    positive ratio $ratio
    number low $low
    number high $high
    if {$low >= $high} {
        error "sweep is empty: low $low is not below high $high"
    }
    set upper [normal_cdf [expr {$high / double($ratio)}]]
    set lower [normal_cdf [expr {$low / double($ratio)}]]
    return [expr {$upper - $lower}]
}

proc study::cell_count {name cells} {
    if {![string is integer -strict $cells] || $cells < 1} {
        error "$name must be a whole number of cells: '$cells'"
    }
    return $cells
}

# Chance that no cell of a column lies in the sweep
proc study::none_inside {probability cells} {
    probability "inside probability" $probability
    cell_count cells $cells
    return [expr {(1.0 - $probability) ** $cells}]
}

# Fewest cells for which the no-crossing chance is below the limit
proc study::cells_needed {probability limit {most 100000}} {
    probability "inside probability" $probability
    probability limit $limit
    if {$limit == 0} {
        error "limit must be above zero"
    }
    for {set cells 1} {$cells <= $most} {incr cells} {
        if {(1.0 - $probability) ** $cells < $limit} {
            return $cells
        }
    }
    error "more than $most cells are needed"
}

# Sign of a resolved decision, or an error for an unresolved pair
proc study::decision {difference threshold} {
    number "pair difference" $difference
    positive threshold $threshold
    if {$difference >= $threshold} {
        return 1
    }
    if {$difference <= -$threshold} {
        return -1
    }
    error "pair unresolved: difference $difference within $threshold"
}

# Bisect the sign change of a command by a fixed count of steps
proc study::bisect {command low high count} {
    number low $low
    number high $high
    cell_count "step count" $count
    set low_sign [{*}$command $low]
    set high_sign [{*}$command $high]
    if {$low_sign == $high_sign} {
        error "no sign change between $low and $high"
    }
    for {set step 0} {$step < $count} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[{*}$command $middle] == $low_sign} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Read named figures from lines of the form 'name = value'
proc study::read_figures {file names} {
    if {![file readable $file]} {
        error "figure file missing: $file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return [parse_figures $text $names $file]
}

proc study::parse_figures {text names {source text}} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)} $line -> name value]} {
            continue
        }
        set name [string tolower $name]
        if {$name ni $names || [dict exists $figures $name]} {
            continue
        }
        set value [string trimright $value ,]
        if {![string is double -strict $value]} {
            error "figure $name in $source is not a number: '$value'"
        }
        dict set figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "figure $name missing in $source"
        }
    }
    return $figures
}

# Every value of one name, in the order printed
proc study::series {text name count} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $line -> value]} {
            lappend values [number $name $value]
        }
    }
    if {[llength $values] != $count} {
        error "expected $count values of $name, found [llength $values]"
    }
    return $values
}

proc study::write_figures {file figures} {
    set channel [open $file w]
    dict for {name value} $figures {
        puts $channel "$name = $value"
    }
    close $channel
}

# Corner table, process and model section
proc study::corner {name} {
    set corners {
        tt      {mos_tt 1.2 27}
        ss_cold {mos_ss 1.08 -40}
        ff_hot  {mos_ff 1.32 125}
    }
    if {![dict exists $corners $name]} {
        error "unknown corner '$name'"
    }
    return [dict get $corners $name]
}

# Kit start-up file, copied beside each deck with one thread
proc study::spiceinit {folder kit} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set source [file join $env(PDK_ROOT) $kit libs.tech ngspice .spiceinit]
    if {![file readable $source]} {
        error "kit start-up file missing: $source"
    }
    file mkdir $folder
    set target [file join $folder .spiceinit]
    file copy -force $source $target
    set channel [open $target a]
    puts $channel "set num_threads=1"
    close $channel
}

# Deck around one bit cell with WL low and both bitlines high. The seed
# goes into the deck, because this ngspice ignores set rndseed for agauss.
proc study::cell_deck {title corner body control {seed 1}} {
    variable root
    lassign [corner $corner] section vdd celsius
    set schematic [file join $root schematic]
    return [join [list \
        "* $title" \
        ".lib cornerMOSlv.lib $section" \
        ".include [file join $schematic puf_pair.spice]" \
        ".include [file join $schematic puf_bitcell.spice]" \
        ".temp $celsius" \
        ".option seed=$seed" \
        "VDD vdd 0 $vdd" \
        "VWL wl 0 0" \
        "VBL bl 0 $vdd" \
        "VBLB blb 0 $vdd" \
        "X1 q qb r wl bl blb vdd 0 puf_bitcell" \
        $body \
        ".control" \
        $control \
        ".endc" \
        ".end"] \n]\n
}

# Run one deck in its folder and return the log
proc study::run_deck {folder name deck kit} {
    global env
    spiceinit $folder $kit
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel
    set log [file join $folder $name.log]

    # Run from the deck's folder, because ngspice reads .spiceinit there
    set saved [array get env PDK]
    set env(PDK) $kit
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $name.sp >& $name.log << {}} message]
    cd $here
    if {[dict exists $saved PDK]} {
        set env(PDK) [dict get $saved PDK]
    } else {
        unset env(PDK)
    }
    if {$failed} {
        error "ngspice failed on $path: $message"
    }

    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach pattern {{error[: ]} {fatal} {failed!} {aborted} {could not find}} {
        if {[regexp -line -nocase "^.*$pattern.*$" $text line]} {
            error "ngspice reported a problem in $path: $line"
        }
    }
    return $text
}

# Read the options of a study script: -corner, -out and -kit
proc study::options {tool argv {extra {}}} {
    variable root
    set options [dict create -corner tt -out [file join $root build study] -kit ihp-sg13g2 {*}$extra]
    foreach {option value} $argv {
        if {![dict exists $options $option]} {
            puts stderr "$tool: unknown option $option"
            exit 2
        }
        dict set options $option $value
    }
    return $options
}
