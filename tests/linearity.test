# ---------------------------------------------------------------- linearity.test
# Unit tests of the linearity run's reading and comparison

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model linearity.tcl]
set cases [file join $root tests cases]
set rows [file join $cases linearity_rows tt]
set bad [file join $cases linearity_bad]
set shares {0.05 0.14 0.23 0.32 0.41 0.5 0.59 0.68 0.77 0.86 0.95}

# The case conversions have four counted cycles. linearity_cases.tcl gives
# their line steps and the bow that their estimates carry.
set linearity::cycles 4

proc lsb_list {values} {
    lmap value $values {format %.4f [expr {abs($value) < 5e-5 ? 0.0 : $value}]}
}

proc within {values expected tolerance} {
    set worst 0.0
    foreach value $values wanted $expected {
        set worst [expr {max($worst, abs($value - $wanted))}]
    }
    expr {$worst <= $tolerance}
}

proc case_rows {} {
    linearity::read_rows $::rows tt $::shares 1.8
}

proc case_model {name} {
    linearity::read_model [file join $::cases $name] [lmap level [case_rows] {dict get $level x}]
}

# The model side's estimates, as run_model adds them.
proc with_estimates {models} {
    lmap model $models {
        dict set model x_est [measure::input_offset [dict get $model count] [dict get $model final] 4 0.5 2.0]
    }
}

set bow {-0.5 0.1 0.3667 0.3833 0.2333 0.0 -0.2333 -0.3833 -0.3667 -0.1 0.5}

# ---------------------------------------------------------------- transistor runs

test linearity-known-bow {the estimates' bow comes back at its size and sign, in 10-bit LSB} -body {
    set transistors [case_rows]
    set deviations [linearity::deviations [lmap level $transistors {dict get $level x}] \
        [lmap level $transistors {dict get $level x_est}]]
    list [within $deviations $bow 1e-3] [lsb_list $deviations]
} -result [list 1 [lsb_list $bow]]

test linearity-known-levels {line steps, counts and u[N] of the case levels} -body {
    set transistors [case_rows]
    list [lmap level $transistors {format %.5f [expr {1e3 * [dict get $level x]}]}] \
         [lmap level $transistors {dict get $level count}] \
         [format %.6f [expr {1e3 * [dict get [lindex $transistors 5] final]}]]
} -result {{25.25000 70.25000 115.25000 160.25000 205.25000 250.25000 295.25000 340.25000 385.25000 430.25000 475.25000} {0 1 1 1 2 2 2 3 3 3 4} -2.627500}

test linearity-line-before-edge {the line is read before the sampling edges kick it} -body {
    set table [measure::read_table [file join $rows spec linearity tt_share_0.95 conv.txt]]
    set conversion [lindex [measure::conversions $table 4 0.5 0.9] 0]
    set at_edges [expr {[measure::value_at [dict get $table time] [dict get $table pix] [dict get $conversion az_time]]
                      - [measure::value_at [dict get $table time] [dict get $table pix] [dict get $conversion sin_time]]}]
    set read [dict get [lindex [case_rows] end] x]
    list [format %.5f [expr {1e3 * $read}]] [format %.4f [expr {1e3 * ($at_edges - $read)}]]
} -result {475.25000 0.7220}

test linearity-swapped-sign {intp and intn named the other way round turn u[N] over} -body {
    set level [linearity::read_level [file join $bad swapped] 0.9]
    set good [lindex [case_rows] 5]
    list [format %.6f [expr {1e3 * [dict get $level final]}]] [format %.6f [expr {1e3 * [dict get $good final]}]] \
        [format %.4f [expr {([dict get $level x_est] - [dict get $good x_est]) / $linearity::lsb}]]
} -result {2.627500 -2.627500 4.3049}

test linearity-rows-missing-folder {a rows folder that does not exist fails} -body {
    linearity::read_rows [file join $cases linearity_rows ss_hot] ss_hot $shares 1.62
} -returnCodes error -match glob -result {no folder *linearity_rows/ss_hot}

test linearity-rows-missing-level {a level with no run fails} -body {
    linearity::check_rows $rows tt [lreplace $shares 3 3 0.33] 1.8
} -returnCodes error -match glob -result {no folder *tt_share_0.33, so the run at share 0.33 is missing}

test linearity-table-missing {a level without its table fails} -body {
    linearity::check_level [file join $bad missing] 0.5 1.8
} -returnCodes error -match glob -result {no *missing/conv.txt}

test linearity-table-garbled {a garbled value fails} -body {
    linearity::read_level [file join $bad garbled] 0.9
} -returnCodes error -match glob -result {*line 42: 'l.039999e+00' is not a number}

test linearity-table-truncated {a table cut in the middle of a line fails} -body {
    linearity::read_level [file join $bad truncated] 0.9
} -returnCodes error -match glob -result {*truncated/conv.txt line * has * fields, not 25}

test linearity-table-cut {a table that stops before done fails} -body {
    linearity::read_level [file join $bad cut] 0.9
} -returnCodes error -match glob -result {*cut/conv.txt holds 0 conversions, not one}

test linearity-log-unfinished {a run whose log stops before its CPU time fails} -body {
    linearity::read_level [file join $bad unfinished] 0.9
} -returnCodes error -match glob -result {*unfinished/run.log ends before its CPU time, so the run did not finish}

test linearity-count-decisions {a count that the DAC's decisions do not add up to fails} -body {
    linearity::read_level [file join $bad miscount] 0.9
} -returnCodes error -match glob -result {*miscount: d reads 3, but qr was 1 in 2 of the p2 phases}

test linearity-count-post {a count that the post read differently fails} -body {
    linearity::read_level [file join $bad posted] 0.9
} -returnCodes error -match glob -result {*posted: post.log gives count '3', the table 2}

test linearity-deck-share {a deck run at another share than its folder names fails} -body {
    linearity::check_level [file join $bad share] 0.5 1.8
} -returnCodes error -match glob -result {*share/run.sp sets share = 0.59, not 0.5}

test linearity-level-good {the faulty folders are whole but for their fault} -body {
    linearity::check_level [file join $bad garbled] 0.5 1.8
} -result {}

test linearity-deck-supply {a deck run at another supply than the corner's fails} -body {
    linearity::check_rows $rows tt $shares 1.62
} -returnCodes error -match glob -result {*tt_share_0.05/run.sp sets vdd = 1.8, not 1.62}

test linearity-view {the view names the extracted cells} -body {
    linearity::rows_view $rows tt 0.05
} -result {extracted integrator and ota, the other cells as schematics}

# ---------------------------------------------------------------- model results

test linearity-model-known {model results with a known difference from the transistors} -body {
    set result [linearity::compare [case_rows] [with_estimates [case_model linearity_model_first.txt]]]
    list [lsb_list [dict get $result model]] [format %.4f [dict get $result worst]] [dict get $result worst_index] \
        [format %.4f [dict get $result tran_pp]] [format %.4f [dict get $result model_pp]]
} -result {{-0.9000 0.1200 0.5933 0.6533 0.4333 0.0667 -0.3133 -0.5733 -0.5800 -0.2000 0.7000} -0.4000 0 1.0000 1.6000}

test linearity-largest-first {the largest difference is picked with its sign when it comes first} -body {
    set result [linearity::compare [case_rows] [with_estimates [case_model linearity_model_first.txt]]]
    list [lsb_list [dict get $result differences]] [format %.4f [dict get $result worst]] [dict get $result worst_index]
} -result {{-0.4000 0.0200 0.2267 0.2700 0.2000 0.0667 -0.0800 -0.1900 -0.2133 -0.1000 0.2000} -0.4000 0}

test linearity-largest-last {the largest difference is picked with its sign when it comes last} -body {
    set result [linearity::compare [case_rows] [with_estimates [case_model linearity_model_last.txt]]]
    list [format %.4f [dict get $result worst]] [dict get $result worst_index]
} -result {0.4000 10}

test linearity-model-missing {a missing model result file fails} -body {
    case_model linearity_model_none.txt
} -returnCodes error -match glob -result {no model results *linearity_model_none.txt}

test linearity-model-garbled {a garbled state fails} -body {
    case_model linearity_model_garbled.txt
} -returnCodes error -match glob -result {*line 4: '* 1 4.2e-O2' is not a level, a count and a state}

test linearity-model-truncated {a result file that stops early fails} -body {
    case_model linearity_model_truncated.txt
} -returnCodes error -match glob -result {*ends without 'end 11', so the run stopped early}

test linearity-model-levels {model results for other levels fail} -body {
    linearity::read_model [file join $cases linearity_model_first.txt] [lreplace [lmap level [case_rows] {dict get $level x}] 2 2 0.1]
} -returnCodes error -match glob -result {*line 3: level 1.152500000e-01, but 0.1 was asked}

test linearity-compare-lengths {transistor and model lists of different lengths fail} -body {
    linearity::compare [case_rows] [lrange [with_estimates [case_model linearity_model_first.txt]] 0 end-1]
} -returnCodes error -result {11 transistor levels against 10 model levels}

# ---------------------------------------------------------------- model testbench
# With the ideal parameters, u[64] = 0.5 (65 x - VFS (count + 1/2)), so every
# estimate is its own line step and no level deviates.

test linearity-model-ideal {the model's estimates on ideal parameters are the line steps} -setup {
    set folder [makeDirectory linearity_ideal]
    set here [pwd]
    cd $root
    set linearity::cycles 64
} -body {
    set levels {0.02525 0.0702 0.11525 0.16 0.20525 0.2502 0.29525 0.34 0.38525 0.4302 0.47525}
    set vvp [linearity::compile $folder]
    set models [linearity::run_model $vvp [file join $cases model_ideal.params] $folder $levels]
    set worst 0.0
    foreach model $models level $levels {
        set worst [expr {max($worst, abs([dict get $model x_est] - $level))}]
    }
    list [lmap model $models {dict get $model count}] [expr {$worst < 1e-9}] \
        [lsb_list [linearity::deviations $levels [lmap model $models {dict get $model x_est}]]]
} -cleanup {
    set linearity::cycles 4
    cd $here
    removeDirectory linearity_ideal
} -result {{3 9 15 20 26 32 38 44 49 55 61} 1 {0.0000 0.0000 0.0000 0.0000 0.0000 0.0000 0.0000 0.0000 0.0000 0.0000 0.0000}}

test linearity-model-fatal {a model that stops on its parameter file fails} -setup {
    set folder [makeDirectory linearity_fatal]
    set here [pwd]
    cd $root
} -body {
    set vvp [linearity::compile $folder]
    linearity::run_model $vvp [file join $cases inl_garbled.params] $folder {0.1 0.2}
} -cleanup {
    cd $here
    removeDirectory linearity_fatal
} -returnCodes error -match glob -result {the model run stopped: FATAL: *'0.5O' is not a number}

# ---------------------------------------------------------------- arguments

set corners [dict create tt 1.8 ss_cold 1.62 ss_hot 1.62 ff_hot 1.98]
set default {0.05 0.125 0.2 0.275 0.35 0.425 0.5 0.575 0.65 0.725 0.8 0.875 0.95}

test linearity-config-corners {the corners and supplies of the column's configuration and its limits} -setup {
    set here [pwd]
    cd $root
} -body {
    linearity::config_corners signoff/akecds.toml
} -cleanup {
    cd $here
} -result {tt 1.8 ss_cold 1.62 ss_hot 1.62 ff_hot 1.98}

test linearity-args-default {the default corners and levels pass} -body {
    linearity::check_arguments {tt ss_hot} $default $corners
} -result {}

test linearity-args-corner {an unknown corner fails} -body {
    linearity::check_arguments {tt ss_warm} $default $corners
} -returnCodes error -result {ss_warm is not a corner of the configuration (tt, ss_cold, ss_hot, ff_hot)}

test linearity-args-no-corner {no corner fails} -body {
    linearity::check_arguments {} $default $corners
} -returnCodes error -result {no corner given}

test linearity-args-few {ten levels within 0.05 to 0.95 fail} -body {
    linearity::check_arguments tt {0.02 0.05 0.15 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 0.97} $corners
} -returnCodes error -result {10 levels lie within 0.05 to 0.95, fewer than 11}

test linearity-args-outside {a level above 1 fails} -body {
    linearity::check_arguments tt [concat $default 1.2] $corners
} -returnCodes error -result {level 1.2 lies outside 0 to 1}

test linearity-args-negative {a level below 0 fails} -body {
    linearity::check_arguments tt [concat -0.1 $default] $corners
} -returnCodes error -result {level -0.1 lies outside 0 to 1}

test linearity-args-number {a level that is not a number fails} -body {
    linearity::check_arguments tt [lreplace $default 4 4 0.3S] $corners
} -returnCodes error -result {level '0.3S' is not a number}

test linearity-args-twice {a level given twice fails} -body {
    linearity::check_arguments tt [concat $default 0.50] $corners
} -returnCodes error -match glob -result {a level is given twice in '0.05 0.125 * 0.95 0.50'}

test linearity-args-gap {no level near 0.8 fails} -body {
    linearity::check_arguments tt {0.05 0.125 0.2 0.275 0.35 0.425 0.5 0.575 0.65 0.74 0.86 0.9 0.95} $corners
} -returnCodes error -result {no level lies within 0.05 of 0.8}

test linearity-main-check {the check command passes whole rows of every level} -setup {
    set here [pwd]
    cd $root
} -body {
    linearity::main [list check signoff/akecds.toml tt $shares [file join $cases linearity_rows]]
} -cleanup {
    cd $here
} -result {}

test linearity-main-check-missing {the check command stops on a corner with no rows} -setup {
    set here [pwd]
    cd $root
} -body {
    linearity::main [list check signoff/akecds.toml {tt ss_hot} $shares [file join $cases linearity_rows]]
} -cleanup {
    cd $here
} -returnCodes error -match glob -result {no folder *linearity_rows/ss_hot}

test linearity-main-usage {a command with the wrong arguments fails with its usage} -body {
    linearity::main {compare signoff/akecds.toml tt}
} -returnCodes error -match glob -result {usage: tclsh model/linearity.tcl check *}

cleanupTests
