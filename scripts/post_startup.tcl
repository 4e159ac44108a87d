# ---------------------------------------------------------------- post_startup.tcl
# Settling of both OTA output common modes after the supply ramp

source [file join [file dirname [info script]] measure.tcl]

if {[llength $argv] != 1 || ![info exists env(SIGNOFF_VDD)]} {
    puts stderr "usage: SIGNOFF_VDD=V tclsh post_startup.tcl TABLE"
    exit 2
}
set path [lindex $argv 0]
set band 0.02

if {[catch {
    set table [measure::read_table $path {time supply reference clock cds_cm int_cm}]
    set time [measure::column $table time]
    set supply_up [lindex [measure::crossings $time [measure::column $table supply] [expr {0.9 * $env(SIGNOFF_VDD)}] rise] 0]
    if {$supply_up eq ""} {
        error "the supply never reaches 90 %"
    }

    # Switched-capacitor outputs are judged where they have settled, 2 ns
    # before each clock edge.
    set edges [measure::crossings $time [measure::column $table clock] [expr {$env(SIGNOFF_VDD) / 2.0}] both]
    set samples [lmap edge $edges {expr {$edge > $supply_up + 2e-9 ? $edge - 2e-9 : [continue]}}]
    foreach amplifier {cds int} {
        set settled($amplifier) [expr {[measure::last_outside $time [measure::column $table ${amplifier}_cm] \
            [measure::column $table reference] $samples $band] - $supply_up}]
    }
} message]} {
    puts stderr "post_startup: $message"
    exit 1
}

measure::figure cds_settle_us [expr {1e6 * $settled(cds)}]
measure::figure int_settle_us [expr {1e6 * $settled(int)}]
measure::figure settle_us [expr {1e6 * max($settled(cds), $settled(int))}]
