# ---------------------------------------------------------------- settling.test
# Unit tests of the CDS settling measurement

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]

# ---------------------------------------------------------------- waveforms
# A level approached as one exponential on a 1 ns grid, with an optional ripple
# at the 250 ns clock period.

proc approach {level step tau {ripple 0.0} {length 2000}} {
    set times {}
    set values {}
    for {set step_index 0} {$step_index <= $length} {incr step_index} {
        set time [expr {$step_index * 1e-9}]
        lappend times $time
        lappend values [expr {$level + $step * exp(-$time / $tau) + $ripple * sin(2 * acos(-1) * $time / 250e-9)}]
    }
    return [list $times $values]
}

proc uv {value} {
    format %.2f [expr {1e6 * $value}]
}

proc within {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

# ---------------------------------------------------------------- exponential residual

test residual-known {the residual of a known exponential at 700 ns} -body {
    lassign [approach 0.25 2e-3 170e-9] times values
    set result [measure::exponential_residual $times $values {200e-9 450e-9 700e-9}]
    list [within [dict get $result residual] [expr {2e-3 * exp(-700.0 / 170)}] 0.002] \
        [format %.4f [dict get $result ratio]] [format %.6f [dict get $result level]]
} -result {1 0.2298 0.250000}

test residual-sign {an approach from above and one from below give opposite residuals} -body {
    lassign [approach 0.25 2e-3 170e-9] times above
    lassign [approach 0.25 -2e-3 170e-9] times below
    list [uv [dict get [measure::exponential_residual $times $above {200e-9 450e-9 700e-9}] residual]] \
        [uv [dict get [measure::exponential_residual $times $below {200e-9 450e-9 700e-9}] residual]]
} -result {32.57 -32.57}

test residual-slow {a time constant twice as long leaves the residual of that time constant} -body {
    lassign [approach 0.0 1e-3 340e-9] times values
    within [dict get [measure::exponential_residual $times $values {1000e-9 1250e-9 1500e-9}] residual] \
        [expr {1e-3 * exp(-1500.0 / 340)}] 0.002
} -result 1

test residual-ripple {ripple at the clock period leaves the residual alone and stays in the level} -body {
    lassign [approach 0.25 2e-3 170e-9 100e-6] times values
    set result [measure::exponential_residual $times $values {210e-9 460e-9 710e-9}]
    list [within [dict get $result residual] [expr {2e-3 * exp(-710.0 / 170)}] 0.002] \
        [uv [expr {[dict get $result level] - 0.25}]] [uv [expr {100e-6 * sin(2 * acos(-1) * 710e-9 / 250e-9)}]]
} -result {1 -84.43 -84.43}

test residual-settled {steps within the floor read as settled} -body {
    set result [measure::exponential_residual {0 250e-9 500e-9} {0.8 0.800001 0.8000005} {0 250e-9 500e-9}]
    list [uv [dict get $result residual]] [dict get $result ratio]
} -result {-0.50 0.0}

test residual-ramp {a ramp is bounded as a decay of 0.8 a period} -body {
    set result [measure::exponential_residual {0 250e-9 500e-9} {0.8 0.80001 0.80002} {0 250e-9 500e-9}]
    list [uv [dict get $result residual]] [dict get $result ratio]
} -result {-40.00 0.8}

test residual-turn {a waveform that turns back is bounded by its last step, with its sign} -body {
    list [uv [dict get [measure::exponential_residual {0 250e-9 500e-9} {0.8 0.80005 0.80001} {0 250e-9 500e-9}] residual]] \
        [uv [dict get [measure::exponential_residual {0 250e-9 500e-9} {0.8 0.79995 0.79999} {0 250e-9 500e-9}] residual]]
} -result {160.00 -160.00}

test residual-slow-ratio {a valid ratio slower than the bound is kept} -body {
    lassign [approach 0.0 1e-3 1200e-9] times values
    set result [measure::exponential_residual $times $values {1000e-9 1250e-9 1500e-9}]
    list [within [dict get $result residual] [expr {1e-3 * exp(-1500.0 / 1200)}] 0.002] [format %.3f [dict get $result ratio]]
} -result {1 0.812}

test residual-outside {a sample before the waveform fails} -body {
    lassign [approach 0.25 2e-3 170e-9] times values
    measure::exponential_residual $times $values {-50e-9 200e-9 450e-9}
} -returnCodes error -match glob -result {*outside the waveform*}

test residual-two-samples {two samples are too few} -body {
    lassign [approach 0.25 2e-3 170e-9] times values
    measure::exponential_residual $times $values {200e-9 450e-9}
} -returnCodes error -result {three sample times are needed, not 2}

# ---------------------------------------------------------------- falling edges

test fall-start {the start of a falling ramp, not its crossing} -body {
    set times {0 1e-9 2e-9 2.2e-9 2.4e-9 2.5e-9 3e-9 4e-9}
    set values {1.8 1.8 1.8 1.08 0.36 0.0 0.0 0.0}
    set crossing [lindex [measure::crossings $times $values 0.9 fall] 0]
    list [format %.3g $crossing] [format %.3g [measure::fall_start $times $values $crossing]]
} -result {2.25e-09 2e-09}

test fall-start-early {an edge before the second time point fails} -body {
    measure::fall_start {0 1e-9 2e-9} {1.8 0.0 0.0} 0.5e-9
} -returnCodes error -match glob -result {no time point before*}

# ---------------------------------------------------------------- sampling edges
# A 250 ns clock that starts to fall on the grid at k 250 ns + 125 ns and is
# low 1 ns later, az falling at 876 ns and sin at 1626 ns. The differential
# output approaches 20 uV until 1000 ns and 0.25 V after it, and the common
# mode sits 3 mV below VCM before 1000 ns and 2 mV above it after.

proc edge_table {} {
    set table [dict create]
    for {set step_index 0} {$step_index <= 2000} {incr step_index} {
        set time [expr {$step_index * 1e-9}]
        set phase [expr {($step_index + 125) % 250}]
        if {$time < 1000e-9} {
            set differential [expr {20e-6 + 1e-3 * exp(-$time / 170e-9)}]
            set common -3e-3
        } else {
            set differential [expr {0.25 - 0.25 * exp(-($time - 1000e-9) / 120e-9)}]
            set common 2e-3
        }
        dict lappend table time $time
        dict lappend table clock [expr {$phase >= 1 && $phase <= 125 ? 0.0 : 1.8}]
        dict lappend table vcm 0.8
        dict lappend table cdsp [expr {0.8 + $common + $differential / 2}]
        dict lappend table cdsn [expr {0.8 + $common - $differential / 2}]
    }
    return $table
}

test sampling-edges {residual and common mode at the az and sin edges} -body {
    set conversion [dict create az_time 876e-9 sin_time 1626e-9]
    set result [measure::sampling_settling [edge_table] $conversion 0.9]
    list [within [dict get $result settle_az] [expr {1e-3 * exp(-875.0 / 170)}] 1e-6] \
        [within [dict get $result settle_sin] [expr {-0.25 * exp(-625.0 / 120)}] 1e-6] \
        [format %.3f [expr {1e3 * [dict get $result cm_az]}]] [format %.3f [expr {1e3 * [dict get $result cm_sin]}]]
} -result {1 1 -3.000 2.000}

test sampling-few-edges {an edge with fewer than three clock edges before it fails} -body {
    set conversion [dict create az_time 500e-9 sin_time 1626e-9]
    measure::sampling_settling [edge_table] $conversion 0.9
} -returnCodes error -match glob -result {fewer than three clock edges*}

# ---------------------------------------------------------------- worst edges

test worst-settling-orders {the worst residual and common mode in either order} -body {
    set first [dict create settle_az 12e-6 settle_sin -31e-6 cm_az 1.5e-3 cm_sin -0.4e-3]
    set second [dict create settle_az 4e-6 settle_sin 20e-6 cm_az -3.2e-3 cm_sin 2.0e-3]
    set forward [measure::worst_settling [list $first $second]]
    set backward [measure::worst_settling [list $second $first]]
    list [dict get $forward residual] [dict get $forward cm] [dict get $backward residual] [dict get $backward cm]
} -result {-31e-6 -3.2e-3 -31e-6 -3.2e-3}

test worst-settling-empty {no conversion fails} -body {
    measure::worst_settling {}
} -returnCodes error -result {no values to pick the worst of}

cleanupTests
