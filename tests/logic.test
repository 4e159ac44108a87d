# ---------------------------------------------------------------- logic.test
# Figures of the logic bench and the reset test from their logs

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests logic logic_bench.tcl]

proc case {name} {
    return [file join $::root tests cases $name]
}

# ---------------------------------------------------------------- known answers

test logic-1.1 {a passing bench gives its failures and checks} {
    logic_bench::read_figures [case logic_pass.log] {checks failures}
} {checks 152948 failures 0}

test logic-1.2 {a failing bench gives its count of failures} {
    dict get [logic_bench::read_figures [case logic_fail.log] {checks failures}] failures
} 7886

test logic-1.3 {a clean reset test gives no unknown outputs} {
    dict get [logic_bench::read_figures [case logic_reset_pass.log] {checks unknown_outputs}] unknown_outputs
} 0

test logic-1.4 {unknown output bits after reset are counted} {
    dict get [logic_bench::read_figures [case logic_reset_unknown.log] {checks unknown_outputs}] unknown_outputs
} 1690

# ---------------------------------------------------------------- bad logs

test logic-2.1 {a missing log fails} -body {
    logic_bench::read_figures [case logic_absent.log] {checks failures}
} -returnCodes error -match glob -result {*no such log*}

test logic-2.2 {a log without the figure fails} -body {
    logic_bench::read_figures [case logic_missing.log] {checks failures}
} -returnCodes error -match glob -result {*no failures}

test logic-2.3 {a garbled figure fails} -body {
    logic_bench::read_figures [case logic_garbled.log] {checks failures}
} -returnCodes error -match glob -result {*failures is '0x3', not a count}

test logic-2.4 {a log cut short fails, though its last figure looks whole} -body {
    logic_bench::read_figures [case logic_truncated.log] {checks failures}
} -returnCodes error -match glob -result {*did not end}

test logic-2.5 {a figure printed twice fails} -body {
    logic_bench::read_figures [case logic_twice.log] {checks failures}
} -returnCodes error -match glob -result {*printed twice}

test logic-2.6 {the reset figure is not taken from the bench's log} -body {
    logic_bench::read_figures [case logic_pass.log] {checks unknown_outputs}
} -returnCodes error -match glob -result {*no unknown_outputs}

cleanupTests
