# ---------------------------------------------------------------- noise.test
# Unit tests of the noise estimate

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts noise.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc uv {power} {
    format %.3f [expr {1e6 * sqrt($power)}]
}

# A copy of the good case with one file replaced by the given text.
proc case_with {name file text} {
    set folder [makeDirectory $name]
    foreach path [glob -directory [file join $::cases noise_good] *] {
        file copy -force $path $folder
    }
    set channel [open [file join $folder $file] w]
    puts -nonewline $channel $text
    close $channel
    return $folder
}

# ---------------------------------------------------------------- one run
# noise_good/noise_az.txt: a MOS device of 40 uV and a resistor of 30 uV,
# total 50 uV. noise_transfer.txt: 50 uV with 30 uV of flicker, so 40 uV
# thermal, and 120 uV, total 130 uV.

test noise-run-devices {each device's thermal power, MOS and resistor} -body {
    set devices [noise::read_run [file join $cases noise_good noise_az.txt]]
    lmap {name power} $devices {list $name [uv $power]}
} -result {{xcds.x_ota.xm1 40.000} {xload.xr1.x0.rbody 30.000}}

test noise-run-flicker {the flicker part is taken out in power} -body {
    set devices [noise::read_run [file join $cases noise_good noise_transfer.txt]]
    list [uv [dict get $devices xpixel.xfollow]] [uv [noise::power $devices]]
} -result {40.000 126.491}

test noise-run-missing {a missing run fails} -body {
    noise::read_run [file join $cases noise_no_such_run.txt]
} -returnCodes error -match glob -result {no noise run *}

test noise-run-garbled {a garbled value fails} -body {
    noise::read_run [file join $cases noise_garbled.txt]
} -returnCodes error -match glob -result {*line 2: the noise of * is '4.0e-O5'}

test noise-run-nan {a nan fails} -body {
    noise::read_run [file join $cases noise_nan.txt]
} -returnCodes error -match glob -result {*is 'nan'}

test noise-run-short {devices that do not add up to the total fail} -body {
    noise::read_run [file join $cases noise_short.txt]
} -returnCodes error -match glob -result {*add up to 4e-05 V rms, not the total of 5.0e-05}

test noise-run-unknown {an entry of an unknown kind fails} -body {
    noise::read_run [file join $cases noise_unknown.txt]
} -returnCodes error -match glob -result {*unknown noise entry onoise_total.d.xcds.d1}

# ---------------------------------------------------------------- estimate
# With r = 2 and 16 cycles: r vCin - vCf of 50 uV gives 25 uV at the line,
# vCin of 126.491 uV gives 126.491 uV, and Cs voltages of 100 uV in p1 and in
# p2 give sqrt(2e-8 / 16 / 4), 17.678 uV. The total is 130.144 uV.

test noise-estimate-terms {the three terms on a known input} -body {
    set terms [noise::estimate 25e-10 160e-10 100e-10 100e-10 2 16]
    lmap term {az sin integrator} {uv [dict get $terms $term]}
} -result {25.000 126.491 17.678}

test noise-estimate-gain {the CDS gain divides the autozero and integrator terms alone} -body {
    set terms [noise::estimate 25e-10 160e-10 100e-10 100e-10 0.5 16]
    lmap term {az sin integrator} {uv [dict get $terms $term]}
} -result {100.000 126.491 70.711}

test noise-estimate-negative-gain {a CDS gain of the wrong sign fails} -body {
    noise::estimate 25e-10 160e-10 100e-10 100e-10 -2 16
} -returnCodes error -match glob -result {the CDS gain Cin/Cf must be positive*}

test noise-estimate-cycles {a conversion of no cycles fails} -body {
    noise::estimate 25e-10 160e-10 100e-10 100e-10 2 0
} -returnCodes error -match glob -result {a conversion has at least one cycle*}

test noise-estimate-negative-power {a negative power fails} -body {
    noise::estimate -25e-10 160e-10 100e-10 100e-10 2 16
} -returnCodes error -match glob -result {a noise power must be*}

# ---------------------------------------------------------------- bench folder

test noise-bench-known {the whole combination on a known run folder} -body {
    set result [noise::bench [file join $cases noise_good] 16 20.0]
    list [lmap term {az sin integrator} {uv [dict get $result terms $term]}] \
        [format %.3f [expr {1e6 * [dict get $result total]}]] \
        [dict get $result ratio] [dict get $result cm_error_mv]
} -result {{25.000 126.491 17.678} 130.144 2 -3.0}

test noise-bench-shares {devices of p1 and p2 add in the integrator term} -body {
    set result [noise::bench [file join $cases noise_good] 16 20.0]
    lmap {name power} [noise::largest [dict get $result shares integrator] 3] {list $name [uv $power]}
} -result {{xint.xminapn 12.500} {xcds.x_ota.xm1 10.000} {xint.x1.xm1 7.500}}

test noise-bench-missing {a folder without the p2 run fails} -body {
    noise::bench [file join $cases noise_missing] 16 20.0
} -returnCodes error -match glob -result {no noise run *noise_p2.txt}

test noise-bench-no-log {a folder without a log fails} -body {
    noise::bench [file join $cases no_such_folder] 16 20.0
} -returnCodes error -match glob -result {no log *}

test noise-bench-common-mode {an operating point 25 mV from VCM fails} -body {
    set folder [case_with noise_cm run.log "noise_ratio 2\n[string repeat "op_cm_error_mv = 1.0\nop_int_cm_error_mv = 25.0\n" 4]"]
    noise::bench $folder 16 20.0
} -cleanup {
    removeDirectory noise_cm
} -returnCodes error -match glob -result {*is 25.0 mV from VCM*}

test noise-bench-states {a log with three states fails} -body {
    set folder [case_with noise_three run.log "noise_ratio 2\n[string repeat "op_cm_error_mv = 1.0\nop_int_cm_error_mv = 1.0\n" 3]"]
    noise::bench $folder 16 20.0
} -cleanup {
    removeDirectory noise_three
} -returnCodes error -match glob -result {*3 values of op_cm_error_mv for 4 states}

test noise-bench-no-ratio {a log without the CDS gain fails} -body {
    set folder [case_with noise_ratio run.log [string repeat "op_cm_error_mv = 1.0\nop_int_cm_error_mv = 1.0\n" 4]]
    noise::bench $folder 16 20.0
} -cleanup {
    removeDirectory noise_ratio
} -returnCodes error -match glob -result {*gives 0 CDS gains, not one}

# ---------------------------------------------------------------- partition

test noise-largest-order {the largest devices come first whatever their order} -body {
    list [noise::largest {a 1e-10 b 4e-10 c 2e-10} 2] [noise::largest {b 4e-10 c 2e-10 a 1e-10} 2]
} -result {{b 4e-10 c 2e-10} {b 4e-10 c 2e-10}}

cleanupTests
