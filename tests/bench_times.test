# ---------------------------------------------------------------- bench_times.test
# Unit tests of the bench time table. Each case writes its run folders into a
# temporary folder, with the time stamps set by the test.

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts bench_times.tcl]

# One run folder: a deck stamped at 1000 s, an ngspice log whose lines are
# given, stamped at 1000 s plus run_seconds, and a post log stamped later
# still when post_seconds is not empty.
proc make_run {spec bench run lines run_seconds {post_seconds ""}} {
    set folder [file join $spec $bench $run]
    file mkdir $folder
    set deck [file join $folder run.sp]
    close [open $deck w]
    file mtime $deck 1000
    set channel [open [file join $folder run.log] w]
    puts $channel [join $lines \n]
    close $channel
    file mtime [file join $folder run.log] [expr {1000 + $run_seconds}]
    if {$post_seconds ne ""} {
        close [open [file join $folder post.log] w]
        file mtime [file join $folder post.log] [expr {1000 + $post_seconds}]
    }
}

proc fresh {} {
    set spec [file join [temporaryDirectory] bench_times_case]
    file delete -force $spec
    file mkdir $spec
    return $spec
}

test bench_times-1.1 {CPU is the last analysis time of each run, summed over the runs} -body {
    set spec [fresh]
    make_run $spec conv tt {{Total analysis time (seconds) = 10} {Total analysis time (seconds) = 120}} 130 150
    make_run $spec conv ss_hot {{Total analysis time (seconds) = 60}} 70 90
    lindex [bench_times $spec] 0
} -result {conv 2 180.0 240.0 150 tt}

test bench_times-1.2 {a run with no post command ends with its ngspice log} -body {
    set spec [fresh]
    make_run $spec power tt {{Total analysis time (seconds) = 30}} 45
    lindex [bench_times $spec] 0
} -result {power 1 30.0 45.0 45 tt}

test bench_times-1.3 {the longest run is named whichever order the runs come in} -body {
    set spec [fresh]
    make_run $spec noise a_short {{Total analysis time (seconds) = 5}} 10 20
    make_run $spec noise b_long {{Total analysis time (seconds) = 5}} 10 300
    set first [lindex [bench_times $spec] 0 5]
    set spec [fresh]
    make_run $spec noise a_long {{Total analysis time (seconds) = 5}} 10 300
    make_run $spec noise b_short {{Total analysis time (seconds) = 5}} 10 20
    list $first [lindex [bench_times $spec] 0 5]
} -result {b_long a_long}

test bench_times-2.1 {a log with no CPU line is an error} -body {
    set spec [fresh]
    make_run $spec conv tt {{ngspice stopped early}} 10 20
    bench_times $spec
} -returnCodes error -match glob -result {*no 'Total analysis time' line*}

test bench_times-2.2 {a deck with no ngspice log is an error} -body {
    set spec [fresh]
    make_run $spec conv tt {{Total analysis time (seconds) = 1}} 10 20
    file delete [file join $spec conv tt run.log]
    bench_times $spec
} -returnCodes error -match glob -result {*no run.log}

test bench_times-2.3 {a folder with no run is an error} -body {
    bench_times [fresh]
} -returnCodes error -match glob -result {*no bench run folder*}

test bench_times-2.4 {a missing folder is an error} -body {
    bench_times [file join [temporaryDirectory] no_such_folder]
} -returnCodes error -match glob -result {*no such run folder}

file delete -force [file join [temporaryDirectory] bench_times_case]
cleanupTests
