# ---------------------------------------------------------------- extract.test
# Unit tests of the model parameter extraction

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts extract.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ---------------------------------------------------------------- synthetic rig
# Rows of the rig on a 5 ns grid, 250 ns a cycle. In each row az opens in
# cycle 10 and sin in cycle 22, and the preset and 16 conversion cycles
# follow, each with p1 from 5 to 120 ns and p2 from 130 to 245 ns. The held
# output is y0 + kick d_prev from the start of each p1, and the integrator
# steps at the start of each p2 by the model's own equations, with the
# settling shortfall at full-scale levels alone, as the extraction takes it.

set truth [dict create leak 0.9996 gain 0.497 offset 1.2e-3 vfs 0.498 settle 0.004 reset 2e-4 kick 1.9e-3]
set patterns {
    {0 0 1 1 1 1 0 0 0 0 1 1 1 1 0 0}
    {1 1 1 1 1 1 1 1 0 1 1 1 1 1 1 1}
    {0 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0}
}
set inputs {0.25 0.47 0.025}

proc unit_step {level} {
    global truth
    set g [dict get $truth gain]
    set vfs [dict get $truth vfs]
    set settle [expr {abs($level) >= 0.75 * $vfs ? [dict get $truth settle] : 0.0}]
    expr {0.5 * $g * $level * (1.0 - $settle * abs($level) / $vfs)}
}

proc rig_table {{half_cycle 0}} {
    global truth patterns inputs
    set vfs [dict get $truth vfs]
    set table [dict create]
    set step 5e-9
    set period 250e-9
    set cycle_points 50
    foreach x $inputs pattern $patterns {
        set y0 [expr {0.995 * $x}]
        set u [dict get $truth reset]
        set previous 0.0
        set y $y0
        for {set cycle 0} {$cycle < 40} {incr cycle} {
            set converting [expr {$cycle >= 22 && $cycle <= 38}]
            set index [expr {$cycle - 22}]
            set d [expr {$index >= 1 && $index <= 16 ? [lindex $pattern $index-1] : 0}]
            for {set point 0} {$point < $cycle_points} {incr point} {
                set offset [expr {$point * $step}]
                set p1 [expr {$converting && $point >= 1 && $point < 24 ? 1.8 : 0.0}]
                set p2 [expr {$converting && $point >= 26 && $point < 49 ? 1.8 : 0.0}]
                if {$converting && $point == 1} {
                    set y [expr {$y0 + [dict get $truth kick] * $previous}]
                }
                if {$converting && $point == 26} {
                    set v [expr {$y + [dict get $truth offset]}]
                    if {$index == 0} {
                        set u [expr {[dict get $truth leak] * $u + [unit_step [expr {$v - $vfs}]] + [unit_step $v]}]
                        set previous 0.5
                    } else {
                        set u [expr {[dict get $truth leak] * $u + 2.0 * [unit_step [expr {$v - $d * $vfs}]]}]
                        set previous $d
                    }
                }
                set half [expr {$cycle == 22 + $half_cycle ? 1.8 : 0.0}]
                dict lappend table time [expr {([dict exists $table time] ? [llength [dict get $table time]] : 0) * $step}]
                dict lappend table pix [expr {$cycle < 11 ? 1.04 : 1.04 - $x}]
                dict lappend table az [expr {$cycle < 9 || ($cycle == 9 && $point < 25) ? 1.8 : 0.0}]
                dict lappend table sin [expr {$cycle < 21 || ($cycle == 21 && $point < 25) ? 1.8 : 0.0}]
                dict lappend table p1 $p1
                dict lappend table p2 $p2
                dict lappend table rst [expr {$cycle < 22 ? 1.8 : 0.0}]
                dict lappend table half $half
                dict lappend table q [expr {$d ? 1.8 : 0.0}]
                dict lappend table cds $y
                dict lappend table int $u
            }
        }
    }
    return $table
}

set table [rig_table]

# ---------------------------------------------------------------- rows

test rows-count {three rows with 17 samples and 18 states each} -body {
    set rows [extract::rows $table 16 0.9]
    list [llength $rows] [llength [dict get [lindex $rows 0] y]] [llength [dict get [lindex $rows 0] u]] \
        [lrange [dict get [lindex $rows 1] d] 0 2]
} -result {3 17 18 {0.5 1 1}}

test rows-levels {x is the line at az less the line at sin} -body {
    set rows [extract::rows $table 16 0.9]
    lmap row $rows {format %.4f [dict get $row x]}
} -result {0.2500 0.4700 0.0250}

test rows-truncated {a run cut off in its last row fails} -body {
    set short [dict map {name values} $table {lrange $values 0 end-400}]
    extract::rows $short 16 0.9
} -returnCodes error -match glob -result {the row from az at * has 10 p1 pulses, not 17}

test rows-half {half in the wrong p2 fails} -body {
    extract::rows [rig_table 1] 16 0.9
} -returnCodes error -match glob -result {half is low in the p2 at *, cycle 0 of the row *}

test rows-no-row {a run in which az never opens fails} -body {
    extract::rows [measure::read_table [file join $cases extract_rows_idle.txt]] 16 0.9
} -returnCodes error -result {az never opens, so the run holds no row}

test rows-garbled {a garbled rig table fails} -body {
    measure::read_table [file join $cases extract_rows_garbled.txt]
} -returnCodes error -match glob -result {*line 3: '0.8OO' is not a number}

# ---------------------------------------------------------------- integrator

# The rig's full-scale levels are about 0.47 V, where the truth's shortfall is
# settle * 0.47 / vfs, and its half-scale levels take none.
proc settle_at {points level} {
    foreach {at value} $points {
        if {abs($at - $level) < 0.02} {
            return $value
        }
    }
    return none
}

test fit-known {the fit returns the integrator that made the steps} -body {
    set fit [extract::fit_integrator [extract::rows $table 16 0.9] 0.5]
    set points [dict get $fit settle_points]
    list [near [dict get $fit leak] 0.9996 1e-6] [near [dict get $fit gain] 0.497 1e-6] \
        [near [dict get $fit offset] 1.2e-3 1e-6] [near [dict get $fit vfs] 0.498 1e-6] \
        [near [settle_at $points 0.47] [expr {0.004 * 0.47 / 0.498}] 1e-4] \
        [near [settle_at $points 0.25] 0.0 1e-5] [lrange $points 0 1] [near [dict get $fit reset] 2e-4 1e-9]
} -result {1 1 1 1 1 1 {0.0 0.0} 1}

test fit-settle-sign {a step that overshoots at full scale gives a negative shortfall} -setup {
    set saved $truth
    dict set truth settle -0.006
} -body {
    set fit [extract::fit_integrator [extract::rows [rig_table] 16 0.9] 0.5]
    near [settle_at [dict get $fit settle_points] 0.47] [expr {-0.006 * 0.47 / 0.498}] 1e-4
} -cleanup {
    set truth $saved
} -result 1

test table-value {the settling table is read as the model reads it, beyond its ends too} -body {
    set points {0.0 0.0 0.25 -0.001 0.47 -0.017}
    list [format %.5f [extract::table_value $points 0.125]] [format %.5f [extract::table_value $points 0.36]] \
         [format %.5f [extract::table_value $points 0.5]]
} -result {-0.00050 -0.00900 -0.01918}

test fit-leak-above {a pole above 1 beyond its error fails} -setup {
    set saved $truth
    dict set truth leak 1.001
} -body {
    extract::fit_integrator [extract::rows [rig_table] 16 0.9] 0.5
} -cleanup {
    set truth $saved
} -returnCodes error -match glob -result {the integrator's pole fits as 1.001*, above 1 by more than three times its error*}

test fit-steps {the fit uses the 15 conversion steps of each row} -body {
    dict get [extract::fit_integrator [extract::rows $table 16 0.9] 0.5] steps
} -result 45

test fit-too-few {a run with too few steps fails} -body {
    set row [lindex [extract::rows $table 16 0.9] 0]
    foreach name {y d} {
        dict set row $name [lrange [dict get $row $name] 0 5]
    }
    dict set row u [lrange [dict get $row u] 0 6]
    extract::fit_integrator [list $row] 0.5
} -returnCodes error -result {4 integrator steps are too few to fit the integrator}

test fit-leak-states {steps that all start from one state cannot give the leak} -body {
    set rows {}
    foreach x {0.1 0.2 0.3} {
        lappend rows [dict create x $x y [lrepeat 17 $x] u [lrepeat 18 0.0] d [lrepeat 17 0]]
    }
    extract::fit_integrator $rows 0.5
} -returnCodes error -match glob -result {the steps at equal levels start from states too close together*}

test fit-no-full-scale {runs without a full-scale step do not give the settling} -setup {
    set saved $patterns
    set patterns [list [lindex $patterns 0] [lrepeat 16 1] [lrepeat 16 0]]
} -body {
    extract::fit_integrator [extract::rows [rig_table] 16 0.9] 0.5
} -cleanup {
    set patterns $saved
} -returnCodes error -result {the runs give no steps at a full-scale level, so the settling is not known}

# ---------------------------------------------------------------- CDS transfer

test cds-kick-values {the transfer at each level} -body {
    set points [extract::cds_points [extract::rows $table 16 0.9] 1.2e-3 0.498]
    set result {}
    foreach {x y} $points {
        set y0 [expr {0.995 * $x}]
        lappend result [near $y [expr {$y0 + 1.9e-3 * ($y0 + 1.2e-3) / (0.498 - 1.9e-3)}] 1e-9]
    }
    set result
} -result {1 1 1}

test cds-one-decision {a row with a single decision throughout has no kick} -body {
    extract::kick_fit [dict create x 0.1 y [lrepeat 17 0.1] d [concat 0.5 [lrepeat 16 1]]]
} -returnCodes error -match glob -result {*has one decision throughout*}

# ---------------------------------------------------------------- comparator and droop

test comparator-sign {a flip at +0.125 mV is a comparator offset of -0.125 mV} -body {
    extract::comparator_offset [file join $cases extract_comparator.log]
} -result -0.000125

test comparator-missing {a log without the offset fails} -body {
    extract::comparator_offset [file join $cases extract_comparator_missing.log]
} -returnCodes error -match glob -result {*gives 0 values of offset_mv, not one}

test comparator-garbled {a garbled offset fails} -body {
    extract::comparator_offset [file join $cases extract_comparator_garbled.log]
} -returnCodes error -match glob -result {*offset_mv = 'failed' is not a number}

test droop-known {droop over 256 us becomes a rate at 0, 0.25 and 0.5 V} -body {
    set points [extract::droop_points "gain_db = 71\ndroop_mv_zero = 0.0128\ndroop_mv_half = -0.0256\ndroop_mv_full = 0.0512\ndroop_mv = 0.0512" 0.5 256e-6]
    lmap value $points {format %.4g $value}
} -result {0 0.05 0.25 -0.1 0.5 0.2}

test droop-missing {post_cds output without one level fails} -body {
    extract::droop_points "droop_mv_zero = 0.01\ndroop_mv_full = 0.02" 0.5 256e-6
} -returnCodes error -result {post_cds gives 0 values of droop_mv_half, not one}

test droop-garbled {a garbled droop fails} -body {
    extract::droop_points "droop_mv_zero = 0.01\ndroop_mv_half = nan\ndroop_mv_full = 0.02" 0.5 256e-6
} -returnCodes error -result {post_cds: droop_mv_half = 'nan' is not a number}

# ---------------------------------------------------------------- parameter file

test params-model {the written file is one that the model reads} -setup {
    set folder [makeDirectory extract_params]
    set here [pwd]
    cd $root
} -body {
    set path [file join $folder model.params]
    extract::write_params $path tt {rows.sp} [dict create vfs 0.5 cds_points {0.0 0.0 0.5 0.5} \
        droop_points {0.0 0.0 0.5 0.0} int_gain 0.5 int_leak 1.0 int_offset 0.0 settle_points {0.0 0.0 0.5 0.0} \
        int_reset 0.0 comp_offset 0.0]
    source [file join $root scripts inl.tcl]
    set vvp [inl::compile $folder]
    inl::convert_model $vvp $path $folder written {0.1 0.25}
} -cleanup {
    cd $here
    removeDirectory extract_params
} -result {205 512}

test params-incomplete {a parameter left out fails} -setup {
    set folder [makeDirectory extract_incomplete]
} -body {
    extract::write_params [file join $folder model.params] tt {rows.sp} [dict create vfs 0.5]
} -cleanup {
    removeDirectory extract_incomplete
} -returnCodes error -result {no value for cds_points}

# ---------------------------------------------------------------- cycles and environment

test cycles-agree {the rig opens az and sin in the logic's cycles} -body {
    list [extract::logic_cycles [file join $root rtl column_logic.sv]] \
        [extract::deck_cycles [file join $root bench model rows.sp]]
} -result {{10 22} {10 22}}

test cycles-missing {a deck without the cycles fails} -body {
    extract::deck_cycles [file join $cases extract_comparator.log]
} -returnCodes error -match glob -result {*sets no cycle_a}

test main-environment {outside a command bench the extraction stops} -setup {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
} -body {
    extract::main [file join [temporaryDirectory] extract_main]
} -cleanup {
    array set env $saved
} -returnCodes error -result {SIGNOFF_CORNER is not set, so this is not a sign-off command bench}

cleanupTests
