# ---------------------------------------------------------------- post_loop.tcl
# OTA gain and loop margins from the injection tables

source [file join [file dirname [info script]] measure.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh post_loop.tcl RUN_FOLDER STATES"
    exit 2
}
lassign $argv folder states

if {[catch {set results [measure::loop_states $folder $states 20.0]} message]} {
    puts stderr "post_loop: $message"
    exit 1
}
measure::print_loops $results
