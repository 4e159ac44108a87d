# ---------------------------------------------------------------- post_noise.tcl
# Input-referred thermal noise of one 1024-cycle conversion

source [file join [file dirname [info script]] measure.tcl]

if {[llength $argv] != 1 || ![info exists env(SIGNOFF_TEMP)]} {
    puts stderr "usage: SIGNOFF_TEMP=C tclsh post_noise.tcl RUN_FOLDER"
    exit 2
}
set folder [lindex $argv 0]

# ---------------------------------------------------------------- design values
# Capacitor arrays of the cells at the nominal MIM density (2 fF/um2 over each
# unit's drawn size plus 0.15 um): Cin and Cf are four 22.4 um units, Cs two
# 11 um units and Cint four.
set boltzmann 1.380649e-23
set input_capacitor 4.068e-12
set feedback_capacitor 4.068e-12
set sampling_capacitor 0.497e-12
set integrating_capacitor 0.995e-12
set cycles 1024

if {[catch {
    set kt [expr {$boltzmann * ($env(SIGNOFF_TEMP) + 273.15)}]
    set errors [measure::log_figures [file join $folder run.log] op_cm_error_mv]
    if {[llength $errors] != 3} {
        error "run.log gives [llength $errors] operating points for 3 states"
    }
    foreach error $errors {
        if {abs($error) > 20.0} {
            error "an operating point's output common mode is $error mV from VCM, beyond 20 mV"
        }
    }
    set sections [measure::noise_sections [file join $folder run.log]]
    foreach section {az transfer line integrator} {
        if {![dict exists $sections $section]} {
            error "run.log has no noise section $section"
        }
    }

    set ratio [expr {$input_capacitor / $feedback_capacitor}]

    # Switch kT/C: the output short and the Cf plate switch of each side at az
    # release, and the sin switch of each side on Cin.
    set term(az_switches) [expr {4 * $kt / $feedback_capacitor}]
    set term(sin_switches) [expr {2 * $kt / $input_capacitor}]

    # OTA noise on the summing nodes, frozen on Cf at az release, reaches the
    # output with 1 + Cin/Cf, and that frozen on Cin at sin release with Cin/Cf.
    # The bias devices' noise reaches the summing nodes through the OTA's
    # bias lines and is counted with it. The switches' own noise is the kT/C
    # above.
    set ota_az [measure::thermal_power [dict get $sections az] {.xcds.x_ota. .xbias.}]
    set ota_transfer [measure::thermal_power [dict get $sections transfer] {.xcds.x_ota. .xbias.}]
    set term(ota_az) [expr {(1 + $ratio) ** 2 * $ota_az}]
    set term(ota_sin) [expr {$ratio ** 2 * $ota_transfer}]

    # The pixel follower, the column load and the bias of its gate, sampled at both edges.
    set term(line) [expr {2 * [measure::thermal_power [dict get $sections line] {.xpixel. .xload. .xbias.}]}]

    # The integrator's sampling kT/C and OTA noise, referred to its input and
    # averaged over the conversion.
    set integrator [measure::thermal_power [dict get $sections integrator] {.xint.x1. .xbias.}]
    set term(integrator) [expr {(4 * $kt / $sampling_capacitor \
        + $integrator * ($integrating_capacitor / $sampling_capacitor) ** 2) / $cycles}]
} message]} {
    puts stderr "post_noise: $message"
    exit 1
}

# ---------------------------------------------------------------- figures

set total 0.0
foreach name [lsort [array names term]] {
    measure::figure ${name}_uv [expr {1e6 * sqrt($term($name))}]
    set total [expr {$total + $term($name)}]
}
measure::figure input_uv [expr {1e6 * sqrt($total)}]
