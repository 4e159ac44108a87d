# ---------------------------------------------------------------- post_noise.tcl
# Input-referred thermal noise of one 1024-cycle conversion

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] noise.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh post_noise.tcl RUN_FOLDER"
    exit 2
}
set folder [lindex $argv 0]
set cycles 1024
set limit_mv 20.0
set listed 6

if {[catch {noise::bench $folder $cycles $limit_mv} result]} {
    puts stderr "post_noise: $result"
    exit 1
}

# ---------------------------------------------------------------- partition
# Plain lines, so that only the figures below are read as figures.
set terms [dict get $result terms]
puts "Estimate from .noise of the capacitor voltages that az, sin and the integrator phases freeze,"
puts "every device of the column in each run, no kT/C added, CDS gain [dict get $result ratio],\
    $cycles cycles, flicker parts left out."
foreach term {az sin integrator} {
    set power [dict get $terms $term]
    puts "largest devices of the $term term, uV rms at the line and share of the term:"
    foreach {device value} [noise::largest [dict get $result shares $term] $listed] {
        set share [expr {$power > 0 ? 100.0 * $value / $power : 0.0}]
        puts [format "  %-40s %8.2f %6.1f %%" $device [expr {1e6 * sqrt($value)}] $share]
    }
}

# ---------------------------------------------------------------- figures
foreach term {az sin integrator} {
    measure::figure ${term}_uv [expr {1e6 * sqrt([dict get $terms $term])}]
}
measure::figure input_uv [expr {1e6 * [dict get $result total]}]
