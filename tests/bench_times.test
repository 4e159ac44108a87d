# ---------------------------------------------------------------- bench_times.test
# Unit tests of the bench time table. Each case writes its run folders into a
# temporary folder, with the time stamps set by the test.

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc tools bench_times.tcl]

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

# A command bench's run: its command line stamped at 1000 s and its output,
# whose lines are given, stamped at 1000 s plus run_seconds.
proc make_command_run {spec bench run lines run_seconds} {
    set folder [file join $spec $bench $run]
    file mkdir $folder
    close [open [file join $folder command.log.cmd] w]
    file mtime [file join $folder command.log.cmd] 1000
    set channel [open [file join $folder command.log] w]
    puts $channel [join $lines \n]
    close $channel
    file mtime [file join $folder command.log] [expr {1000 + $run_seconds}]
}

test bench_times-1.4 {a command bench's CPU is the sum of its ngspice runs} -body {
    set spec [fresh]
    make_command_run $spec model_agree tt {{cds_cpu_s = 40} {inl_lsb = 0.3} {conv_cpu_s = 900.5}} 1000
    lindex [bench_times $spec] 0
} -result {model_agree 1 940.5 1000.0 1000 tt}

test bench_times-1.5 {a command that runs no ngspice has no CPU, only its elapsed time} -body {
    set spec [fresh]
    make_command_run $spec logic tt {{failures = 0}} 2
    lindex [bench_times $spec] 0
} -result {logic 1 0.0 2.0 2 tt}

test bench_times-2.5 {a command bench with no output is an error} -body {
    set spec [fresh]
    make_command_run $spec flow tt {{route_violations = 0}} 100
    file delete [file join $spec flow tt command.log]
    bench_times $spec
} -returnCodes error -match glob -result {*no command.log}

test bench_times-2.6 {a garbled CPU figure is an error} -body {
    set spec [fresh]
    make_command_run $spec model_inl tt {{cds_cpu_s = 4x0}} 10
    bench_times $spec
} -returnCodes error -match glob -result {*is not a CPU time}

file delete -force [file join [temporaryDirectory] bench_times_case]
cleanupTests
