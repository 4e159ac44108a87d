# ---------------------------------------------------------------- datasheet_table.test
# Reading of signoff's values for the datasheet table

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc tools datasheet_table.tcl]

proc write_case {name lines} {
    set path [file join [temporaryDirectory] $name]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

set both {name conversion min -1 max 1}
set floor {name gain min 66}
set ceiling {name noise max 150}

test datasheet-1.1 {a two-sided row gives the value farthest from its middle, in both orders} -body {
    list [datasheet::worst $both {{tt -0.2} {tt 0.6} {tt -0.59}} tt] \
         [datasheet::worst $both {{tt -0.59} {tt 0.6} {tt -0.2}} tt]
} -result {0.6 0.6}

test datasheet-1.2 {a lower bound gives the least value and an upper bound the greatest} -body {
    list [datasheet::worst $floor {{ss_hot 70.1} {ss_hot 68.3}} ss_hot] \
         [datasheet::worst $floor {{ss_hot 68.3} {ss_hot 70.1}} ss_hot] \
         [datasheet::worst $ceiling {{tt_temp_85 116.1} {tt_temp_85 124.2}} tt] \
         [datasheet::worst $ceiling {{tt_temp_85 124.2} {tt_temp_85 116.1}} tt]
} -result {68.3 68.3 124.2 124.2}

test datasheet-1.3 {a sigma row gives the sample sigma of the corner's samples} -body {
    format %.4f [datasheet::worst {name offset max 2 statistic sigma} {{tt_sample_1 1} {tt_sample_2 -1} {tt_sample_3 0}} tt]
} -result 1.0000

test datasheet-1.4 {a corner that a row does not run is empty} -body {
    datasheet::worst $both {{tt 0.2}} ss_cold
} -result {}

test datasheet-1.5 {the spread gives the least and greatest value with their corners, in both orders} -body {
    list [datasheet::spread $both {{tt -0.2} {ss_cold 0.6} {ss_hot -0.59} {ff_hot 0.1}}] \
         [datasheet::spread $both {{ff_hot 0.1} {ss_hot -0.59} {ss_cold 0.6} {tt -0.2}}]
} -result {{{-0.59 ss_hot} -0.2 {0.6 ss_cold}} {{-0.59 ss_hot} -0.2 {0.6 ss_cold}}}

test datasheet-1.6 {a sigma row gives its sigma as typical and no spread} -body {
    lmap value [datasheet::spread {name offset max 2 statistic sigma} {{tt_sample_1 1} {tt_sample_2 -1} {tt_sample_3 0}}] {
        if {$value eq ""} { set value - } else { format %.4f $value }
    }
} -result {- 1.0000 -}

test datasheet-1.7 {a value outside the four corners is left out of the spread} -body {
    datasheet::spread $floor {{tt 70.1} {ff_cold_high_rc 60.0}}
} -result {{70.1 tt} 70.1 {70.1 tt}}

test datasheet-2.1 {a garbled value is an error} -body {
    datasheet::values [write_case values.csv {row,where,value,unit,netlist conversion,tt,0.2O,counts,schematic}]
} -returnCodes error -match glob -result {*cannot read*}

test datasheet-2.2 {a file that is not signoff's values is an error} -body {
    datasheet::values [write_case other.csv {name,value conversion,0.2}]
} -returnCodes error -match glob -result {*does not start with the header*}

test datasheet-2.3 {a missing file is an error} -body {
    datasheet::values [file join [temporaryDirectory] no_such.csv]
} -returnCodes error -match glob -result {no file *}

foreach name {values.csv other.csv} {
    file delete [file join [temporaryDirectory] $name]
}
cleanupTests
