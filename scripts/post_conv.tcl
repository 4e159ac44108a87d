# ---------------------------------------------------------------- post_conv.tcl
# Counts of the conversion benches against their ideal

source [file join [file dirname [info script]] measure.tcl]

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh post_conv.tcl TABLE CYCLES CONVERSIONS"
    exit 2
}
lassign $argv path cycles expected
if {![info exists env(SIGNOFF_VDD)]} {
    puts stderr "post_conv: SIGNOFF_VDD is not set"
    exit 2
}
set threshold [expr {$env(SIGNOFF_VDD) / 2.0}]
set full_scale 0.5

set needed {time pix clock vcm az sin rowrst rowtx p1 done cdsp cdsn}
for {set bit 0} {$bit < 10} {incr bit} {
    lappend needed d$bit
}

if {[catch {
    set table [measure::read_table $path $needed]
    set results [measure::conversions $table $cycles $full_scale $threshold]
    if {[llength $results] != $expected} {
        error "$path holds [llength $results] conversions, not $expected"
    }
    set timings [lmap conversion $results {measure::sample_timing $table $conversion $threshold}]
    set settlings [lmap conversion $results {measure::sampling_settling $table $conversion $threshold}]
    set worst [measure::worst_settling $settlings]
} message]} {
    puts stderr "post_conv: $message"
    exit 1
}

# ---------------------------------------------------------------- figures

foreach conversion $results timing $timings settling $settlings {
    measure::figure input_mv [expr {1e3 * ([dict get $conversion reset_level] - [dict get $conversion signal_level])}]
    measure::figure count [dict get $conversion count] %d
    measure::figure ideal_count [dict get $conversion ideal]
    measure::figure error_counts [dict get $conversion error]
    measure::figure reset_to_az_ns [expr {1e9 * [dict get $timing reset_to_az]}]
    measure::figure transfer_to_sin_ns [expr {1e9 * [dict get $timing transfer_to_sin]}]
    measure::figure p1_to_sample_ns [expr {1e9 * [dict get $timing p1_to_sample]}]
    foreach edge {az sin} {
        measure::figure settle_${edge}_uv [expr {1e6 * [dict get $settling settle_$edge]}]
        measure::figure ratio_${edge} [dict get $settling ratio_$edge]
        measure::figure cm_${edge}_mv [expr {1e3 * [dict get $settling cm_$edge]}]
    }
}

# ---------------------------------------------------------------- worst edges

measure::figure settle_worst_uv [expr {1e6 * [dict get $worst residual]}]
measure::figure cm_worst_mv [expr {1e3 * [dict get $worst cm]}]
