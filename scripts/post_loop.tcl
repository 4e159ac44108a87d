# ---------------------------------------------------------------- post_loop.tcl
# OTA gain and loop margins from the injection tables

source [file join [file dirname [info script]] measure.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh post_loop.tcl RUN_FOLDER STATES"
    exit 2
}
lassign $argv folder states
set limit_mv 20.0

proc complex_at {table name index} {
    list [lindex [dict get $table $name.re] $index] [lindex [dict get $table $name.im] $index]
}

if {[catch {
    # ---------------------------------------------------------------- operating points
    # The deck prints the output common mode of every state's operating point.
    set errors [measure::log_figures [file join $folder run.log] op_cm_error_mv]
    if {[llength $errors] != [llength $states]} {
        error "run.log gives [llength $errors] operating points for [llength $states] states"
    }
    foreach state $states error $errors {
        if {abs($error) > $limit_mv} {
            error "the output common mode of state $state is $error mV from VCM, beyond $limit_mv mV"
        }
    }

    # ---------------------------------------------------------------- loops
    set results {}
    foreach state $states {
        set columns {}
        foreach name {s1 o1 s2 o2 s3 o3 s4 o4} {
            lappend columns $name.re $name.im
        }
        set table [measure::read_table [file join $folder loop_$state.txt] [list frequency {*}$columns]]
        set frequencies [dict get $table frequency]
        foreach loop {dm cm} {
            set reals {}
            set imaginaries {}
            set first [expr {$loop eq "dm" ? 1 : 3}]
            set second [expr {$first + 1}]
            for {set index 0} {$index < [llength $frequencies]} {incr index} {
                lassign [measure::return_ratio [complex_at $table s$first $index] [complex_at $table o$first $index] \
                    [complex_at $table s$second $index] [complex_at $table o$second $index]] real imaginary
                lappend reals $real
                lappend imaginaries $imaginary
            }
            dict set results $state pm_$loop [dict get [measure::loop_margin $frequencies $reals $imaginaries] phase_margin_deg]
            if {$loop eq "dm"} {
                dict set results $state unity_mhz [expr {[dict get [measure::loop_margin $frequencies $reals $imaginaries] unity_hz] / 1e6}]
            }
        }
        set gain [measure::c_div [complex_at $table o1 0] [complex_at $table s1 0]]
        dict set results $state gain [measure::magnitude_db {*}$gain]
    }
} message]} {
    puts stderr "post_loop: $message"
    exit 1
}

# ---------------------------------------------------------------- figures

foreach state $states {
    measure::figure gain_db_$state [dict get $results $state gain]
    measure::figure pm_dm_deg_$state [dict get $results $state pm_dm]
    measure::figure pm_cm_deg_$state [dict get $results $state pm_cm]
    measure::figure unity_mhz_$state [dict get $results $state unity_mhz]
}
measure::figure gain_db [measure::smallest [lmap state $states {dict get $results $state gain}]]
measure::figure pm_dm_deg [measure::smallest [lmap state $states {dict get $results $state pm_dm}]]
measure::figure pm_cm_deg [measure::smallest [lmap state $states {dict get $results $state pm_cm}]]
