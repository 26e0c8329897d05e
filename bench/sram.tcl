# SRAM timing of the extracted array

set here [file dirname [file normalize [info script]]]
source [file join $here pattern.tcl]
source [file join $here cellnet.tcl]

namespace eval sram {
    # Long phases, so that every event completes inside its own phase
    variable phases {precharge 0.6e-9 lead 0.6e-9 wordline 0.8e-9 off 0.5e-9 sense 0.7e-9}
    variable row 7

    # The read returns 00101010. Odd columns are mirrored, so neighbouring columns
    # have bitlines side by side, and a floating high bitline follows a falling
    # neighbour. Columns 2 to 7 each have such a neighbour, which is the slowest read.
    # BL[0] has no bitline beside it and BLB[0] lies beside BLB[1], which holds its
    # level, so the split of column 0 is the fall of BL[0] alone.
    variable word 11010101

    # Step cap of the transient, checked once against a cap five times finer
    variable cap 10p

    # Precharge is complete when every bitline is this close to vdd, in units of vdd
    variable restored 0.02

    # Junction and overlap constants of the typical lv models, per model
    # bottom, sti and gate: zero-bias capacitance (F/m2, F/m, F/m), built-in voltage,
    # grading. overlap: overlap length of an extracted device over the overlap oxide (m, m).
    variable junction {
        nmos {bottom {0.97636e-3 0.70829 0.31309} sti {2.5279e-11 0.79368 0.27362}
              gate {3e-11 2.0 0.5424} overlap {2.0423e-8 2.2404e-9} well 0}
        pmos {bottom {0.86306e-3 0.7686 0.3618} sti {3.1915e-11 1.7036 0.2548}
              gate {2.7474e-11 1.399 0.6475} overlap {1.6404e-8 1.9704e-9} well 1}
    }
}

# Capacitance of a bitline net from the extracted netlist, by hand formulas
# The wiring is the sum of the extracted capacitors on the net. Each device adds its
# junction at the bias of a bitline at vdd and its gate overlap.
proc sram::bitline_load {text net vdd} {
    variable junction
    set subcircuits [cellnet::subcircuits $text]
    if {![dict exists $subcircuits puf_array8x8]} { error "netlist has no subcircuit puf_array8x8" }
    set wiring 0.0
    set devices 0.0
    set count 0
    foreach words [dict get $subcircuits puf_array8x8 elements] {
        set kind [string tolower [string index [lindex $words 0] 0]]
        if {$kind eq "c"} {
            if {[llength $words] < 4} { error "capacitor line too short: [join $words]" }
            if {$net in [lrange $words 1 2]} {
                set wiring [expr {$wiring + [cellnet::number [lindex $words 3]]}]
            }
            continue
        }
        if {$kind ne "x"} continue
        lassign [cellnet::instance $words] nodes master parameters
        if {![dict exists $cellnet::models $master]} continue
        if {[llength $nodes] != 4} { error "device [lindex $words 0] has [llength $nodes] nodes" }
        lassign $nodes drain gate source
        set type [dict get $cellnet::models $master]
        foreach {side node} [list d $drain s $source] {
            if {$node ne $net} continue
            foreach key [list a$side p$side w] {
                if {![dict exists $parameters $key]} { error "device [lindex $words 0] has no $key" }
            }
            set area [cellnet::number [dict get $parameters a$side]]
            set perimeter [cellnet::number [dict get $parameters p$side]]
            set width [cellnet::number [dict get $parameters w]]
            set constants [dict get $junction $type]
            set bias [expr {[dict get $constants well] ? 0.0 : $vdd}]
            set load 0.0
            foreach {part size} [list bottom $area sti $perimeter gate $width] {
                lassign [dict get $constants $part] zero builtin grading
                set load [expr {$load + $size * $zero * pow(1 + $bias / $builtin, -$grading)}]
            }
            lassign [dict get $constants overlap] length oxide
            set load [expr {$load + $width * $length * 3.9 * 8.854e-12 / $oxide}]
            set devices [expr {$devices + $load}]
            incr count
        }
    }
    if {$count == 0} { error "no device drain or source lies on net $net" }
    return [dict create wiring $wiring devices $devices count $count \
        total [expr {$wiring + $devices}]]
}

# Find when a column passes a level in a sense after a time
proc sram::crossing {rows column level from sense} {
    if {$sense ni {rise fall}} { error "unknown sense '$sense'" }
    set previous ""
    foreach row $rows {
        set t [lindex $row 0]
        if {$t < $from} continue
        set value [lindex $row $column]
        if {$previous ne ""} {
            set v0 [lindex $previous $column]
            if {($sense eq "rise" && $v0 < $level && $value >= $level)
                    || ($sense eq "fall" && $v0 > $level && $value <= $level)} {
                set t0 [lindex $previous 0]
                return [expr {$t0 + ($t - $t0) * ($level - $v0) / ($value - $v0)}]
            }
        }
        set previous $row
    }
    error "column $column does not [expr {$sense eq "rise" ? "rise" : "fall"}] through $level after $from"
}

# Take the largest of several delays
proc sram::worst {values} {
    if {[llength $values] == 0} { error "no delay to compare" }
    foreach value $values {
        if {![string is double -strict $value]} { error "delay is not a number: $value" }
    }
    return [tcl::mathfunc::max {*}$values]
}

# Measure the phases of one write, one flipping write and one read of a row
proc sram::measure {run} {
    variable cap
    variable phases
    variable row
    variable word
    set columns $pattern::columns
    set flipped [pattern::complement $word]
    set schedule [list [list write $row $word] [list write $row $flipped] [list read $row $flipped]]
    set waves [pattern::waves $schedule $phases]

    # Probe the pins, the bitlines and the storage pairs of the row
    set probes [list v(pre_n) v(we) v(sel$row) v(xdut.wl_$row)]
    foreach name {bl blb} {
        for {set column 0} {$column < $columns} {incr column} { lappend probes v($name$column) }
    }
    set lets {}
    for {set column 0} {$column < $columns} {incr column} {
        append lets "let split$column = v(xdut.q_${row}_$column) - v(xdut.qb_${row}_$column)\n"
        lappend probes split$column
    }
    for {set column 0} {$column < $columns} {incr column} {
        append lets "let difference$column = v(bl$column) - v(blb$column)\n"
        lappend probes difference$column
    }
    set data [file join [dict get $run dir] sram.txt]
    file delete $data
    set deck [spice::deck $run sram "SRAM timing" \
        [pattern::testbench [pattern::sources [dict get $waves points]]] \
        "tran 2p [format %.6g [dict get $waves stop]] 0 $cap
${lets}wrdata $data [join $probes]
echo fig ran 1"]
    spice::figures [spice::run $run $deck] ran
    spice::columns $data [llength $probes]
}

# Find the events in the waveform rows of the run
proc sram::analyse {rows vdd} {
    variable phases
    variable word
    variable restored
    set columns $pattern::columns
    set flipped [pattern::complement $word]
    set cycle [pattern::cycle $phases]
    set half [expr {$vdd / 2}]
    set bl 5
    set blb [expr {5 + $columns}]
    set split [expr {5 + 2 * $columns}]
    set difference [expr {5 + 3 * $columns}]

    # Write: WE to the written bitline low, SEL to the storage pair 0.8 vdd apart
    set second [expr {$pattern::edge + $cycle}]
    set we [crossing $rows 2 $half $second rise]
    set select [crossing $rows 3 $half $second rise]
    set drives {}
    set writes {}
    for {set column 0} {$column < $columns} {incr column} {
        set one [expr {[string index $flipped $column] eq "1"}]
        set low [expr {$one ? $blb + $column : $bl + $column}]
        lappend drives [expr {[crossing $rows $low [expr {0.1 * $vdd}] $we fall] - $we}]
        set level [expr {($one ? 0.8 : -0.8) * $vdd}]
        lappend writes [expr {[crossing $rows [expr {$split + $column}] $level $select \
            [expr {$one ? "rise" : "fall"}]] - $select}]
    }

    # Precharge: PRE_N low to every bitline within the restored level
    set third [expr {$second + $cycle}]
    set precharge [crossing $rows 1 $half $third fall]
    set level [expr {(1 - $restored) * $vdd}]
    set restores {}
    for {set column $bl} {$column < $split} {incr column} {
        if {[spice::at $rows $column $precharge] >= $level} {
            lappend restores 0.0
        } else {
            lappend restores [expr {[crossing $rows $column $level $precharge rise] - $precharge}]
        }
    }

    # Read: SEL to a 0.1 vdd split, and SEL low to the wordline off
    set select [crossing $rows 3 $half $third rise]
    set reads {}
    for {set column 0} {$column < $columns} {incr column} {
        set one [expr {[string index $flipped $column] eq "1"}]
        lappend reads [expr {[crossing $rows [expr {$difference + $column}] \
            [expr {($one ? 0.1 : -0.1) * $vdd}] $select [expr {$one ? "rise" : "fall"}]] - $select}]
    }
    set opened [crossing $rows 4 $half $select rise]
    set release [crossing $rows 3 $half $select fall]
    set off [expr {[crossing $rows 4 [expr {0.1 * $vdd}] $release fall] - $release}]
    dict create drive [worst $drives] write [worst $writes] \
        precharge [worst $restores] read [worst $reads] off $off \
        select $select opened $opened
}

# Split of column 0 in its expected sense, the sense delay after SEL passes vdd/2 in the read
proc sram::column_split {rows events sense} {
    variable word
    set difference [expr {5 + 3 * $pattern::columns}]
    set split [spice::at $rows $difference [expr {[dict get $events select] + $sense}]]
    if {[string index [pattern::complement $word] 0] eq "0"} { set split [expr {-$split}] }
    return $split
}

proc sram::main {argv} {
    set run [spice::setup $argv]
    set vdd [dict get $run vdd]
    set corner [dict get $run corner]
    puts stderr "sram bench at $corner"

    # Time every event
    set rows [measure $run]
    set events [analyse $rows $vdd]
    foreach name {drive write precharge read off} {
        spice::report ${name}_ps [expr {[dict get $events $name] * 1e12}] %.1f
    }

    # Report the cycle of the pattern and the least margin of its phases
    set phases [pattern::phases $corner]
    spice::report cycle_ns [expr {[pattern::cycle $phases] * 1e9}]
    spice::report margin [margin $phases $events] %.3f

    # Compare the split of column 0 at the sense delay with I t / C
    set current [lindex [read_currents $run [pattern::complement $sram::word]] 0]
    set handle [open [dict get $run netlist]]
    set load [bitline_load [read $handle] {BL[0]} $vdd]
    close $handle
    set sense [dict get $phases sense]
    set split [column_split $rows $events $sense]
    set time [expr {[dict get $events select] + $sense - [dict get $events opened]}]
    set hand [expr {$current * $time / [dict get $load total]}]
    spice::report read_current_ua [expr {$current * 1e6}] %.2f
    spice::report bitline_ff [expr {[dict get $load total] * 1e15}] %.2f
    spice::report integration_ps [expr {$time * 1e12}] %.1f
    spice::report split_mv [expr {$split * 1e3}] %.1f
    spice::report split_hand_mv [expr {$hand * 1e3}] %.1f
    spice::report split_ratio [expr {$split / $hand}] %.3f
}

# Least ratio of a phase to the event that it must hold
proc sram::margin {phases events} {
    set least ""
    foreach {phase event} {precharge precharge lead drive wordline write off off sense read} {
        set time [dict get $events $event]
        if {$time <= 0} { error "event $event has no positive time: $time" }
        set ratio [expr {[dict get $phases $phase] / $time}]
        if {$least eq "" || $ratio < $least} { set least $ratio }
    }
    return $least
}

# Read current of every cell of the row with both bitlines held at vdd
# The word lies in the cells through nodesets on their labelled storage nodes, and the
# current out of the low node's bitline source is the cell's read current.
proc sram::read_currents {run word} {
    variable row
    set columns $pattern::columns
    set vdd [dict get $run vdd]
    set sources "VPRE_N pre_n 0 {vdd}\nVWE we 0 0"
    set nodesets {}
    for {set r 0} {$r < $pattern::rows} {incr r} {
        append sources "\nVSEL$r sel$r 0 [expr {$r == $row ? "{vdd}" : "0"}]"
    }
    set prints {}
    for {set column 0} {$column < $columns} {incr column} {
        append sources "\nVD$column d$column 0 0\nVBL$column bl$column 0 {vdd}\nVBLB$column blb$column 0 {vdd}"
        set one [expr {[string index $word $column] eq "1"}]
        lappend nodesets "v(xdut.q_${row}_$column)=[expr {$one ? $vdd : 0}]" \
            "v(xdut.qb_${row}_$column)=[expr {$one ? 0 : $vdd}]"
        set source [expr {$one ? "vblb$column" : "vbl$column"}]
        lappend prints "echo fig current$column \$&i($source)"
    }
    set deck [spice::deck $run current "read current" \
        "[pattern::testbench $sources]\n.nodeset [join $nodesets]" \
        "op\n[join $prints \n]"]
    set figures [spice::figures [spice::run $run $deck]]
    set currents {}
    for {set column 0} {$column < $columns} {incr column} {
        if {![dict exists $figures current$column]} { error "no read current for column $column" }
        lappend currents [expr {-[dict get $figures current$column]}]
    }
    return $currents
}

if {[info script] eq $::argv0} {
    if {[catch {sram::main $argv} message]} {
        puts stderr "sram bench failed: $message"
        exit 1
    }
}
