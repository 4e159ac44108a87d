# ---------------------------------------------------------------- inl.test
# Unit tests of the code transition search and the linearity figures

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model inl.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ---------------------------------------------------------------- converters with a known answer
# Code k begins at (k - 1/2 + bow (1 - |k - 512| / 512)) LSB of 0.5 V / 1024,
# so the endpoint INL peaks at bow LSB, less the chord's share, at code 512.

set lsb [expr {0.5 / 1024}]

proc bowed_converter {bow levels} {
    global lsb
    set counts {}
    foreach level $levels {
        set count 0
        set low 0
        set high 1023
        while {$low < $high} {
            set middle [expr {($low + $high + 1) / 2}]
            set start [expr {($middle - 0.5 + $bow * (1.0 - abs($middle - 512) / 512.0)) * $lsb}]
            if {$level >= $start} {
                set low $middle
            } else {
                set high [expr {$middle - 1}]
            }
        }
        lappend counts $low
    }
    return $counts
}

proc search_bow {bow} {
    global lsb
    set transitions [inl::search [list bowed_converter $bow] [expr {-16 * $lsb}] $lsb 1057 5]
    inl::linearity $transitions
}

test search-ideal {an ideal converter gives no INL} -body {
    set result [search_bow 0.0]
    list [near [dict get $result inl_worst] 0 0.04] [near [dict get $result lsb] $lsb 1e-7] \
        [near [dict get $result offset] [expr {0.5 * $lsb}] [expr {$lsb / 32}]]
} -result {1 1 1}

test search-bow {a bow of 0.8 LSB is found at the middle code with its sign} -body {
    set result [search_bow 0.8]
    list [near [dict get $result inl_worst] 0.8 0.05] [near [dict get $result inl_code] 512 24]
} -result {1 1}

test search-bow-negative {a bow the other way reads negative} -body {
    set result [search_bow -0.8]
    near [dict get $result inl_worst] -0.8 0.05
} -result 1

test search-low-start {a sweep that starts above the first transition fails} -body {
    inl::search [list bowed_converter 0.0] [expr {2 * $lsb}] $lsb 1057 1
} -returnCodes error -match glob -result {the sweep starts at count 2*}

test search-high-end {a sweep that ends below the last transition fails} -body {
    inl::search [list bowed_converter 0.0] [expr {-16 * $lsb}] $lsb 1000 1
} -returnCodes error -match glob -result {the sweep ends at count *}

# ---------------------------------------------------------------- linearity

test linearity-known {INL and DNL of four transitions against their endpoint line} -body {
    set result [inl::linearity {0.0 1.0 2.5 3.0}]
    list [dict get $result lsb] [dict get $result inl] [dict get $result dnl] \
        [dict get $result inl_worst] [dict get $result inl_code]
} -result {1.0 {0.0 0.0 0.5 0.0} {0.0 0.5 -0.5} 0.5 3}

test linearity-order {the worst INL is found early or late in the codes, with its sign} -body {
    set early [inl::linearity {0.0 1.6 2.1 3.0 4.0}]
    set late [inl::linearity {0.0 0.9 2.1 2.3 4.0}]
    list [format %.3f [dict get $early inl_worst]] [dict get $early inl_code] \
        [format %.3f [dict get $late inl_worst]] [dict get $late inl_code]
} -result {0.600 2 -0.700 4}

test linearity-scale {the INL is in LSB of the endpoint line} -body {
    set result [inl::linearity {0.0 2.0 5.0 6.0}]
    list [dict get $result lsb] [dict get $result inl_worst]
} -result {2.0 0.5}

test linearity-reversed {transitions that fall fail} -body {
    inl::linearity {3.0 2.0 1.0}
} -returnCodes error -result {the last transition lies at or below the first}

test worst-both-orders {the largest magnitude is picked in either order} -body {
    list [inl::worst_index {0.2 -0.7 0.5}] [inl::worst_index {-0.7 0.2 0.5}] [inl::worst_index {0.5 0.2 -0.7}]
} -result {1 0 2}

# ---------------------------------------------------------------- count tables

test counts-good {a count table reads in order} -body {
    inl::read_counts [file join $cases inl_counts_good.txt] {0.000100000 0.250000000 0.499000000}
} -result {0 512 1022}

test counts-missing {a missing count table fails} -body {
    inl::read_counts [file join $cases no_such_counts.txt] {0.1}
} -returnCodes error -match glob -result {no count table *}

test counts-garbled {a garbled count fails} -body {
    inl::read_counts [file join $cases inl_counts_garbled.txt] {0.000100000 0.250000000 0.499000000}
} -returnCodes error -match glob -result {*line 2: '0.250000000 5l2' is not a level and a count}

test counts-truncated {a table without its closing line fails} -body {
    inl::read_counts [file join $cases inl_counts_truncated.txt] {0.000100000 0.250000000 0.499000000}
} -returnCodes error -match glob -result {*ends without 'end 3', so the run stopped early}

test counts-other-levels {counts of other levels than those asked fail} -body {
    inl::read_counts [file join $cases inl_counts_good.txt] {0.000100000 0.260000000 0.499000000}
} -returnCodes error -match glob -result {*line 2: level 0.250000000, but 0.260000000 was asked}

# ---------------------------------------------------------------- model runs

test model-ideal {the ideal model converts to the rounded N x / VFS} -setup {
    set folder [makeDirectory inl_model]
    set here [pwd]
    cd $root
} -body {
    set vvp [inl::compile $folder]
    inl::convert_model $vvp [file join $cases model_ideal.params] $folder ideal {0.0001 0.1 0.2502 0.4999}
} -cleanup {
    cd $here
    removeDirectory inl_model
} -result {0 205 512 1023}

test model-bad-params {a garbled parameter file stops the model run} -setup {
    set folder [makeDirectory inl_bad]
    set here [pwd]
    cd $root
} -body {
    set vvp [inl::compile $folder]
    inl::convert_model $vvp [file join $cases inl_garbled.params] $folder bad {0.1}
} -cleanup {
    cd $here
    removeDirectory inl_bad
} -returnCodes error -match glob -result {vvp failed on *}

cleanupTests
