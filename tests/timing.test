# ---------------------------------------------------------------- timing.test
# The benches take the sampling cycles A and S from their own parameters, so
# each copy must equal the logic's constants AZ_OPEN and SIN_OPEN.

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

proc read_text {name} {
    set channel [open [file join $::root $name]]
    set text [read $channel]
    close $channel
    return $text
}

# The value of one parameter, or an error naming the file where it is missing.
proc constant {name pattern} {
    if {![regexp -line -- $pattern [read_text $name] -> value]} {
        error "$name: no line matches $pattern"
    }
    return $value
}

set logic rtl/column_logic.sv
set a [constant $logic {localparam\s+logic\s+\[10:0\]\s+AZ_OPEN\s*=\s*11'd(\d+);}]
set s [constant $logic {localparam\s+logic\s+\[10:0\]\s+SIN_OPEN\s*=\s*11'd(\d+);}]

test timing-1.1 {the column benches open sin in cycle S} {
    constant bench/column_bench.spice {^\.param\s+sin_cycle\s*=\s*(\d+)}
} $s

test timing-1.2 {the noise rig opens az in cycle A} {
    constant bench/cds_rig.spice {^\.param\s+cycle_a\s*=\s*(\d+)}
} $a

test timing-1.3 {the noise rig opens sin in cycle S} {
    constant bench/cds_rig.spice {^\.param\s+cycle_s\s*=\s*(\d+)}
} $s

test timing-1.4 {the CDS block bench opens az in cycle A} {
    constant bench/blocks/cds_amp.sp {^\.param\s+cycle_a\s*=\s*(\d+)}
} $a

test timing-1.5 {the CDS block bench opens sin in cycle S} {
    constant bench/blocks/cds_amp.sp {^\.param\s+cycle_s\s*=\s*(\d+)}
} $s

test timing-2.1 {a missing parameter is an error, not a match} -body {
    constant bench/cds_rig.spice {^\.param\s+no_such_cycle\s*=\s*(\d+)}
} -returnCodes error -match glob -result {*no line matches*}

cleanupTests
