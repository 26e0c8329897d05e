# Eval bench over seeds, reset widths and step caps

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

# Read options
set options [dict create -corner ss_cold -seeds {1 2 3 4 5 6 7 8} -widths 1.0e-9 -cap 10p \
    -jobs 2 -dir "" -netlist [file join $root build extracted puf_array8x8.spice]]
foreach {key value} $argv {
    if {![dict exists $options $key]} { puts stderr "unknown option $key"; exit 2 }
    dict set options $key $value
}
set dir [dict get $options -dir]
if {$dir eq ""} { puts stderr "a sweep needs -dir"; exit 2 }
file mkdir $dir
set dir [file normalize $dir]
set netlist [file join $dir puf_array8x8.spice]
file copy -force [dict get $options -netlist] $netlist

# List the runs
set queue {}
foreach width [dict get $options -widths] {
    foreach seed [dict get $options -seeds] {
        lappend queue [list $width $seed]
    }
}
set total [llength $queue]
set running 0
set failed 0
array set results {}

# Start one run in the background
proc launch {} {
    global queue running root dir netlist options
    set job [lindex $queue 0]
    set queue [lrange $queue 1 end]
    lassign $job width seed
    set folder [file join $dir [format "w%.3g_s%d" [expr {$width * 1e9}] $seed]]
    set command [list tclsh [file join $root bench eval.tcl] -corner [dict get $options -corner] \
        -netlist $netlist -dir $folder -seed $seed -width $width -cap [dict get $options -cap]]
    set channel [open "|$command 2>@1" r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list collect $channel $job]
    incr running
}

# Gather the output of a finished run
proc collect {channel job} {
    global running failed results total
    append ::output($channel) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set text $::output($channel)
    unset ::output($channel)
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
        if {[regexp {^response ([01]{64})$} $line -> bits]} { dict set figures response $bits }
    }
    if {$status || ![dict exists $figures cycle_ns] || ![dict exists $figures response]} {
        puts stderr "run $job failed: [string trim $text]"
        incr failed
    } else {
        set results($job) $figures
        puts stderr "done $job: cycle [dict get $figures cycle_ns] ns, residual [dict get $figures reset_residual_uv] uV"
    }
    incr running -1
    set ::tick 1
}

while {[llength $queue] || $running} {
    while {[llength $queue] && $running < [dict get $options -jobs]} launch
    vwait ::tick
}

# Print one line a run, sorted by width and seed
puts "width_ns seed cycle_ns ones_fraction energy_fj reset_residual_uv response"
foreach job [lsort -dictionary [array names results]] {
    lassign $job width seed
    set figures $results($job)
    puts [format "%.3g %d %s %s %s %s %s" [expr {$width * 1e9}] $seed [dict get $figures cycle_ns] \
        [dict get $figures ones_fraction] [dict get $figures energy_fj] \
        [dict get $figures reset_residual_uv] [dict get $figures response]]
}
if {$failed} {
    puts stderr "$failed of $total runs failed"
    exit 1
}
