# ngspice runs for the cell benches

namespace eval spice {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable limits signoff/puf8x8.limits.toml
}

# Read the corners of the locked limits file
proc spice::corners {{path ""}} {
    variable root
    variable limits
    if {$path eq ""} { set path [file join $root $limits] }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set corners [dict create]
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            set inside [expr {$line eq {[[corner]]}}]
            set current [dict create]
            continue
        }
        if {!$inside || ![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} continue
        set value [string trim [lindex [split $value #] 0]]
        dict set current $key [string trim $value \"]
        if {[dict exists $current name] && [dict exists $current process] \
                && [dict exists $current vdd] && [dict exists $current temp]} {
            dict set corners [dict get $current name] $current
        }
    }
    if {[dict size $corners] == 0} { error "no corner in $path" }
    return $corners
}

# Describe the run from signoff's variables or from options
proc spice::setup {argv} {
    variable root
    set options [dict create -corner tt -netlist schematic -dir "" -seed ""]
    foreach {key value} $argv {
        if {![dict exists $options $key]} { error "unknown option $key" }
        dict set options $key $value
    }
    set run [dict create root $root]
    if {[info exists ::env(SIGNOFF_HEADER)]} {
        dict set run signoff 1
        dict set run header $::env(SIGNOFF_HEADER)
        dict set run netlist $::env(SIGNOFF_NETLIST)
        dict set run dir $::env(SIGNOFF_DIR)
        dict set run corner $::env(SIGNOFF_CORNER)
        dict set run vdd $::env(SIGNOFF_VDD)
        dict set run temp $::env(SIGNOFF_TEMP)
        dict set run seed [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : ""}]
        return $run
    }
    set corners [corners]
    set name [dict get $options -corner]
    if {![dict exists $corners $name]} { error "unknown corner $name" }
    set corner [dict get $corners $name]
    set dir [dict get $options -dir]
    if {$dir eq ""} { error "a run outside signoff needs -dir" }
    file mkdir $dir
    set dir [file normalize $dir]
    dict set run signoff 0
    dict set run dir $dir
    dict set run corner $name
    dict set run vdd [dict get $corner vdd]
    dict set run temp [dict get $corner temp]
    dict set run seed [dict get $options -seed]
    dict set run netlist [netlist_file $dir [dict get $options -netlist]]
    dict set run header [header_file $dir [dict get $corner process] \
        [dict get $corner vdd] [dict get $corner temp] [dict get $options -seed]]
    copy_spiceinit $dir
    return $run
}

# Gather the cell netlist for a run outside signoff
proc spice::netlist_file {dir kind} {
    variable root
    switch -- $kind {
        schematic {
            set sources [list [file join $root schematic puf_pair.spice] \
                [file join $root schematic puf_bitcell.spice]]
        }
        extracted { set sources [list [file join $root build extracted puf_bitcell.spice]] }
        default { set sources [list $kind] }
    }
    set text ""
    foreach source $sources {
        if {![file readable $source]} { error "netlist $source is missing" }
        set handle [open $source]
        append text [read $handle] \n
        close $handle
    }
    set path [file join $dir cells.spice]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Write the model header of a corner
proc spice::header_file {dir process vdd temp seed} {
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set library [expr {$seed eq "" ? "mos_$process" : "mos_${process}_mismatch"}]
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    set path [file join $dir header.spice]
    set handle [open $path w]
    puts $handle "* $process $vdd V $temp C"
    puts $handle ".lib $models $library"
    if {$seed ne ""} { puts $handle ".option seed=$seed" }
    puts $handle ".temp $temp"
    puts $handle ".param vdd=$vdd"
    close $handle
    return $path
}

# Copy the kit start-up file beside the decks
proc spice::copy_spiceinit {dir} {
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    file copy -force $kit [file join $dir .spiceinit]
    set ::env(PDK) ihp-sg13g2
}

# Pin nodes of puf_array8x8 in its port order
# Every instance gets bitline nodes of its own through the suffix, and the other pins are shared.
proc spice::array_pins {rows columns {suffix ""}} {
    set pins rst
    for {set row 0} {$row < $rows} {incr row} { lappend pins sel$row }
    lappend pins pre_n we
    for {set column 0} {$column < $columns} {incr column} { lappend pins d$column }
    foreach name {bl blb} {
        for {set column 0} {$column < $columns} {incr column} { lappend pins $name$suffix$column }
    }
    lappend pins vdd 0
    return $pins
}

# Write a deck around a body and a control block
proc spice::deck {run name title body control} {
    set path [file join [dict get $run dir] $name.sp]
    set handle [open $path w]
    puts $handle "* $title"
    puts $handle ".include [dict get $run header]"
    puts $handle ".include [dict get $run netlist]"
    puts $handle $body
    puts $handle ".control"
    puts $handle "set num_threads=1"
    puts $handle "set numdgt=10"
    puts $handle $control
    puts $handle ".endc"
    puts $handle ".end"
    close $handle
    return $path
}

# Run one deck and return its log
proc spice::run {run deck} {
    set dir [dict get $run dir]
    set log [file rootname $deck].log
    set start [clock milliseconds]
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $deck >& $log} message]
    cd $here
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts stderr "ran [file tail $deck] in $seconds s"
    if {![file readable $log]} { error "ngspice wrote no log for $deck: $message" }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {$status} {
        set code [lindex $::errorCode 0]
        if {$code ne "NONE"} { error "ngspice failed on [file tail $deck]: $message" }
    }
    return $text
}

# Collect the lines "fig NAME VALUE" of a log
proc spice::figures {text {expected {}} {optional {}}} {
    set missing {}
    foreach line [split $text \n] {
        if {[regexp {^\s*meas\s+\w+\s+(\w+)\s.*failed!\s*$} $line -> name] && $name in $optional} {
            lappend missing $name
            continue
        }
        if {[regexp {^\s*(Error|ERROR)\M} $line] || [regexp {failed!\s*$} $line] \
                || [string match "*doAnalyses:*" $line] || [string match "*aborted*" $line]} {
            error "ngspice reported: [string trim $line]"
        }
    }
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^fig\s+(\S+)(.*)$} $line -> name rest]} continue
        set value [string trim $rest]
        if {$value eq "" && $name in $missing} continue
        if {![string is double -strict $value] || [string match -nocase *nan* $value] \
                || [string match -nocase *inf* $value]} {
            error "figure $name has no number: '$value'"
        }
        dict set figures $name [expr {double($value)}]
    }
    foreach name $expected {
        if {![dict exists $figures $name] && $name ni $missing} { error "figure $name missing from the log" }
    }
    return $figures
}

# Read the columns of a wrdata file
proc spice::columns {path count} {
    if {![file readable $path]} { error "data file $path is missing" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set rows {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 2 * $count} { error "data line has [llength $line] fields: $line" }
        set row {}
        foreach {scale value} $line {
            if {![string is double -strict $scale] || ![string is double -strict $value]} {
                error "data line is not numeric: $line"
            }
            lappend row $value
        }
        lappend rows [linsert $row 0 [lindex $line 0]]
    }
    if {[llength $rows] < 2} { error "data file $path holds fewer than two rows" }
    return $rows
}

# Print a figure for signoff
proc spice::report {name value {format %.4g}} {
    if {![string is double -strict $value]} { error "figure $name is not a number: $value" }
    puts "$name = [format $format $value]"
}

# Index of the first waveform row at or after a time, or the row count if none is
proc spice::after {rows time} {
    set low -1
    set high [llength $rows]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rows $middle 0] >= $time} { set high $middle } else { set low $middle }
    }
    return $high
}

# Interpolate a column of waveform rows at a time
proc spice::at {rows column time} {
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    if {$time < $first || $time > $last} { error "time $time lies outside the run ($first to $last)" }
    set index [after $rows $time]
    set row [lindex $rows $index]
    set previous [lindex $rows [expr {max($index - 1, 0)}]]
    set t [lindex $row 0]
    set t0 [lindex $previous 0]
    if {$t == $t0} { return [lindex $row $column] }
    set v0 [lindex $previous $column]
    return [expr {$v0 + ([lindex $row $column] - $v0) * ($time - $t0) / ($t - $t0)}]
}

# Find when a column first rises through a level after a time
proc spice::rise_time {rows column level from} {
    set previous ""
    foreach row $rows {
        set t [lindex $row 0]
        if {$t < $from} continue
        set value [lindex $row $column]
        if {$previous ne "" && [lindex $previous $column] < $level && $value >= $level} {
            lassign $previous t0 
            set v0 [lindex $previous $column]
            return [expr {$t0 + ($t - $t0) * ($level - $v0) / ($value - $v0)}]
        }
        set previous $row
    }
    return ""
}

# Largest value of a column within a window
proc spice::peak {rows column from to} {
    set peak ""
    foreach row $rows {
        set t [lindex $row 0]
        if {$t < $from || $t > $to} continue
        set value [lindex $row $column]
        if {$peak eq "" || $value > $peak} { set peak $value }
    }
    if {$peak eq ""} { error "no point between $from and $to" }
    return $peak
}
