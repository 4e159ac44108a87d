# ---------------------------------------------------------------- measure.test
# Unit tests of the bench measurements

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ---------------------------------------------------------------- synthetic conversion
# One conversion on a 1 ns grid: az falls at 200 ns with the line at 1.10 V, sin
# falls at 600 ns with the line at 0.85 V, and done is high from 900 to 950 ns
# while d holds the count.

proc level {time edges} {
    set value 0.0
    foreach {rise fall} $edges {
        if {$time >= $rise && $time < $fall} {
            set value 1.8
        }
    }
    return $value
}

proc conversion_table {count {az_fall 200} {sin_fall 600}} {
    set table [dict create]
    for {set step 0} {$step <= 1000} {incr step} {
        set time [expr {$step * 1e-9}]
        dict lappend table time $time
        set pix [expr {$step < 400 ? 1.10 : ($step < 500 ? 1.10 - 0.25 * ($step - 400) / 100.0 : 0.85)}]
        dict lappend table pix $pix
        dict lappend table az [level $step [list 20 $az_fall]]
        dict lappend table sin [level $step [list 20 $sin_fall]]
        dict lappend table rowrst [level $step {10 110}]
        dict lappend table rowtx [level $step {400 500}]
        dict lappend table p1 [level $step {700 750 800 850}]
        dict lappend table done [level $step {900 950}]
        for {set bit 0} {$bit < 10} {incr bit} {
            dict lappend table d$bit [expr {$step >= 900 && ($count >> $bit) & 1 ? 1.8 : 0.0}]
        }
    }
    return $table
}

# ---------------------------------------------------------------- tables

test read-good {a wrdata table reads into columns} -body {
    set table [measure::read_table [file join $cases table_good.txt] {time v(a)}]
    list [dict keys $table] [lindex [dict get $table v(a)] 2]
} -result {{time v(a) v(b)} 1.00000000e+00}

test read-complex {a complex vector gives real and imaginary columns} -body {
    set table [measure::read_table [file join $cases table_complex.txt]]
    list [dict keys $table] [lindex [dict get $table v(b).im] 0]
} -result {{frequency v(b).re v(b).im v(a).re v(a).im} -6.28293727e-03}

test read-missing {a missing table fails} -body {
    measure::read_table [file join $cases no_such_table.txt]
} -returnCodes error -match glob -result {no table *}

test read-truncated {a table cut short fails} -body {
    measure::read_table [file join $cases table_truncated.txt]
} -returnCodes error -match glob -result {*line 4 has 2 fields, not 3}

test read-garbled {a garbled number fails} -body {
    measure::read_table [file join $cases table_garbled.txt]
} -returnCodes error -match glob -result {*is not a number}

test read-nan {a nan fails} -body {
    measure::read_table [file join $cases table_nan.txt]
} -returnCodes error -match glob -result {*'nan' is not a number}

test read-column {a column that the bench needs must be there} -body {
    measure::read_table [file join $cases table_good.txt] {time v(c)}
} -returnCodes error -match glob -result {*has no column v(c)*}

# ---------------------------------------------------------------- edges

test crossings-rise-fall {rising and falling crossings are told apart} -body {
    set table [measure::read_table [file join $cases table_good.txt]]
    set time [dict get $table time]
    set a [dict get $table v(a)]
    list [format %.3g [measure::crossings $time $a 0.75 rise]] [format %.3g [measure::crossings $time $a 0.75 fall]]
} -result {1.5e-09 2.5e-09}

test value-at {values are interpolated} -body {
    set table [measure::read_table [file join $cases table_good.txt]]
    measure::value_at [dict get $table time] [dict get $table v(a)] 0.5e-9
} -result 0.25

test value-outside {a time outside the run fails} -body {
    measure::value_at {0 1} {0 1} 2
} -returnCodes error -match glob -result {*outside the waveform*}

# ---------------------------------------------------------------- worst cases

test worst-both-orders {the worst magnitude is found in either order} -body {
    list [measure::worst_abs {0.3 -0.8 0.5}] [measure::worst_abs {-0.8 0.3 0.5}] [measure::worst_abs {0.5 0.3 -0.8}]
} -result {-0.8 -0.8 -0.8}

test smallest-both-orders {the smallest is found in either order} -body {
    list [measure::smallest {61.5 58.2}] [measure::smallest {58.2 61.5}]
} -result {58.2 58.2}

test worst-empty {an empty list fails} -body {
    measure::worst_abs {}
} -returnCodes error -result {no values to pick the worst of}

# ---------------------------------------------------------------- conversions

test conversion-count {count, ideal and error of one conversion} -body {
    set result [lindex [measure::conversions [conversion_table 33] 64 0.5 0.9] 0]
    list [dict get $result count] [format %.4f [dict get $result ideal]] [format %.4f [dict get $result error]]
} -result {33 32.0000 1.0000}

test conversion-scale {a count of twice the ideal shows as an error of the ideal} -body {
    set result [lindex [measure::conversions [conversion_table 64] 64 0.5 0.9] 0]
    format %.4f [dict get $result error]
} -result 32.0000

test conversion-levels {the reset level comes from az and the signal level from sin} -body {
    set result [lindex [measure::conversions [conversion_table 32] 64 0.5 0.9] 0]
    list [format %.3f [dict get $result reset_level]] [format %.3f [dict get $result signal_level]]
} -result {1.100 0.850}

test conversion-kick {the line is read before the sampling edge kicks it} -body {
    set table [conversion_table 32]
    set pix [dict get $table pix]
    for {set step 199} {$step <= 202} {incr step} {
        lset pix $step 1.11
    }
    dict set table pix $pix
    set result [lindex [measure::conversions $table 64 0.5 0.9] 0]
    format %.3f [dict get $result reset_level]
} -result 1.100

test conversion-swapped {sin opening before az fails} -body {
    measure::conversions [conversion_table 32 600 200] 64 0.5 0.9
} -returnCodes error -match glob -result {sin fell before az*}

test conversion-timing {sampling edges against pixel and p1 edges} -body {
    set table [conversion_table 32]
    set result [measure::sample_timing $table [lindex [measure::conversions $table 64 0.5 0.9] 0] 0.9]
    list [format %.1f [expr {[dict get $result reset_to_az] * 1e9}]] \
        [format %.1f [expr {[dict get $result transfer_to_sin] * 1e9}]] \
        [format %.1f [expr {[dict get $result p1_to_sample] * 1e9}]]
} -result {90.0 100.0 100.0}

# ---------------------------------------------------------------- offset

test offset-identity {input offset from count and final state} -body {
    list [format %.6f [measure::input_offset 31 0.01 64 0.5 2.0]] [format %.6f [measure::input_offset 32 -0.01 64 0.5 2.0]]
} -result {0.242615 0.249692}

test offset-zero {a zero input with the state at its preset mean reads zero} -body {
    format %.6f [measure::input_offset 0 -0.125 64 0.5 2.0]
} -result 0.000000

test threshold-bracket {the comparator threshold is bracketed in either order} -body {
    list [measure::threshold_bracket {-0.02 0.004 0.01 -0.003} {0 1 1 0}] \
        [measure::threshold_bracket {0.01 -0.003 -0.02 0.004} {1 0 0 1}]
} -result {{-0.003 0.004} {-0.003 0.004}}

test threshold-one-sided {decisions all alike fail} -body {
    measure::threshold_bracket {0.1 0.2} {1 1}
} -returnCodes error -match glob -result {*one side only}

# ---------------------------------------------------------------- loop gain
# T(f) = A0 / ((1 + j f/p1)(1 + j f/p2)) has its phase margin in closed form.

proc two_pole {gain pole1 pole2} {
    set frequencies {}
    set reals {}
    set imaginaries {}
    for {set step 0} {$step <= 400} {incr step} {
        set frequency [expr {10 ** (1 + $step / 40.0)}]
        set a1 [expr {$frequency / $pole1}]
        set a2 [expr {$frequency / $pole2}]
        set denominator_real [expr {1 - $a1 * $a2}]
        set denominator_imaginary [expr {$a1 + $a2}]
        set norm [expr {$denominator_real ** 2 + $denominator_imaginary ** 2}]
        lappend frequencies $frequency
        lappend reals [expr {$gain * $denominator_real / $norm}]
        lappend imaginaries [expr {-$gain * $denominator_imaginary / $norm}]
    }
    return [list $frequencies $reals $imaginaries]
}

proc two_pole_margin {gain pole1 pole2} {
    set low 1.0
    set high 1e12
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set magnitude [expr {$gain / sqrt((1 + ($middle / $pole1) ** 2) * (1 + ($middle / $pole2) ** 2))}]
        if {$magnitude > 1} {set low $middle} else {set high $middle}
    }
    set phase [expr {-(atan($low / $pole1) + atan($low / $pole2)) * 180 / acos(-1)}]
    return [list $low [expr {180 + $phase}]]
}

test loop-two-pole {phase margin and crossing of a two-pole loop} -body {
    lassign [two_pole 4000.0 1e3 20e6] frequencies reals imaginaries
    set margin [measure::loop_margin $frequencies $reals $imaginaries]
    lassign [two_pole_margin 4000.0 1e3 20e6] crossing expected
    list [near [dict get $margin phase_margin_deg] $expected 0.3] \
        [near [expr {[dict get $margin unity_hz] / $crossing}] 1.0 0.01] \
        [format %.2f [dict get $margin dc_gain_db]]
} -result {1 1 72.04}

test loop-factor-two {a loop gain twice as large gives a visibly lower margin} -body {
    lassign [two_pole 4000.0 1e3 20e6] frequencies reals imaginaries
    set single [dict get [measure::loop_margin $frequencies $reals $imaginaries] phase_margin_deg]
    lassign [two_pole 8000.0 1e3 20e6] frequencies reals imaginaries
    set double [dict get [measure::loop_margin $frequencies $reals $imaginaries] phase_margin_deg]
    expr {$single - $double > 5}
} -result 1

test loop-inverted {a loop gain of the wrong sign fails} -body {
    lassign [two_pole -4000.0 1e3 20e6] frequencies reals imaginaries
    measure::loop_margin $frequencies $reals $imaginaries
} -returnCodes error -match glob -result {*sign is inverted}

test loop-no-crossing {a loop gain that never reaches 0 dB fails} -body {
    lassign [two_pole 1e12 1e3 1e15] frequencies reals imaginaries
    measure::loop_margin $frequencies $reals $imaginaries
} -returnCodes error -match glob -result {*never falls through 0 dB*}

# ---------------------------------------------------------------- return ratio
# An inverting transconductor gm from s to o with Cf between them, Cin at s, and CL and go
# at o has the return ratio gm Cf / (Cf + Cin) / (go + jw (CL + Cf Cin / (Cf + Cin))).
# The node voltages of the two injections come from inverting its admittance matrix.

proc amplifier_responses {gm go cf cin cl frequency} {
    set w [expr {2 * acos(-1) * $frequency}]
    set a [list 0 [expr {$w * ($cf + $cin)}]]
    set b [list 0 [expr {-$w * $cf}]]
    set c [list $gm [expr {-$w * $cf}]]
    set d [list $go [expr {$w * ($cf + $cl)}]]
    set determinant [measure::c_sub [measure::c_mul $a $d] [measure::c_mul $b $c]]
    set s1 [measure::c_div $d $determinant]
    set o1 [measure::c_div [measure::c_sub {0 0} $c] $determinant]
    set s2 [measure::c_div [measure::c_sub {0 0} $b] $determinant]
    set o2 [measure::c_div $a $determinant]
    return [list $s1 $o1 $s2 $o2]
}

proc expected_ratio {gm go cf cin cl frequency} {
    set w [expr {2 * acos(-1) * $frequency}]
    set beta [expr {$cf / ($cf + $cin)}]
    set load [expr {$cl + $cf * $cin / ($cf + $cin)}]
    return [measure::c_div [list [expr {$gm * $beta}] 0] [list $go [expr {$w * $load}]]]
}

test return-ratio-known {the return ratio of a transconductor with capacitive feedback} -body {
    set worst 0
    foreach frequency {10 1e4 1e6 1e7 1e8} {
        set found [measure::return_ratio {*}[amplifier_responses 60e-6 15e-9 1e-12 0.7e-12 0.3e-12 $frequency]]
        set wanted [expected_ratio 60e-6 15e-9 1e-12 0.7e-12 0.3e-12 $frequency]
        lassign [measure::c_div $found $wanted] real imaginary
        set worst [expr {max($worst, abs($real - 1), abs($imaginary))}]
    }
    expr {$worst < 1e-9}
} -result 1

test return-ratio-double {twice the transconductance gives twice the return ratio} -body {
    set single [measure::return_ratio {*}[amplifier_responses 60e-6 15e-9 1e-12 0.7e-12 0.3e-12 1e6]]
    set double [measure::return_ratio {*}[amplifier_responses 120e-6 15e-9 1e-12 0.7e-12 0.3e-12 1e6]]
    lassign [measure::c_div $double $single] real imaginary
    list [format %.6f $real] [format %.6f $imaginary]
} -result {2.000000 0.000000}

test return-ratio-sign {positive feedback gives a negative return ratio at low frequency} -body {
    lassign [measure::return_ratio {*}[amplifier_responses -60e-6 15e-9 1e-12 0.7e-12 0.3e-12 10]] real imaginary
    expr {$real < 0}
} -result 1

test return-ratio-swapped {swapping the injections inverts the loop and is caught} -body {
    lassign [amplifier_responses 60e-6 15e-9 1e-12 0.7e-12 0.3e-12 10] s1 o1 s2 o2
    lassign [measure::return_ratio $s2 $o2 $s1 $o1] real imaginary
    expr {$real < 0 || abs($real) < 1}
} -result 1

# ---------------------------------------------------------------- logs

test log-figures {figures are read from a log in order} -body {
    measure::log_figures [file join $cases loop_log_good.txt] op_cm_error_mv
} -result {0.978561 -5.24919 1.23853}

test log-garbled {a garbled figure fails} -body {
    measure::log_figures [file join $cases loop_log_garbled.txt] op_cm_error_mv
} -returnCodes error -match glob -result {*op_cm_error_mv = '1.2x3' is not a number}

test log-missing {a missing log fails} -body {
    measure::log_figures [file join $cases no_such_log.txt] op_cm_error_mv
} -returnCodes error -match glob -result {no log *}

# ---------------------------------------------------------------- settling and slope

test last-outside {the last sample outside the band} -body {
    set times {0 1 2 3 4 5}
    set values {0.0 0.05 -0.03 0.01 0.005 0.0}
    set references {0 0 0 0 0 0}
    measure::last_outside $times $values $references {1 2 3 4} 0.02
} -result 2

test last-outside-order {a late excursion counts however the early ones lie} -body {
    set times {0 1 2 3 4 5}
    set references {0 0 0 0 0 0}
    list [measure::last_outside $times {0.03 0 0 0.03 0 0} $references {0 1 2 3 4 5} 0.02] \
        [measure::last_outside $times {0 0 0.03 0 0 0} $references {0 1 2 3 4 5} 0.02]
} -result {3 2}

test last-outside-unsettled {a value still outside at the end fails} -body {
    measure::last_outside {0 1 2} {0 0 0.05} {0 0 0} {0 1 2} 0.02
} -returnCodes error -match glob -result {still 50.0 mV off*}

test slope-known {the slope of a line with an offset} -body {
    format %.6f [measure::slope {0 1 2 3} {1.0 3.0 5.0 7.0}]
} -result 2.000000

test slope-sign {a falling line has a negative slope} -body {
    format %.6f [measure::slope {0 1 2 3} {7.0 5.0 3.0 1.0}]
} -result -2.000000

# ---------------------------------------------------------------- hold droop

test hold-droop-known {10 pA out of the p summing node over 256 us on 4 pF} -body {
    format %.6g [measure::hold_droop [file join $cases leak_sump.txt] 4e-12 1.0 256e-6]
} -result 0.00064

test hold-droop-sides {the n side and a plate's share count with their signs} -body {
    format %.6g [measure::hold_droop [file join $cases leak_mixed.txt] 4e-12 0.5 256e-6]
} -result -0.00128

test hold-droop-garbled {a leak file with a missing current fails} -body {
    measure::hold_droop [file join $cases leak_garbled.txt] 4e-12 1.0 256e-6
} -returnCodes error -match glob -result {*unreadable entry*}

test hold-droop-missing {a missing leak file fails} -body {
    measure::hold_droop [file join $cases no_such_leak.txt] 4e-12 1.0 256e-6
} -returnCodes error -match glob -result {*no_such_leak.txt*}

# ---------------------------------------------------------------- loop states
# A run folder written here holds the log and one injection table a state,
# made from the transconductor model above.

proc write_loop_folder {folder states gm cm_errors} {
    file mkdir $folder
    set log [open [file join $folder run.log] w]
    foreach state $states error $cm_errors {
        puts $log "state $state"
        puts $log "op_cm_error_mv = $error"
    }
    close $log
    foreach state $states {
        set channel [open [file join $folder loop_$state.txt] w]
        set header frequency
        foreach name {s1 o1 s2 o2 s3 o3 s4 o4} {
            append header " $name $name"
        }
        puts $channel $header
        for {set step 0} {$step <= 200} {incr step} {
            set frequency [expr {10 ** (1 + $step / 20.0)}]
            lassign [amplifier_responses $gm 15e-9 1e-12 0.7e-12 0.3e-12 $frequency] s1 o1 s2 o2
            lassign [amplifier_responses [expr {$gm / 2}] 15e-9 1e-12 0.7e-12 0.3e-12 $frequency] s3 o3 s4 o4
            puts $channel [join [concat $frequency $s1 $o1 $s2 $o2 $s3 $o3 $s4 $o4]]
        }
        close $channel
    }
}

test loop-states {gain and margins of each state from its table} -body {
    set folder [makeDirectory loop_good]
    write_loop_folder $folder {p1 p2} 60e-6 {1.0 -2.0}
    set results [measure::loop_states $folder {p1 p2} 20.0]
    list [format %.2f [dict get $results p1 gain_db]] [expr {[dict get $results p1 pm_dm] > 89}] \
        [expr {[dict get $results p2 unity_cm] < [dict get $results p2 unity_dm]}]
} -cleanup {
    removeDirectory loop_good
} -result {72.04 1 1}

test print-loops-gain-states {the gain figure takes only the states named for it} -body {
    set results [dict create az {gain_db 0.5 pm_dm 80 pm_cm 90 unity_dm 1e7} \
        hold {gain_db 73.0 pm_dm 70 pm_cm 88 unity_dm 2e7}]
    measure::print_loops $results {hold}
} -match regexp -output {gain_db = 73\n.*pm_dm_deg = 70\n}

test loop-states-common-mode {an operating point 25 mV from VCM fails} -body {
    set folder [makeDirectory loop_cm]
    write_loop_folder $folder {p1 p2} 60e-6 {1.0 25.0}
    measure::loop_states $folder {p1 p2} 20.0
} -cleanup {
    removeDirectory loop_cm
} -returnCodes error -match glob -result {*state p2 is 25.0 mV from VCM*}

test loop-states-missing {a state without its table fails} -body {
    set folder [makeDirectory loop_short]
    write_loop_folder $folder {p1} 60e-6 {1.0}
    set log [open [file join $folder run.log] a]
    puts $log "op_cm_error_mv = 1.0"
    close $log
    measure::loop_states $folder {p1 p2} 20.0
} -cleanup {
    removeDirectory loop_short
} -returnCodes error -match glob -result {no table *loop_p2.txt}

cleanupTests
