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
    set result [measure::exponential_residual $times $values 700e-9 250e-9]
    list [within [dict get $result residual] [expr {2e-3 * exp(-700.0 / 170)}] 0.002] \
        [format %.4f [dict get $result ratio]] [format %.6f [dict get $result level]]
} -result {1 0.2298 0.250000}

test residual-sign {an approach from above and one from below give opposite residuals} -body {
    lassign [approach 0.25 2e-3 170e-9] times above
    lassign [approach 0.25 -2e-3 170e-9] times below
    list [uv [dict get [measure::exponential_residual $times $above 700e-9 250e-9] residual]] \
        [uv [dict get [measure::exponential_residual $times $below 700e-9 250e-9] residual]]
} -result {32.57 -32.57}

test residual-slow {a time constant twice as long leaves the residual of that time constant} -body {
    lassign [approach 0.0 1e-3 340e-9] times values
    within [dict get [measure::exponential_residual $times $values 1500e-9 250e-9] residual] \
        [expr {1e-3 * exp(-1500.0 / 340)}] 0.002
} -result 1

test residual-ripple {ripple at the clock period leaves the residual alone and stays in the level} -body {
    lassign [approach 0.25 2e-3 170e-9 100e-6] times values
    set time 700e-9
    set result [measure::exponential_residual $times $values $time 250e-9]
    list [uv [dict get $result residual]] [uv [expr {[dict get $result level] - 0.25}]] \
        [uv [expr {100e-6 * sin(2 * acos(-1) * $time / 250e-9)}]]
} -result {32.57 -95.11 -95.11}

test residual-settled {steps within the floor read as settled} -body {
    set times {0 250e-9 500e-9}
    set result [measure::exponential_residual $times {0.8 0.800001 0.8000005} 500e-9 250e-9]
    list [uv [dict get $result residual]] [dict get $result ratio]
} -result {-0.50 0.0}

test residual-ramp {a ramp is bounded as a decay of 0.8 a period} -body {
    set result [measure::exponential_residual {0 250e-9 500e-9} {0.8 0.80001 0.80002} 500e-9 250e-9]
    list [uv [dict get $result residual]] [dict get $result ratio]
} -result {-40.00 0.8}

test residual-turn {a waveform that turns back is bounded by its last step, with its sign} -body {
    list [uv [dict get [measure::exponential_residual {0 250e-9 500e-9} {0.8 0.80005 0.80001} 500e-9 250e-9] residual]] \
        [uv [dict get [measure::exponential_residual {0 250e-9 500e-9} {0.8 0.79995 0.79999} 500e-9 250e-9] residual]]
} -result {160.00 -160.00}

test residual-slow-ratio {a valid ratio slower than the bound is kept} -body {
    lassign [approach 0.0 1e-3 1200e-9] times values
    set result [measure::exponential_residual $times $values 1500e-9 250e-9]
    list [within [dict get $result residual] [expr {1e-3 * exp(-1500.0 / 1200)}] 0.002] [format %.3f [dict get $result ratio]]
} -result {1 0.812}

test residual-outside {an edge too early for two periods fails} -body {
    lassign [approach 0.25 2e-3 170e-9] times values
    measure::exponential_residual $times $values 400e-9 250e-9
} -returnCodes error -match glob -result {*outside the waveform*}

# ---------------------------------------------------------------- sampling edges
# A clock of 250 ns whose falling edges lie at 125 ns + k 250 ns, az falling
# 1 ns after the edge at 875 ns and sin 1 ns after the one at 1625 ns. The
# differential output approaches 20 uV until az and 0.25 V after 1000 ns, and
# the common mode sits 3 mV below VCM at az and 2 mV above it at sin.

proc edge_table {} {
    set table [dict create]
    for {set step_index 0} {$step_index <= 2000} {incr step_index} {
        set time [expr {$step_index * 1e-9}]
        set phase [expr {fmod($time + 125e-9, 250e-9)}]
        if {$time < 1000e-9} {
            set differential [expr {20e-6 + 1e-3 * exp(-$time / 170e-9)}]
            set common -3e-3
        } else {
            set differential [expr {0.25 - 0.25 * exp(-($time - 1000e-9) / 120e-9)}]
            set common 2e-3
        }
        dict lappend table time $time
        dict lappend table clk [expr {$phase < 125e-9 ? 1.8 : 0.0}]
        dict lappend table vcm 0.8
        dict lappend table cdsp [expr {0.8 + $common + $differential / 2}]
        dict lappend table cdsn [expr {0.8 + $common - $differential / 2}]
    }
    return $table
}

test sampling-edges {residual and common mode at the az and sin edges} -body {
    set conversion [dict create az_time 876e-9 sin_time 1626e-9]
    set result [measure::sampling_settling [edge_table] $conversion 0.9]
    list [within [dict get $result settle_az] [expr {1e-3 * exp(-874.0 / 170)}] 0.002] \
        [within [dict get $result settle_sin] [expr {-0.25 * exp(-624.0 / 120)}] 0.002] \
        [format %.3f [expr {1e3 * [dict get $result cm_az]}]] [format %.3f [expr {1e3 * [dict get $result cm_sin]}]]
} -result {1 1 -3.000 2.000}

test sampling-no-clock {a conversion with no clock edge before it fails} -body {
    set conversion [dict create az_time 100e-9 sin_time 1626e-9]
    measure::sampling_settling [edge_table] $conversion 0.9
} -returnCodes error -match glob -result {no edge before *}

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
