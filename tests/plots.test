# ---------------------------------------------------------------- plots.test
# Readers of the datasheet plots

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts plots.tcl]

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

foreach name {conv.log noise.log garbled.log other.log cut.log inl.txt} {
    file delete [file join [temporaryDirectory] $name]
}
cleanupTests
