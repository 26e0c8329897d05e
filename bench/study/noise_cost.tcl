# Cost of noisy evaluations in one transient

set here [file dirname [file dirname [file normalize [info script]]]]
source [file join $here balance.tcl]
source [file join $here noisesource.tcl]
source [file join $here study point_cost.tcl]

namespace eval noise_cost {
    variable netlist [file join $spice::root build extracted puf_array8x8.spice]

    # Differential source of the extracted cell at tt (latch bench)
    variable white 8.0640e-25
    variable flicker 1.767e-17

    # Decision rule at the end of a window
    variable sigma_meta 1.455e-3
    variable settled 0.1
    variable margin 20.0

    # Residual allowed when RST falls
    variable residual_limit 50e-6

    # First RST rise of the run
    variable start 50e-12

    # Figures read from the rusage block: the point cost study's and the split of the step time
    variable ngspice_labels [dict merge $point_cost::transient_labels {
        device     {Transient load time}
        factor     {Transient factor time}
        solve      {Transient solve time}
    }]
}

proc noise_cost::time_text {value} {
    return [format %.6e $value]
}

# Lay out the times of every evaluation
# Each series starts two noise steps before RST falls and holds values up to the first grid
# point at or past the decision. The next RST rise waits until the series is back at zero, so
# every reset runs noise-free.
proc noise_cost::timeline {count width window step} {
    variable start
    set edge $evaluation::edge
    set rise $start
    set evaluations {}
    for {set index 0} {$index < $count} {incr index} {
        set fall_start [expr {$rise + $edge + $width}]
        set fall [expr {$fall_start + $edge / 2}]
        set decision [expr {$fall + $window}]
        set first [expr {$fall - 2 * $step}]
        set points [expr {int(ceil(($decision - $first) / $step - 1e-9)) + 1}]
        set quiet [expr {$first + $points * $step}]
        lappend evaluations [dict create rise $rise fall_start $fall_start fall $fall \
            fall_end [expr {$fall_start + $edge}] decision $decision first $first points $points \
            quiet $quiet]
        set rise $quiet
    }
    return $evaluations
}

# Pulse RST once an evaluation
proc noise_cost::reset_source {evaluations tail} {
    set edge $evaluation::edge
    set corners [list 0 0]
    foreach evaluation $evaluations {
        set rise [dict get $evaluation rise]
        set fall_start [dict get $evaluation fall_start]
        lappend corners [time_text $rise] 0 [time_text [expr {$rise + $edge}]] {{vdd}} \
            [time_text $fall_start] {{vdd}} [time_text [expr {$fall_start + $edge}]] 0
    }
    if {$tail ne ""} {
        lassign $tail rise hold
        lappend corners [time_text $rise] 0 [time_text [expr {$rise + $edge}]] {{vdd}} \
            [time_text [expr {$rise + $edge + $hold}]] {{vdd}}
    }
    return "VRST rst 0 pwl([join $corners])"
}

# Draw the noise values of every cell and evaluation
# The 1/f part runs over the whole run, so it is drawn once a cell on all grid times.
proc noise_cost::series {evaluations seed step tau} {
    variable white
    variable flicker
    set amplitude [noisesource::amplitude $white $step $tau]
    set pole [expr {1.0 / (2.0 * $noisesource::pi * $tau)}]
    set times {}
    foreach evaluation $evaluations {
        for {set k 0} {$k < [dict get $evaluation points]} {incr k} {
            lappend times [expr {[dict get $evaluation first] + $k * $step}]
        }
    }
    set series [dict create]
    set cell 0
    foreach position [balance::cells] {
        set drift [noisesource::flicker $seed $cell $times $flicker [expr {$pole * $noisesource::band_low}] $pole]
        set offset 0
        set index 0
        foreach evaluation $evaluations {
            set count [dict get $evaluation points]
            set values [lmap draw [noisesource::gaussian $seed [expr {$index + 1}] $cell $count] \
                part [lrange $drift $offset [expr {$offset + $count - 1}]] {
                expr {$amplitude * $draw + $part}
            }]
            dict set series $cell $index $values
            incr offset $count
            incr index
        }
        incr cell
    }
    return [list $amplitude $series]
}

# Strip the call from the arguments of one pwl()
proc noise_cost::arguments {first step values} {
    set text [noisesource::stretch $first $step $values]
    return [string range $text [string length "pwl(time, "] end-1]
}

# Write the noise currents, one a cell or one a cell and evaluation
proc noise_cost::sources {evaluations series step form} {
    set lines {}
    set cell 0
    foreach position [balance::cells] {
        lassign $position row column
        set nodes "qb_${row}_$column q_${row}_$column"
        set stretches {}
        set index 0
        foreach evaluation $evaluations {
            set text [arguments [dict get $evaluation first] $step [dict get $series $cell $index]]
            if {$form eq "split"} {
                lappend lines "Bn_${row}_${column}_$index $nodes I=pwl(time, $text)"
            } else {
                lappend stretches $text
            }
            incr index
        }
        if {$form eq "joined"} { lappend lines "Bn_${row}_$column $nodes I=pwl(time, [join $stretches {, }])" }
        incr cell
    }
    return $lines
}

# Place lines inside puf_array8x8, where the deck cannot reach
proc noise_cost::insert {text extra} {
    set lines {}
    set placed 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.ends\s+puf_array8x8\s*$} $line]} {
            if {$placed} { error "the netlist holds puf_array8x8 twice" }
            lappend lines {*}$extra
            set placed 1
        }
        lappend lines $line
    }
    if {!$placed} { error "the netlist holds no subcircuit puf_array8x8" }
    return [join $lines \n]
}

# Take the eval bench's testbench with RST pulsed once an evaluation
# Drop its least-split source, because no stop condition reads it.
proc noise_cost::testbench {reset vdd} {
    set text [evaluation::testbench XDUT 1e-9 $vdd]
    if {![regsub -line {^VRST .*$} $text $reset text]} { error "the eval testbench has no VRST line" }
    if {![regsub -line {^Bleast .*$} $text "" text]} { error "the eval testbench has no Bleast line" }
    return $text
}

# Form the split of every pair as a vector
proc noise_cost::differences {} {
    set lines {}
    foreach position [balance::cells] {
        lassign $position row column
        lappend lines "let s_${row}_$column = v(xdut.q_${row}_$column) - v(xdut.qb_${row}_$column)"
    }
    return $lines
}

# Interpolate the split of every pair at each time
proc noise_cost::splits {waves times} {
    set count [llength [balance::cells]]
    set result {}
    foreach time $times {
        set row {}
        for {set column 1} {$column <= $count} {incr column} { lappend row [spice::at $waves $column $time] }
        lappend result $row
    }
    return $result
}

# Take the largest split of each list
proc noise_cost::largest {rows} {
    return [lmap row $rows { tcl::mathfunc::max {*}[lmap value $row { expr {abs($value)} }] }]
}

# Run a deck under /usr/bin/time so the CPU of the process is known
proc noise_cost::run {run deck} {
    set log [file rootname $deck].log
    set here [pwd]
    cd [dict get $run dir]
    set started [clock milliseconds]
    set status [catch {exec /usr/bin/time -f "process cpu %U %S" ngspice -b $deck >& $log} message]
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]
    cd $here
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {$status && [lindex $::errorCode 0] ne "NONE"} { error "ngspice failed on [file tail $deck]: $message" }
    if {![regexp {process cpu (\S+) (\S+)} $text -> user system]} { error "no process time in the log of $deck" }
    puts stderr "  ran [file tail $deck] in $wall s"
    return [list $text [expr {$user + $system}] $wall]
}

# Judge the splits at the end of every window
proc noise_cost::judge {decisions window tau} {
    variable sigma_meta
    variable settled
    variable margin
    set floor [expr {$margin * $sigma_meta * exp(-$window / $tau)}]
    set under 0
    set repeats {}
    set least 10.0
    set responses {}
    set index 0
    foreach splits $decisions {
        set bits ""
        set missed 0
        foreach split $splits {
            set size [expr {abs($split)}]
            if {$size < $least} { set least $size }
            if {$size < $settled} {
                incr under
                if {$size < $floor} { set missed 1 }
            }
            append bits [expr {$split > 0 ? 1 : 0}]
        }
        if {$missed} { lappend repeats $index }
        lappend responses $bits
        incr index
    }
    return [dict create floor $floor under $under repeats $repeats least $least responses $responses]
}

proc noise_cost::options {argv} {
    set options [dict create -dir "" -corner tt -form joined -cap 12p -step "" -width 0.9e-9 \
        -window "" -evaluations 40 -seed 1 -noise-seed 1 -noise on -solver sparse -hold 0 -samples 40]
    foreach {key value} $argv {
        if {![dict exists $options $key]} { error "unknown option $key" }
        dict set options $key $value
    }
    if {[dict get $options -dir] eq ""} { error "give a run folder with -dir" }
    if {[dict get $options -form] ni {joined split}} { error "form must be joined or split" }
    if {[dict get $options -noise] ni {on off}} { error "noise must be on or off" }
    if {[dict get $options -solver] ni {sparse klu}} { error "solver must be sparse or klu" }
    set count [dict get $options -evaluations]
    if {![string is integer -strict $count] || $count < 1} { error "evaluations must be a positive count" }
    return $options
}

# Read a SPICE time such as 12p
proc noise_cost::seconds {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6}
    if {[regexp {^([0-9.eE+-]+)([fpnu]?)$} $text -> number unit]} {
        return [expr {$number * ($unit eq "" ? 1.0 : [dict get $scales $unit])}]
    }
    error "'$text' is no time"
}

proc noise_cost::main {argv} {
    variable netlist
    variable ngspice_labels
    variable residual_limit
    set options [options $argv]
    dict with options {}
    set folder [file normalize ${-dir}]
    file mkdir $folder
    set tau [dict get $evaluation::tau ${-corner}]
    set step [expr {${-step} eq "" ? $tau / 3 : [seconds ${-step}]}]
    set window [expr {${-window} eq "" ? 6 * $tau : [seconds ${-window}]}]
    set width [seconds ${-width}]
    set cap ${-cap}
    set hold [seconds ${-hold}]
    puts stderr "noise_cost: ${-corner}, ${-form} sources, NT [point_cost::picoseconds $step],\
        cap $cap, reset [point_cost::picoseconds $width], window [point_cost::picoseconds $window],\
        ${-evaluations} evaluations, load average [point_cost::load]"

    # Lay out the run
    set evaluations [timeline ${-evaluations} $width $window $step]
    set tail ""
    set stop [dict get [lindex $evaluations end] quiet]
    if {$hold > 0} {
        set tail [list $stop $hold]
        set stop [expr {$stop + $evaluation::edge + $hold}]
    }

    # Draw the series and place the sources
    set started [clock milliseconds]
    set extra {}
    set amplitude 0
    if {${-noise} eq "on"} {
        lassign [series $evaluations ${-noise-seed} $step $tau] amplitude series
        set extra [sources $evaluations $series $step ${-form}]
    }
    set handle [open $netlist]
    set text [insert [read $handle] $extra]
    close $handle
    set noisy [file join $folder noisy_array.spice]
    set handle [open $noisy w]
    puts $handle $text
    close $handle
    set drawing [expr {([clock milliseconds] - $started) / 1000.0}]
    puts stderr [format "  drew %d sources of amplitude %.4g A in %.2f s" [llength $extra] $amplitude $drawing]

    # Write the deck
    set run [spice::setup [list -corner ${-corner} -netlist $noisy -dir $folder -seed ${-seed}]]
    set vdd [dict get $run vdd]
    set body [testbench [reset_source $evaluations $tail] $vdd]
    if {${-solver} eq "klu"} { append body "\n.option klu" }
    set falls [lmap evaluation $evaluations { dict get $evaluation fall_start }]
    set ends [lmap evaluation $evaluations { dict get $evaluation decision }]
    set probes {}
    if {$hold > 0} {
        set first [expr {[lindex $tail 0] + $evaluation::edge}]
        for {set delay 50e-12} {$delay <= $hold - 1e-15} {set delay [expr {$delay + 10e-12}]} {
            lappend probes [expr {$first + $delay}]
        }
    }
    set data [file join $folder splits.txt]
    file delete $data
    set vectors [lmap position [balance::cells] { join [list s {*}$position] _ }]
    set half [expr {$vdd / 2}]
    set delays {}
    foreach {edge cross} {rise rise fall fall} {
        lappend delays "meas tran pin_$edge when v(rst)=$half $cross=1" \
            "meas tran line_$edge when v(xdut.r_0)=$half $cross=1" \
            "let ${edge}_delay = line_$edge - pin_$edge" "echo fig ${edge}_delay \$&${edge}_delay"
    }
    set control [join [list "tran 5p [time_text $stop] 0 $cap" "rusage all" {*}[differences] \
        "wrdata $data [join $vectors]" {*}$delays "echo fig ran 1"] \n]
    set deck [spice::deck $run noise "noisy evaluations of puf_array8x8 at ${-corner}" $body $control]

    # Run and read it
    puts stderr "  ngspice -b $deck"
    lassign [run $run $deck] log cpu wall
    set delays [spice::figures $log {ran rise_delay fall_delay}]
    set figures [point_cost::usage $log $ngspice_labels [file tail $deck]]
    set started [clock milliseconds]
    set waves [spice::columns $data [llength $vectors]]
    set decisions [splits $waves $ends]
    set residuals [largest [splits $waves $falls]]
    set reading [expr {([clock milliseconds] - $started) / 1000.0}]
    set verdict [judge $decisions $window $tau]

    # Keep the responses and end splits beside the run
    set handle [open [file join $folder responses.txt] w]
    puts $handle [join [dict get $verdict responses] \n]
    close $handle
    set handle [open [file join $folder decisions.txt] w]
    foreach row $decisions { puts $handle [join [lmap value $row { format %.4e $value }]] }
    close $handle

    # Print the residual curve of the held reset
    if {$hold > 0} {
        set first [expr {[lindex $tail 0] + $evaluation::edge}]
        foreach time $probes residual [largest [splits $waves $probes]] {
            puts [format "held_residual_uv_%s = %.4g" [point_cost::picoseconds [expr {$time - $first}]] \
                [expr {$residual * 1e6}]]
        }
    }

    # Print the figures
    set count [llength $evaluations]
    dict with figures {}
    set load [expr {$total - $analysis}]
    set op [expr {$analysis - $tran}]
    set period 0
    if {$count > 1} { set period [expr {[dict get [lindex $evaluations 1] rise] - [dict get [lindex $evaluations 0] rise]}] }
    puts "evaluations = $count"
    puts "period_ps = [format %.1f [expr {$period * 1e12}]]"
    puts "simulated_ns = [format %.4f [expr {$stop * 1e9}]]"
    puts "amplitude_na = [format %.4g [expr {$amplitude * 1e9}]]"
    puts "accepted_points = [expr {int($points)}]"
    puts "rejected_points = [expr {int($rejected)}]"
    puts "iterations = [expr {int($iterations)}]"
    puts "fill_in = [expr {int($fill)}]"
    puts "tran_s = [format %.3f $tran]"
    puts "load_s = [format %.3f $load]"
    puts "op_s = [format %.3f $op]"
    puts "device_load_s = [format %.3f $device]"
    puts "factor_solve_s = [format %.3f [expr {$factor + $solve}]]"
    puts "ngspice_total_s = [format %.3f $total]"
    puts "process_cpu_s = [format %.3f $cpu]"
    puts "process_wall_s = [format %.3f $wall]"
    puts "series_s = [format %.3f $drawing]"
    puts "reading_s = [format %.3f $reading]"
    puts "points_per_evaluation = [format %.1f [expr {$points / $count}]]"
    puts "tran_s_per_evaluation = [format %.4f [expr {$tran / $count}]]"
    puts "ms_per_point = [format %.2f [expr {1e3 * $tran / $points}]]"

    # Call the split at the RST fall a residual only in a run without sources, because the
    # first noise steps arrive before RST falls.
    set label [expr {${-noise} eq "on" ? "noisy_split" : "residual"}]
    puts "first_${label}_uv = [format %.4g [expr {[lindex $residuals 0] * 1e6}]]"
    if {$count > 1} {
        puts "resolved_${label}_uv = [format %.4g [expr {[tcl::mathfunc::max {*}[lrange $residuals 1 end]] * 1e6}]]"
    }
    puts "r_rise_delay_ps = [format %.1f [expr {[dict get $delays rise_delay] * 1e12}]]"
    puts "r_fall_delay_ps = [format %.1f [expr {[dict get $delays fall_delay] * 1e12}]]"
    puts "decision_floor_uv = [format %.4g [expr {[dict get $verdict floor] * 1e6}]]"
    puts "least_split_mv = [format %.4g [expr {[dict get $verdict least] * 1e3}]]"
    puts "pairs_under_100mv = [dict get $verdict under]"
    puts "evaluations_repeated = [llength [dict get $verdict repeats]]"
    puts "ones = [regexp -all 1 [join [dict get $verdict responses] ""]]"

    # Project the CPU of the samples
    # A repeat is costed as a run of its own from stored data, one evaluation with the window
    # doubled, because the reset leaves no memory of the state before it.
    set repeats [llength [dict get $verdict repeats]]
    set repeat [expr {$load + $op + $tran / $count}]
    if {$period > 0} { set repeat [expr {$load + $op + ($period + $window) / $period * $tran / $count}] }
    set sample [expr {$cpu + $drawing + $reading + $repeats * $repeat}]
    puts "repeat_s = [format %.2f $repeat]"
    puts "sample_cpu_s = [format %.2f $sample]"
    puts "projected_cpu_min = [format %.1f [expr {${-samples} * $sample / 60}]]"
    if {${-noise} eq "off" && [tcl::mathfunc::max {*}$residuals] > $residual_limit} {
        puts stderr "noise_cost: a residual is over [expr {$residual_limit * 1e6}] uV"
    }
    puts stderr "noise_cost: done, load average [point_cost::load]"
}

if {[info script] eq $::argv0} {
    if {[catch {noise_cost::main $argv} message]} {
        puts stderr "noise_cost failed: $message"
        exit 1
    }
}
