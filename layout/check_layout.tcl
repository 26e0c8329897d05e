# Layout structure check run

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout structure.tcl]

# Cell and folders come from the environment, so that tests can point elsewhere
set build [file join $root build]
if {[info exists env(KP_BUILD)]} {
    set build [file normalize $env(KP_BUILD)]
}
if {![info exists env(KP_CHECK_CELL)] || $env(KP_CHECK_CELL) eq ""} {
    puts stderr "check-layout: KP_CHECK_CELL names no cell"
    exit 1
}
set cell $env(KP_CHECK_CELL)

drc off
if {[catch {
    kp::check_structure [file join $build gds $cell.gds] $cell \
        [file join $build layout $cell.record] [file join $build check $cell]
} message]} {
    puts stderr "check-layout: FAIL $message"
    exit 1
}
puts "check-layout: pass $message"
exit 0
