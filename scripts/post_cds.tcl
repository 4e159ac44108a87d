# ---------------------------------------------------------------- post_cds.tcl
# CDS amplifier loops in every state, and droop of the held output

source [file join [file dirname [info script]] measure.tcl]

if {[llength $argv] != 1 || ![info exists env(SIGNOFF_VDD)]} {
    puts stderr "usage: SIGNOFF_VDD=V tclsh post_cds.tcl RUN_FOLDER"
    exit 2
}
set folder [lindex $argv 0]
set levels {zero half full}
set states {}
foreach level $levels {
    foreach state {az transfer hold_cs hold_free} {
        lappend states ${state}_$level
    }
}

# The held output is read 2 ns before each c1 edge from 15 us, a microsecond
# after the integrator stops sampling, to the end of the run. Its slope is
# scaled to the 256 us of a 1024-cycle conversion.
set hold_from 15e-6
set conversion_hold 256e-6

if {[catch {
    set results [measure::loop_states $folder $states 20.0]
    foreach level $levels {
        set table [measure::read_table [file join $folder droop_$level.txt] {time droop clock}]
        set time [measure::column $table time]
        set edges [measure::crossings $time [measure::column $table clock] [expr {$env(SIGNOFF_VDD) / 2.0}] rise]
        set samples [lmap edge $edges {expr {$edge > $hold_from ? $edge - 2e-9 : [continue]}}]
        set values [lmap sample $samples {measure::value_at $time [measure::column $table droop] $sample}]
        set droop($level) [expr {[measure::slope $samples $values] * $conversion_hold}]
    }
} message]} {
    puts stderr "post_cds: $message"
    exit 1
}

measure::print_loops $results
foreach level $levels {
    measure::figure droop_mv_$level [expr {1e3 * $droop($level)}]
}
measure::figure droop_mv [expr {1e3 * [measure::worst_abs [lmap level $levels {set droop($level)}]]}]
