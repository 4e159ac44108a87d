# ---------------------------------------------------------------- extract.test
# Unit tests of the model parameter extraction

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model extract.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ---------------------------------------------------------------- synthetic rig
# Rows of the rig on a 5 ns grid, 250 ns a cycle, each cycle with p1 from 5
# to 115 ns and p2 from 130 to 240 ns. Row 0 opens az in its cycle 1 and sin
# in its cycle 3, and each later row closes sin for its cycles 0 and 1. Then
# come the preset, the conversion cycles with the loop's decisions from the
# preset, and the done cycle. The held output is y0 + kick d_prev from the
# start of each p1, and the integrator steps at the start of each p2 by the
# model's own equations, with an excess that is zero below 0.2 V and grows
# exponentially above, half as much again for negative levels, and with a
# transient after the preset that falls by 0.6 a cycle.

set truth [dict create leak 0.9988 gain 0.497 offset 1.2e-3 vfs 0.498 kick 2.0e-3 step_kick 150e-6 \
    state_gain 0.3 reset 2e-4 excess 40e-6 transient 0.0]
set inputs {0.015 0.1 0.2 0.3 0.4 0.485}

proc excess {level} {
    global truth
    set size [expr {abs($level)}]
    if {$size <= 0.2} {
        return 0.0
    }
    set value [expr {[dict get $truth excess] * (exp(15.0 * ($size - 0.2)) - 1.0)}]
    return [expr {$level < 0 ? -1.5 * $value : $value}]
}

# Decisions of the ideal loop from the preset, run on until the last step is
# a small one.
proc loop_pattern {x cycles} {
    global truth
    set vfs [dict get $truth vfs]
    set u [expr {0.5 * ($x - $vfs / 2.0) + 1e-4}]
    set pattern {}
    set big 0
    while {[llength $pattern] < $cycles || !$big || abs($x - [lindex $pattern end] * $vfs) > $vfs / 2.0} {
        set d [expr {$u > 0 ? 1 : 0}]
        lappend pattern $d
        set big [expr {$big || abs($x - $d * $vfs) > $vfs / 2.0}]
        set u [expr {$u + 0.5 * ($x - $d * $vfs)}]
    }
    return $pattern
}

proc rig_layout {} {
    global inputs
    set layout {}
    foreach x $inputs {
        set pattern [loop_pattern $x 10]
        lappend layout [dict create share [expr {2.0 * $x}] cycles [llength $pattern] decisions $pattern]
    }
    return $layout
}

proc rig_table {{half_cycle 0}} {
    global truth inputs
    set vfs [dict get $truth vfs]
    set gain [dict get $truth gain]
    set table [dict create]
    foreach name {time pix az sin p1 p2 rst half q cds int} {
        dict set table $name {}
    }
    set step 5e-9
    set cycle_points 50
    set time 0.0
    set u [dict get $truth reset]
    set previous 0.0
    set index 0
    foreach x $inputs row [rig_layout] {
        set pattern [dict get $row decisions]
        set lead [expr {$index == 0 ? 4 : 2}]
        set sin_cycle [expr {$lead - 1}]
        set cycles [expr {$lead + [llength $pattern] + 2}]
        set y0 [expr {0.995 * $x}]
        set y $y0
        for {set cycle 0} {$cycle < $cycles} {incr cycle} {
            set conversion [expr {$cycle - $lead}]
            set converting [expr {$conversion >= 0 && $conversion <= [llength $pattern]}]
            set d [expr {$conversion >= 1 && $converting ? [lindex $pattern $conversion-1] : 0}]
            for {set point 0} {$point < $cycle_points} {incr point} {
                set p1 [expr {$converting && $point >= 1 && $point < 24 ? 1.8 : 0.0}]
                set p2 [expr {$converting && $point >= 26 && $point < 49 ? 1.8 : 0.0}]
                if {$converting && $point == 1} {
                    set y [expr {$y0 + [dict get $truth kick] * $previous}]
                }
                if {$converting && $point == 26} {
                    set sample [expr {$y + [dict get $truth offset]}]
                    if {$conversion == 0} {
                        set u [expr {[dict get $truth leak] * $u + $gain * ($sample - $vfs / 2.0)}]
                        set previous 0.5
                    } else {
                        set level [expr {$sample + $previous * [dict get $truth step_kick] / $gain - $d * $vfs}]
                        set u [expr {[dict get $truth leak] * $u + $gain * $level \
                            - [excess [expr {$level + [dict get $truth state_gain] * $u}]] \
                            + [dict get $truth transient] * 0.6 ** $conversion}]
                        set previous $d
                    }
                }
                if {$cycle == 0 && $point == 0 && $index > 0} {
                    set u [dict get $truth reset]
                }
                set before_sin [expr {$cycle < $sin_cycle || ($cycle == $sin_cycle && $point < 25)}]
                dict lappend table time $time
                dict lappend table pix [expr {$index == 0 && $cycle < 2 ? 1.04 : 1.04 - $x}]
                dict lappend table az [expr {$index == 0 && ($cycle < 1 || ($cycle == 1 && $point < 25)) ? 1.8 : 0.0}]
                dict lappend table sin [expr {$before_sin ? 1.8 : 0.0}]
                dict lappend table p1 $p1
                dict lappend table p2 $p2
                dict lappend table rst [expr {$conversion < 0 ? 1.8 : 0.0}]
                dict lappend table half [expr {$conversion == $half_cycle && $converting ? 1.8 : 0.0}]
                dict lappend table q [expr {$d ? 1.8 : 0.0}]
                dict lappend table cds $y
                dict lappend table int $u
                set time [expr {$time + $step}]
            }
        }
        incr index
    }
    return $table
}

set layout [rig_layout]
set table [rig_table]

# ---------------------------------------------------------------- rig layout

test layout-deck {the rig deck lists its ten rows} -body {
    set deck [extract::rig_layout [file join $root bench model rows.sp]]
    list [llength $deck] [dict get [lindex $deck 0] share] [dict get [lindex $deck end] share] \
        [dict get [lindex $deck 1] cycles] [dict get [lindex $deck 1] decisions]
} -result {10 0.03 0.97 5 {0 0 0 1 0}}

test layout-count {a row whose decisions do not fill its cycles fails} -body {
    extract::rig_layout [file join $cases extract_layout_short.sp]
} -returnCodes error -match glob -result {*sets 4 decisions for the 5 cycles of row 1}

test layout-order {a row listed out of order fails} -body {
    extract::rig_layout [file join $cases extract_layout_order.sp]
} -returnCodes error -match glob -result {*lists row 2 where row 1 belongs}

test layout-missing {a deck without the row table fails} -body {
    extract::rig_layout [file join $cases extract_comparator.log]
} -returnCodes error -match glob -result {*lists 0 rig rows in its table, so the rows are not known}

# ---------------------------------------------------------------- rows

test rows-count {six rows with a sample and a state for each cycle} -body {
    set rows [extract::rows $table $layout 0.9]
    set row [lindex $rows 1]
    list [llength $rows] [expr {[llength [dict get $row y]] == [dict get [lindex $layout 1] cycles] + 1}] \
        [expr {[llength [dict get $row u]] == [llength [dict get $row y]] + 1}] [lrange [dict get $row d] 0 2]
} -result {6 1 1 {0.5 0 0}}

test rows-levels {x is the line at az less the line before each sin} -body {
    lmap row [extract::rows $table $layout 0.9] {format %.4f [dict get $row x]}
} -result {0.0150 0.1000 0.2000 0.3000 0.4000 0.4850}

test rows-truncated {a run cut off in its last row fails} -body {
    set short [dict map {name values} $table {lrange $values 0 end-400}]
    extract::rows $short $layout 0.9
} -returnCodes error -match glob -result {row 5 from sin at * has * p1 pulses, not *}

test rows-half {half in the wrong p2 fails} -body {
    extract::rows [rig_table 1] $layout 0.9
} -returnCodes error -match glob -result {half is low in the p2 at *, cycle 0 of row 0}

test rows-decision {a decision other than the deck's fails} -body {
    set wrong $layout
    set row [lindex $wrong 2]
    dict set row decisions [lreplace [dict get $row decisions] 2 2 [expr {1 - [lindex [dict get $row decisions] 2]}]]
    lset wrong 2 $row
    extract::rows $table $wrong 0.9
} -returnCodes error -match glob -result {q is * in the p2 of cycle 3 of row 2, but the deck sets *}

test rows-count-layout {a run with fewer rows than the deck fails} -body {
    extract::rows $table [concat $layout [lrange $layout end end]] 0.9
} -returnCodes error -result {sin opens 6 times, but the rig has 7 rows}

test rows-no-row {a run in which az never opens fails} -body {
    extract::rows [measure::read_table [file join $cases extract_rows_idle.txt]] $layout 0.9
} -returnCodes error -result {az never opens, so the run holds no row}

test rows-garbled {a garbled rig table fails} -body {
    measure::read_table [file join $cases extract_rows_garbled.txt]
} -returnCodes error -match glob -result {*line 3: '0.8OO' is not a number}

# ---------------------------------------------------------------- integrator

# The table's value at each level that the rows reach, against the truth's
# excess at that level.
proc table_matches {points levels tolerance} {
    set result {}
    foreach target $levels {
        set found none
        foreach {at value} $points {
            if {abs($at - $target) < 0.03} {
                set found [expr {abs($value - [excess $at]) <= $tolerance * abs([excess $at])}]
            }
        }
        lappend result $found
    }
    return $result
}

test fit-known {the fit returns the integrator that made the steps} -body {
    set fit [extract::fit_integrator [extract::rows $table $layout 0.9] 0.5]
    list [near [dict get $fit leak] 0.9988 2e-6] [near [dict get $fit gain] 0.497 1e-5] \
        [near [dict get $fit offset] 1.2e-3 2e-6] [near [dict get $fit vfs] 0.498 2e-5] \
        [near [dict get $fit step_kick] 150e-6 2e-6] [near [dict get $fit state_gain] 0.3 0.075] \
        [near [dict get $fit reset] 2e-4 1e-9] [expr {[dict get $fit residual_rms] < 5e-6}]
} -result {1 1 1 1 1 1 1 1}

test fit-table {the settling table holds the excess at each full-scale level, with its sign} -body {
    set fit [extract::fit_integrator [extract::rows $table $layout 0.9] 0.5]
    table_matches [dict get $fit settle_points] {-0.485 -0.4 -0.3 0.3 0.4 0.485} 0.05
} -result {1 1 1 1 1 1}

test fit-table-sign {an excess of the other sign is found as such} -setup {
    set saved $truth
    dict set truth excess -40e-6
} -body {
    set fit [extract::fit_integrator [extract::rows [rig_table] $layout 0.9] 0.5]
    table_matches [dict get $fit settle_points] {-0.485 0.485} 0.05
} -cleanup {
    set truth $saved
} -result {1 1}

test fit-leak-state {a settling excess that depends on the starting state is not taken for leak} -setup {
    set saved $truth
    dict set truth leak 1.0
    dict set truth state_gain 0.6
} -body {
    set fit [extract::fit_integrator [extract::rows [rig_table] $layout 0.9] 0.5]
    list [near [dict get $fit leak] 1.0 2e-6] [near [dict get $fit state_gain] 0.6 0.15]
} -cleanup {
    set truth $saved
} -result {1 1}

test fit-leak-transient {a transient after the preset is not taken for leak} -setup {
    set saved $truth
    dict set truth leak 1.0
    dict set truth transient 60e-6
} -body {
    set fit [extract::fit_integrator [extract::rows [rig_table] $layout 0.9] 0.5]
    near [dict get $fit leak] 1.0 5e-6
} -cleanup {
    set truth $saved
} -result 1

test fit-leak-resolution {a pole above 1 by less than the rig resolves is taken as 1} -setup {
    set saved $truth
    dict set truth leak 1.00005
} -body {
    dict get [extract::fit_integrator [extract::rows [rig_table] $layout 0.9] 0.5] leak
} -cleanup {
    set truth $saved
} -result 1.0

test fit-leak-above {a pole above 1 beyond its error fails} -setup {
    set saved $truth
    dict set truth leak 1.001
} -body {
    extract::fit_integrator [extract::rows [rig_table] $layout 0.9] 0.5
} -cleanup {
    set truth $saved
} -returnCodes error -match glob -result {the integrator's pole fits as 1.001*, above 1 by more than three times its error*}

test fit-steps {the fit uses every conversion step but the last of each row} -body {
    set expected 0
    foreach row $layout {
        incr expected [expr {[dict get $row cycles] - 1}]
    }
    expr {[dict get [extract::fit_integrator [extract::rows $table $layout 0.9] 0.5] steps] == $expected}
} -result 1

test fit-too-few {a run with too few steps fails} -body {
    set row [lindex [extract::rows $table $layout 0.9] 0]
    foreach name {y d} {
        dict set row $name [lrange [dict get $row $name] 0 5]
    }
    dict set row u [lrange [dict get $row u] 0 6]
    extract::fit_integrator [list $row] 0.5
} -returnCodes error -result {4 integrator steps are too few to fit the integrator}

test fit-leak-states {small steps that all start from one state cannot give the leak} -body {
    set rows {}
    foreach x {0.1 0.2 0.3} {
        lappend rows [dict create x $x y [lrepeat 17 $x] u [lrepeat 18 0.0] d [lrepeat 17 0]]
    }
    extract::fit_integrator $rows 0.5
} -returnCodes error -match glob -result {the steps at equal levels start from states too close together*}

# Each row cut before its first step beyond 0.3 V, and rows left with fewer
# than three steps dropped.
test fit-no-full-scale {runs without a full-scale step do not give the settling} -body {
    set rows {}
    foreach row [extract::rows $table $layout 0.9] {
        set keep 1
        foreach y [lrange [dict get $row y] 1 end] d [lrange [dict get $row d] 1 end] {
            if {abs($y - $d * 0.5) > 0.3} {
                break
            }
            incr keep
        }
        if {$keep >= 4} {
            foreach name {y d} {
                dict set row $name [lrange [dict get $row $name] 0 $keep-1]
            }
            dict set row u [lrange [dict get $row u] 0 $keep]
            lappend rows $row
        }
    }
    extract::fit_integrator $rows 0.5
} -returnCodes error -result {the runs give no steps at a full-scale level, so the settling is not known}

# ---------------------------------------------------------------- tables

test table-linear {a table is read linearly between points and beyond its ends} -body {
    set points {0.0 0.0 0.25 -0.001 0.47 -0.017}
    list [format %.5f [extract::table_value $points 0.125]] [format %.5f [extract::table_value $points 0.36]] \
         [format %.5f [extract::table_value $points 0.5]] [format %.5f [extract::table_value $points -0.1]]
} -result {-0.00050 -0.00900 -0.01918 0.00040}

test table-geometric {the settling table is read geometrically between points of one sign above the floor} -body {
    set points {-0.4 4e-3 -0.3 1e-3 0.2 -1e-5 0.3 -1e-3 0.4 -4e-3}
    list [format %.6f [extract::table_value $points -0.35 1]] [format %.6f [extract::table_value $points 0.25 1]] \
         [format %.6f [extract::table_value $points 0.35 1]] [format %.6f [extract::table_value $points 0.45 1]]
} -result {0.002000 -0.000505 -0.002000 -0.005500}

test settle-merge {groups within 2 mV make one point weighted by their steps} -body {
    set excess {{0.1000 1e-6 0 0} {0.1010 4e-6 1 1} {0.1010 4e-6 1 1} {0.3 1e-4 2 0}}
    lmap value [extract::settle_table $excess] {format %.6g $value}
} -result {0.100667 3e-06 0.3 0.0001}

# ---------------------------------------------------------------- CDS transfer

test cds-tables {the held output and its kick at each level, the kick with the step kick added} -body {
    lassign [extract::cds_tables [extract::rows $table $layout 0.9] 150e-6 0.497] held kicks
    set result {}
    foreach {x y} $held {at kick} $kicks {
        lappend result [expr {[near $y [expr {0.995 * $x}] 1e-9] && [near $kick [expr {2e-3 + 150e-6 / 0.497}] 1e-9]}]
    }
    set result
} -result {1 1 1 1 1 1}

test cds-one-decision {a row with a single decision throughout has no kick} -body {
    extract::kick_fit [dict create x 0.1 y [lrepeat 17 0.1] d [concat 0.5 [lrepeat 16 1]]]
} -returnCodes error -match glob -result {*has one decision throughout*}

test points-same-level {two points at one level fail} -body {
    extract::points {{0.1 1.0} {0.2 2.0} {0.1 3.0}}
} -returnCodes error -result {two points lie at the same level 0.1}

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

# ---------------------------------------------------------------- parameter file and model

proc model_counts {name parameters levels} {
    global root
    set folder [makeDirectory extract_$name]
    set here [pwd]
    cd $root
    set path [file join $folder model.params]
    set values [dict merge [dict create vfs 0.5 cds_points {0.0 0.0 0.5 0.5} kick_points {0.0 0.0 0.5 0.0} \
        droop_points {0.0 0.0 0.5 0.0} int_gain 0.5 int_leak 1.0 int_offset 0.0 settle_points {-0.5 0.0 0.5 0.0} \
        settle_state 0.0 int_reset 0.0 comp_offset 0.0] $parameters]
    set status [catch {
        extract::write_params $path tt {rows.sp} $values
        source [file join $root model inl.tcl]
        set vvp [inl::compile $folder]
        inl::convert_model $vvp $path $folder written $levels
    } result]
    cd $here
    removeDirectory extract_$name
    return -code $status $result
}

test params-model {the written file is one that the model reads} -body {
    model_counts ideal {} {0.1 0.25 0.4}
} -result {205 512 819}

test model-excess {an excess of 1 mV each step shifts the input by -2 mV} -body {
    model_counts excess {settle_points {-0.5 1e-3 0.5 1e-3}} {0.1 0.4}
} -result {201 815}

test model-kick {a kick of 2 mV after a 1 raises the gain by 0.4 %} -body {
    model_counts kick {kick_points {0.0 2e-3 0.5 2e-3}} {0.1 0.4}
} -result {206 822}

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
