# ---------------------------------------------------------------- agree.test
# Unit tests of the model agreement measurement

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root model agree.tcl]
set cases [file join $root tests cases]

proc mv {values} {
    lmap value $values {format %.3f [expr {1e3 * $value}]}
}

proc ns {values} {
    lmap value $values {format %.2f [expr {1e9 * $value}]}
}

proc case_table {name} {
    measure::read_table [file join $::cases $name]
}

proc only_conversion {table} {
    set conversions [measure::conversions $table 4 0.5 0.9]
    if {[llength $conversions] != 1} {
        error "the case holds [llength $conversions] conversions"
    }
    lindex $conversions 0
}

# ---------------------------------------------------------------- conversion tables
# The agree_*.txt tables come from tests/cases/agree_cases.tcl: one conversion
# of four counted cycles, the preset in clock cycle 2, done in cycle 7. qr
# takes 1 in the preset and 1 0 1 1 in the counted cycles, so a reading in p1
# rather than p2 gives 1 1 0 1. u steps to 20, -30, 10, 4 and -12.5 mV over
# the low phases, and the held output droops from 199 mV by 1 mV/us.

test agree-cycles-known {p1 ends and p2 middles of the preset, counted and done cycles} -body {
    set table [case_table agree_good.txt]
    set times [agree::cycle_times $table [only_conversion $table] 4 0.9]
    list [ns [dict get $times high_ends]] [ns [dict get $times low_middles]]
} -result {{750.00 1000.00 1250.00 1500.00 1750.00 2000.00} {812.75 1062.75 1312.75 1562.75 1812.75 2062.75}}

test agree-decisions-known {decisions are qr in p2 of the counted cycles} -body {
    set table [case_table agree_good.txt]
    dict get [agree::replay_data $table [only_conversion $table] 4 0.9] decisions
} -result {1 0 1 1}

test agree-states-known {u after the preset and each counted cycle, read at the end of the next p1} -body {
    set table [case_table agree_good.txt]
    set data [agree::replay_data $table [only_conversion $table] 4 0.9]
    list [mv [dict get $data states]] [mv [dict get $data final]]
} -result {{20.000 -30.000 10.000 4.000 -12.500} -12.500}

test agree-held-known {the CDS output at the end of p1 of the preset and counted cycles} -body {
    set table [case_table agree_good.txt]
    mv [dict get [agree::replay_data $table [only_conversion $table] 4 0.9] held]
} -result {198.750 198.500 198.250 198.000 197.750}

test agree-swapped-sign {intp and intn named the other way round turn every state over} -body {
    set table [case_table agree_swapped.txt]
    mv [dict get [agree::replay_data $table [only_conversion $table] 4 0.9] states]
} -result {-20.000 30.000 -10.000 -4.000 12.500}

test agree-cycles-too-many {a conversion asked for one cycle more finds no p1 in its preset} -body {
    set table [case_table agree_good.txt]
    agree::cycle_times $table [only_conversion $table] 5 0.9
} -returnCodes error -match glob -result {p1 does not pulse in cycle 0 of the conversion*}

test agree-cycles-too-few {a conversion asked for one cycle fewer finds p1 before its preset} -body {
    set table [case_table agree_good.txt]
    agree::cycle_times $table [only_conversion $table] 3 0.9
} -returnCodes error -match glob -result {p1 pulses in cycle -1 of the conversion*}

test agree-table-ends-in-done {a table that stops in the done cycle fails} -body {
    set table [case_table agree_good.txt]
    set conversion [only_conversion $table]
    set last [lsearch -real -bisect [dict get $table time] 2.1e-6]
    set short [dict map {name values} $table {lrange $values 0 $last}]
    agree::cycle_times $short $conversion 4 0.9
} -returnCodes error -match glob -result {the table ends in the done cycle*}

test agree-table-missing {a missing table fails} -body {
    measure::read_table [file join $cases agree_no_such_table.txt]
} -returnCodes error -match glob -result {no table *}

test agree-table-garbled {a garbled value fails} -body {
    case_table agree_garbled.txt
} -returnCodes error -match glob -result {*line 42: 'l.80000000e+00' is not a number}

test agree-table-truncated {a table cut in the middle of a line fails} -body {
    case_table agree_truncated.txt
} -returnCodes error -match glob -result {*agree_truncated.txt line 96 has * fields, not 25}

test agree-table-old {a conv table without the integrator columns fails} -body {
    measure::read_table [file join $cases agree_old.txt] {time intp intn qr}
} -returnCodes error -match glob -result {*has no column intp*}

# ---------------------------------------------------------------- replay file

test agree-replay-file {levels and decisions of each conversion on one line} -setup {
    set folder [makeDirectory agree_replay]
} -body {
    set path [agree::write_replay [file join $folder replay.txt] \
        [list [dict create reset_level 1.1 signal_level 0.85 decisions {1 0 1}] \
              [dict create reset_level 1.2 signal_level 1.15 decisions {0 0 1}]] 3]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set text
} -cleanup {
    removeDirectory agree_replay
} -result "2 3\n1.100000000e+00 8.500000000e-01 1 0 1\n1.200000000e+00 1.150000000e+00 0 0 1\n"

test agree-replay-short {a conversion with too few decisions fails} -body {
    agree::write_replay [file join [temporaryDirectory] never.txt] \
        [list [dict create reset_level 1.1 signal_level 0.85 decisions {1 0}]] 3
} -returnCodes error -result {a conversion has 2 decisions, not 3}

# ---------------------------------------------------------------- model log

test agree-model-known {states, samples and result of one conversion of two cycles} -body {
    set model [lindex [agree::read_model [file join $cases agree_model_good.log] 1 2] 0]
    list [dict get $model count] [mv [dict get $model final]] [mv [dict get $model states]] \
        [mv [dict get $model samples]]
} -result {1 10.000 {25.000 -75.000 10.000} {199.000 198.500 198.000}}

test agree-model-missing {a missing model log fails} -body {
    agree::read_model [file join $cases agree_model_none.log] 1 2
} -returnCodes error -match glob -result {no model log *}

test agree-model-garbled {a garbled state fails} -body {
    agree::read_model [file join $cases agree_model_garbled.log] 1 2
} -returnCodes error -match glob -result {*unreadable line 'state 1 1 -7.5000000O0e-02'}

test agree-model-truncated {a log that stops before the replay finished fails} -body {
    agree::read_model [file join $cases agree_model_truncated.log] 1 2
} -returnCodes error -match glob -result {*ends before the replay finished}

test agree-model-result {a result that is not the last state fails} -body {
    agree::read_model [file join $cases agree_model_result.log] 1 2
} -returnCodes error -match glob -result {*the result of conversion 1 differs from its last state}

test agree-model-conversions {a log of one conversion read as two fails} -body {
    agree::read_model [file join $cases agree_model_good.log] 2 2
} -returnCodes error -match glob -result {*gives no result for conversion 2}

# ---------------------------------------------------------------- replay bench
# The ideal parameters (unity CDS, g = 0.5, VFS = 0.5 V) at x = 0.3 V and 16
# cycles. The comparator's own sequence counts 10 and ends at
# g (17 x - VFS (10 + 1/2)) = -0.075 V;
# sixteen ones replayed against it give g (x - VFS/2) + 16 g (x - VFS) =
# -1.575 V, and sixteen zeros 2.425 V.

proc replay_model {name decisions} {
    set folder [makeDirectory $name]
    set replay [agree::write_replay [file join $folder replay.txt] \
        [list [dict create reset_level 1.1 signal_level 0.8 decisions $decisions]] 16]
    set compiled [file join $folder agree_tb.vvp]
    set log [file join $folder agree_tb.log]
    exec iverilog -g2012 -o $compiled {*}[lmap source {bench/model/agree_tb.sv model/column_model.sv rtl/column_logic.sv} {
        file join $::root $source
    }]
    exec vvp -n $compiled +params=[file join $::cases model_ideal.params] +replay=$replay > $log
    set model [lindex [agree::read_model $log 1 16] 0]
    removeDirectory $name
    list [dict get $model count] [format %.4f [dict get $model final]]
}

proc ideal_decisions {x cycles} {
    set u [expr {0.5 * ($x - 0.25)}]
    set decisions {}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set decision [expr {$u > 0 ? 1 : 0}]
        lappend decisions $decision
        set u [expr {$u + 0.5 * ($x - 0.5 * $decision)}]
    }
    return $decisions
}

test agree-bench-own {the comparator's own decisions replayed} -body {
    replay_model agree_own [ideal_decisions 0.3 16]
} -result {10 -0.0750}

test agree-bench-ones {the model follows replayed decisions, not its comparator} -body {
    list [replay_model agree_ones [lrepeat 16 1]] [replay_model agree_zeros [lrepeat 16 0]]
} -result {{16 -1.5750} {0 2.4250}}

cleanupTests
