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

# The droop of the held output over the 256 us of a 1024-cycle conversion comes
# from the dc leakage that the holding paths supply in the two hold states; a
# transient's slope over a few microseconds is no measure of picoamperes, as
# its integration error is larger. Cf is six 22.4 um cap_mim_m3_1 units,
# 6.02 pF, and an input plate carries about 115 fF besides Cin.
set conversion_hold 256e-6
set cf 6.02e-12
set plate_share [expr {6.02 / (6.02 + 0.115)}]

if {[catch {
    set results [measure::loop_states $folder $states 20.0]
    foreach level $levels {
        set droop($level) [measure::worst_abs [lmap state {hold_cs hold_free} {
            measure::hold_droop [file join $folder leak_${state}_$level.txt] $cf $plate_share $conversion_hold
        }]]
    }
} message]} {
    puts stderr "post_cds: $message"
    exit 1
}

# In autozero each input is tied to an output, so the gain comes from the other states.
measure::print_loops $results [lsearch -all -inline -not $states az_*]
foreach level $levels {
    measure::figure droop_mv_$level [expr {1e3 * $droop($level)}]
}
measure::figure droop_mv [expr {1e3 * [measure::worst_abs [lmap level $levels {set droop($level)}]]}]
