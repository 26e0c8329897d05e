# Ones fraction of the power-up evaluations

namespace eval ones {
    # Array shape, mirrored columns and run counts
    variable rows 8
    variable columns 8
    variable mirrored {1 3 5 7}
    variable corner tt
    variable samples 40

    # Printed figures are exact at %.6g, so a count read back from one may miss by rounding only
    variable countTolerance 1e-3

    # Mean hd may differ from 2p(1-p) by this many standard errors of the mean hd
    variable hdLimit 4.0
}

# List the run folders of one bench at one corner, in sample order
proc ones::folders {spec bench corner samples} {
    set parent [file join $spec $bench]
    if {![file isdirectory $parent]} { error "no run folder in $parent" }
    set found {}
    foreach path [glob -nocomplain -directory $parent -type d *] {
        if {[regexp {^(.+)_sample_\d+$} [file tail $path] -> name] && $name eq $corner} {
            lappend found $path
        }
    }
    if {[llength $found] == 0} { error "no run folder of corner $corner in $parent" }
    set paths {}
    set missing {}
    for {set index 1} {$index <= $samples} {incr index} {
        set path [file join $parent ${corner}_sample_$index]
        if {![file isdirectory $path]} { lappend missing [file tail $path] }
        lappend paths $path
    }
    if {[llength $found] != $samples} {
        set message "$parent: [llength $found] run folders of corner $corner, expected $samples"
        if {[llength $missing] > 0} { append message ", [join $missing {, }] missing" }
        error $message
    }
    if {[llength $missing] > 0} { error "$parent: [join $missing {, }] missing" }
    return $paths
}

proc ones::readLog {folder} {
    set path [file join $folder command.log]
    if {![file readable $path]} { error "$folder has no command.log" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Take the bits of the one line that begins with a given word
proc ones::response {text word} {
    variable rows
    variable columns
    set width [expr {$rows * $columns}]
    set found {}
    foreach line [split $text \n] {
        if {[lindex [regexp -inline {\S+} $line] 0] eq $word} {
            lappend found [string trim $line]
        }
    }
    if {[llength $found] == 0} { error "no $word line" }
    if {[llength $found] > 1} { error "[llength $found] $word lines" }
    set fields [regexp -all -inline {\S+} [lindex $found 0]]
    if {[llength $fields] != 2} { error "$word line is not '$word BITS': '[lindex $found 0]'" }
    set bits [lindex $fields 1]
    if {[string length $bits] != $width} {
        error "$word has [string length $bits] characters, expected $width"
    }
    if {![regexp {^[01]+$} $bits]} { error "$word holds a character other than 0 and 1: '$bits'" }
    return $bits
}

# Read one figure line 'name = number'
proc ones::figure {text name} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*$name\\s*=(.*)\$" $line -> value]} {
            lappend values [string trim $value]
        }
    }
    if {[llength $values] == 0} { error "no $name figure" }
    if {[llength $values] > 1} { error "[llength $values] $name figures" }
    set value [lindex $values 0]
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "$name is not a number: '$value'"
    }
    return [expr {double($value)}]
}

proc ones::count {bits} {
    return [regexp -all 1 $bits]
}

proc ones::differ {first second} {
    set count 0
    foreach a [split $first ""] b [split $second ""] {
        if {$a ne $b} { incr count }
    }
    return $count
}

# Check a printed figure against the count it was made from
proc ones::agree {name value count scale} {
    variable countTolerance
    set read [expr {$value * $scale}]
    if {abs($read - $count) > $countTolerance} {
        error "$name = $value gives [format %.6g $read] counts, the responses hold $count"
    }
}

# Read one eval run
proc ones::evalRun {folder} {
    variable rows
    variable columns
    if {[catch {
        set text [readLog $folder]
        set bits [response $text response]
        agree ones_fraction [figure $text ones_fraction] [count $bits] [expr {$rows * $columns}]
    } message]} {
        error "$folder: $message"
    }
    return $bits
}

# Read one pair run, returning both responses and hd_percent
proc ones::pairRun {folder} {
    variable rows
    variable columns
    if {[catch {
        set text [readLog $folder]
        set first [response $text response_a]
        set second [response $text response_b]
        set hd [figure $text hd_percent]
        agree hd_percent $hd [differ $first $second] [expr {$rows * $columns / 100.0}]
    } message]} {
        error "$folder: $message"
    }
    return [list $first $second $hd]
}

proc ones::mean {values} {
    if {[llength $values] == 0} { error "no values" }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Standard error of the mean, from the sample deviation
proc ones::standardError {values} {
    set count [llength $values]
    if {$count < 2} { error "a standard error needs at least two samples, not $count" }
    set average [mean $values]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + ($value - $average) ** 2}] }
    return [expr {sqrt($sum / ($count - 1) / $count)}]
}

# Distance in standard errors, infinite for a nonzero distance over no spread
proc ones::units {distance error} {
    if {$error > 0} { return [expr {$distance / $error}] }
    if {$distance == 0} { return 0.0 }
    return [expr {$distance > 0 ? Inf : -Inf}]
}

# Ones fraction of the chosen bits of a response
proc ones::fraction {bits indices} {
    set count 0
    foreach index $indices {
        if {[string index $bits $index]} { incr count }
    }
    return [expr {double($count) / [llength $indices]}]
}

# Bit indices of a column, a row, of the unmirrored and mirrored columns, and of the edge and inner columns
proc ones::indices {kind {which {}}} {
    variable rows
    variable columns
    variable mirrored
    set result {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            switch -- $kind {
                column { set keep [expr {$column == $which}] }
                row { set keep [expr {$row == $which}] }
                unmirrored { set keep [expr {$column ni $mirrored}] }
                mirrored { set keep [expr {$column in $mirrored}] }
                edge { set keep [expr {$column == 0 || $column == $columns - 1}] }
                inner { set keep [expr {$column > 0 && $column < $columns - 1}] }
                default { error "unknown bit group '$kind'" }
            }
            if {$keep} { lappend result [expr {$row * $columns + $column}] }
        }
    }
    return $result
}

# Mean and standard error of a per-sample value
proc ones::summary {values} {
    return [list [mean $values] [standardError $values]]
}

# Ones fractions of two bit groups and their difference, second minus first, a value a sample
proc ones::groups {responses first second} {
    set one [indices $first]
    set two [indices $second]
    set firsts {}
    set seconds {}
    set differences {}
    foreach bits $responses {
        set a [fraction $bits $one]
        set b [fraction $bits $two]
        lappend firsts $a
        lappend seconds $b
        lappend differences [expr {$b - $a}]
    }
    return [list $firsts $seconds $differences]
}

# Tabulate the eval responses
proc ones::tables {responses} {
    variable rows
    variable columns
    set result [dict create]
    lassign [groups $responses unmirrored mirrored] plain flipped difference
    dict set result unmirrored [summary $plain]
    dict set result mirrored [summary $flipped]
    dict set result difference [summary $difference]
    dict set result all [mean [concat $plain $flipped]]
    lassign [groups $responses inner edge] middle outer apart
    dict set result edge [summary $outer]
    dict set result inner [summary $middle]
    dict set result edge_difference [summary $apart]

    foreach {kind count} [list column $columns row $rows] {
        set entries {}
        for {set which 0} {$which < $count} {incr which} {
            set group [indices $kind $which]
            lappend entries $which [summary [lmap bits $responses { fraction $bits $group }]]
        }
        dict set result $kind $entries
    }
    return $result
}

# Pick the entry furthest from the overall fraction, in its own standard errors
proc ones::furthest {entries overall} {
    set best ""
    set bestUnits 0.0
    foreach {name values} $entries {
        lassign $values average error
        set distance [units [expr {$average - $overall}] $error]
        if {$best eq "" || abs($distance) > abs($bestUnits)} {
            set best $name
            set bestUnits $distance
        }
    }
    return [list $best $bestUnits]
}

# Compare the mean hd with 2p(1-p) of the same responses
proc ones::hdCheck {hdValues responses} {
    variable hdLimit
    lassign [summary $hdValues] average error
    set bits [join $responses ""]
    set p [expr {double([count $bits]) / [string length $bits]}]
    set expected [expr {200.0 * $p * (1.0 - $p)}]
    set distance [units [expr {$average - $expected}] $error]
    set result [dict create mean $average error $error p $p expected $expected units $distance]
    if {abs($distance) > $hdLimit} {
        error [format "mean hd %.4f %% is %.2f standard errors from 2p(1-p) = %.4f %%, the limit is %g" \
            $average $distance $expected $hdLimit]
    }
    return $result
}

proc ones::usage {} {
    puts stderr "usage: tclsh bench/ones.tcl SPEC_FOLDER ?-corner tt? ?-samples 40?"
    exit 2
}

proc ones::options {argv} {
    variable corner
    variable samples
    if {[llength $argv] % 2 != 1} usage
    set options [dict create spec [lindex $argv 0] corner $corner samples $samples]
    foreach {option value} [lrange $argv 1 end] {
        switch -- $option {
            -corner { dict set options corner $value }
            -samples { dict set options samples $value }
            default usage
        }
    }
    set count [dict get $options samples]
    if {![string is integer -strict $count] || $count < 2} usage
    if {![regexp {^\w+$} [dict get $options corner]]} usage
    return $options
}

proc ones::row {label args} {
    puts [format "%-12s%s" $label [join $args ""]]
}

# Print two groups and their difference as one table
proc ones::groupTable {tables title names difference} {
    row $title [format %12s ones] [format %12s se]
    foreach name $names {
        lassign [dict get $tables $name] average error
        row $name [format %12.6f $average] [format %12.6f $error]
    }
    lassign [dict get $tables $difference] average error
    row difference [format %12.6f $average] [format %12.6f $error] \
        [format "%10.2f se" [units $average $error]]
    puts ""
}

proc ones::main {argv} {
    set options [options $argv]
    dict with options {}
    if {![file isdirectory $spec]} { error "no spec folder $spec" }

    # Read the runs
    set evalFolders [folders $spec eval $corner $samples]
    set pairFolders [folders $spec pair $corner $samples]
    puts stderr "reading $samples eval and $samples pair runs at $corner in $spec"
    set responses [lmap folder $evalFolders { evalRun $folder }]
    set pairs {}
    set hdValues {}
    foreach folder $pairFolders {
        lassign [pairRun $folder] first second hd
        lappend pairs $first $second
        lappend hdValues $hd
    }
    puts stderr "checked every ones_fraction and hd_percent against its responses"

    # Mirrored against unmirrored, and edge against inner columns
    set tables [tables $responses]
    set overall [dict get $tables all]
    puts "ones fraction at $corner over $samples eval runs"
    groupTable $tables columns {unmirrored mirrored} difference
    groupTable $tables edges {edge inner} edge_difference

    # Each column and row
    foreach kind {column row} {
        row $kind [format %12s ones] [format %12s se]
        foreach {name values} [dict get $tables $kind] {
            lassign $values average error
            row $name [format %12.6f $average] [format %12.6f $error]
        }
        lassign [furthest [dict get $tables $kind] $overall] name distance
        puts [format "furthest %s %s, %.2f se from %.6f" $kind $name $distance $overall]
        puts ""
    }

    # Hand check of hd_percent
    if {[catch {hdCheck $hdValues $pairs} check]} {
        error "[file join $spec pair]: $check"
    }
    puts "hd at $corner over $samples pair runs"
    row pair [format %12s percent] [format %12s se]
    row "mean hd" [format %12.4f [dict get $check mean]] [format %12.4f [dict get $check error]]
    row 2p(1-p) [format %12.4f [dict get $check expected]] [format %12s ""] \
        [format "   p %.6f" [dict get $check p]]
    row difference [format %12.4f [expr {[dict get $check mean] - [dict get $check expected]}]] \
        [format %12.4f [dict get $check error]] [format "%10.2f se" [dict get $check units]]
}

if {[info script] eq $::argv0} {
    if {[catch {ones::main $argv} message]} {
        puts stderr "ones failed: $message"
        exit 1
    }
}
