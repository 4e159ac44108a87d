# ---------------------------------------------------------------- post_offset.tcl
# Column offset from the count and the final integrator state

source [file join [file dirname [info script]] measure.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh post_offset.tcl TABLE CYCLES"
    exit 2
}
lassign $argv path cycles
if {![info exists env(SIGNOFF_VDD)]} {
    puts stderr "post_offset: SIGNOFF_VDD is not set"
    exit 2
}
set threshold [expr {$env(SIGNOFF_VDD) / 2.0}]
set full_scale 0.5
set capacitor_ratio 2.0
set quarter_period 62.5e-9

set needed {time pix az sin rowrst rowtx p1 done q intp intn cdsp cdsn}
for {set bit 0} {$bit < 10} {incr bit} {
    lappend needed d$bit
}

if {[catch {
    set table [measure::read_table $path $needed]
    set time [measure::column $table time]
    set results [measure::conversions $table $cycles $full_scale $threshold]
    if {[llength $results] != 2} {
        error "$path holds [llength $results] conversions, not 2"
    }

    # ---------------------------------------------------------------- offset
    # u[N] is read in the first half of the done cycle, where the integrator holds.
    lassign $results conversion probed
    set done_time [dict get $conversion done_time]
    set input [expr {[dict get $conversion reset_level] - [dict get $conversion signal_level]}]
    set read_time [expr {$done_time + $quarter_period}]
    set final_state [expr {[measure::value_at $time [measure::column $table intp] $read_time] \
        - [measure::value_at $time [measure::column $table intn] $read_time]}]
    set held [expr {[measure::value_at $time [measure::column $table cdsp] $read_time] \
        - [measure::value_at $time [measure::column $table cdsn] $read_time]}]
    set equivalent [measure::input_offset [dict get $conversion count] $final_state $cycles $full_scale $capacitor_ratio]

    # ---------------------------------------------------------------- comparator
    # In the second row each counted decision is taken on the probed state just
    # before its p1 edge, and read just before the falling clock edge that counts it.
    set strobes {}
    foreach strobe [measure::crossings $time [measure::column $table p1] $threshold rise] {
        if {$strobe > $done_time && $strobe < [dict get $probed done_time]} {
            lappend strobes $strobe
        }
    }
    set strobes [lrange $strobes 1 end]
    if {[llength $strobes] != $cycles} {
        error "found [llength $strobes] counted decisions in the probed row, not $cycles"
    }
    set states {}
    set decisions {}
    foreach strobe $strobes {
        set before [expr {$strobe - 1e-9}]
        lappend states [expr {[measure::value_at $time [measure::column $table intp] $before] \
            - [measure::value_at $time [measure::column $table intn] $before]}]
        lappend decisions [expr {[measure::value_at $time [measure::column $table q] [expr {$strobe + 100e-9}]] > $threshold}]
    }
    lassign [measure::threshold_bracket $states $decisions] low high
} message]} {
    puts stderr "post_offset: $message"
    exit 1
}

# ---------------------------------------------------------------- figures

measure::figure input_mv [expr {1e3 * $input}]
measure::figure count [dict get $conversion count] %d
measure::figure final_state_mv [expr {1e3 * $final_state}]
measure::figure cds_offset_mv [expr {1e3 * ($held - $input)}]
measure::figure col_offset_mv [expr {1e3 * ($equivalent - $input)}]
measure::figure cmp_offset_mv [expr {1e3 * ($low + $high) / 2.0}]
measure::figure cmp_bracket_mv [expr {1e3 * ($high - $low)}]
