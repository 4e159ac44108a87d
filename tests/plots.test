# ---------------------------------------------------------------- plots.test
# Readers of the datasheet plots

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc tools plots.tcl]

proc write_case {name lines} {
    set path [file join [temporaryDirectory] $name]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

test plots-1.1 {every value printed under a name, in order} -body {
    plots::figures [write_case conv.log {{input_mv = 250.1} {count = 32} {input_mv = 474.9} {count = 61}}] input_mv
} -result {250.1 474.9}

test plots-1.2 {the largest devices of the asked term only} -body {
    plots::noise_devices [write_case noise.log {
        {largest devices of the az term, uV rms at the line and share of the term:}
        {  xload.xm1                                   24.11    5.9 %}
        {  xbias.xm7                                   23.31    5.5 %}
        {largest devices of the sin term, uV rms at the line and share of the term:}
        {  xpixel.xfollow                              22.92    9.6 %}
        {az_uv = 99.6}}] sin
} -result {xpixel.xfollow 22.92}

test plots-1.3 {linearity rows give the code of each line step and the transistors' deviation} -body {
    set rows {{# share x_mv count u_n_mv tran_lsb count u_n_mv model_lsb diff_lsb}}
    foreach share {0.05 0.125 0.2 0.275 0.35 0.425 0.5 0.575 0.65 0.725 0.8} deviation {+0.1 -0.1 -0.2 0 0.1 0.1 0 0 0 -0.1 0} {
        lappend rows [list $share [expr {500.0 * $share}] 3 -77.3 $deviation 3 -76.4 0.5 0.4]
    }
    lrange [plots::linearity_points [write_case linearity.txt $rows]] 0 2
} -result {{51.2 0.1} {128.0 -0.1} {204.8 -0.2}}

test plots-2.6 {a linearity table with a garbled or short row is an error} -body {
    plots::linearity_points [write_case short.txt {{0.05 24.85 3 -77.3 +0.094 3 -76.4 +0.571}}]
} -returnCodes error -match glob -result {*is not a row of the linearity table}

test plots-2.7 {a linearity table of fewer than eleven levels is an error} -body {
    plots::linearity_points [write_case few.txt {{0.05 24.85 3 -77.3 +0.094 3 -76.4 +0.571 +0.477}}]
} -returnCodes error -match glob -result {*holds 1 levels, fewer than 11}

test plots-2.1 {a garbled figure is an error} -body {
    plots::figures [write_case garbled.log {{input_mv = 25O.1}}] input_mv
} -returnCodes error -match glob -result {*is not a number}

test plots-2.2 {a figure that is not printed is an error} -body {
    plots::figures [write_case other.log {{count = 32}}] input_mv
} -returnCodes error -match glob -result {*prints no input_mv}

test plots-2.3 {a missing log is an error} -body {
    plots::figures [file join [temporaryDirectory] no_such.log] input_mv
} -returnCodes error -match glob -result {no file *}

test plots-2.4 {a noise term with no devices is an error} -body {
    plots::noise_devices [write_case cut.log {{largest devices of the az term, uV rms at the line and share of the term:}}] az
} -returnCodes error -match glob -result {*lists no devices of the az term}

test plots-2.5 {a per-code table cut short is an error} -body {
    plots::inl_table [write_case inl.txt [lmap code {1 2 3} {list $code [expr {$code - 0.5}] 0.1}]]
} -returnCodes error -match glob -result {*holds 3 codes, fewer than 1000}

foreach name {conv.log noise.log garbled.log other.log cut.log inl.txt linearity.txt short.txt few.txt} {
    file delete [file join [temporaryDirectory] $name]
}
cleanupTests
