# ---------------------------------------------------------------- bench_times.tcl
# Table of CPU and elapsed minutes per bench from a signoff run folder, for
# the README.
#
#   tclsh doc/tools/bench_times.tcl [build/signoff/akecds/spec]
#
# Each run folder of a deck bench holds the deck signoff wrote (run.sp),
# ngspice's log (run.log) and, for a bench with a post command, the
# measurement's log (post.log). CPU is the last 'Total analysis time' that
# ngspice prints in run.log; elapsed is from the deck's time stamp to the last
# log's. A deck with no ngspice log or a log with no CPU line stops the script
# with its path. A command bench's run folder holds its command line
# (command.log.cmd) and output (command.log). Its CPU is the sum of the
# NAME_cpu_s figures that spice_run prints for its ngspice runs, zero for a
# command that runs no ngspice, and its elapsed time runs from the command line
# to the output's last write.

proc cpu_seconds {log} {
    set channel [open $log]
    set seconds ""
    while {[gets $channel line] >= 0} {
        if {[regexp {^Total analysis time \(seconds\) = ([0-9.eE+-]+)} $line -> value]} {
            set seconds $value
        }
    }
    close $channel
    if {$seconds eq ""} {
        error "$log: no 'Total analysis time' line, so the run's CPU time is unknown"
    }
    return $seconds
}

proc command_cpu_seconds {log} {
    set channel [open $log]
    set seconds 0.0
    while {[gets $channel line] >= 0} {
        if {[regexp {^\S+_cpu_s = (\S+)$} $line -> value]} {
            if {![string is double -strict $value]} {
                close $channel
                error "$log: '$line' is not a CPU time"
            }
            set seconds [expr {$seconds + $value}]
        }
    }
    close $channel
    return $seconds
}

proc bench_times {spec} {
    if {![file isdirectory $spec]} {
        error "$spec: no such run folder"
    }
    set rows {}
    foreach bench [lsort [glob -nocomplain -types d -directory $spec *]] {
        set decks [lsort [concat [glob -nocomplain -directory $bench */run.sp] \
                                 [glob -nocomplain -directory $bench */command.log.cmd]]]
        if {![llength $decks]} {
            continue
        }
        set cpu 0.0
        set elapsed 0.0
        set longest 0.0
        set longest_run ""
        foreach deck $decks {
            set run [file dirname $deck]
            if {[file tail $deck] eq "command.log.cmd"} {
                set log [file join $run command.log]
                if {![file exists $log]} {
                    error "$run: no command.log"
                }
                set cpu [expr {$cpu + [command_cpu_seconds $log]}]
            } else {
                set log [file join $run run.log]
                if {![file exists $log]} {
                    error "$run: no run.log"
                }
                set cpu [expr {$cpu + [cpu_seconds $log]}]
            }
            set last $log
            if {[file exists [file join $run post.log]]} {
                set last [file join $run post.log]
            }
            set seconds [expr {[file mtime $last] - [file mtime $deck]}]
            set elapsed [expr {$elapsed + $seconds}]
            if {$seconds >= $longest} {
                set longest $seconds
                set longest_run [file tail $run]
            }
        }
        lappend rows [list [file tail $bench] [llength $decks] $cpu $elapsed $longest $longest_run]
    }
    if {![llength $rows]} {
        error "$spec: no bench run folder with a deck"
    }
    return $rows
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set spec [expr {[llength $argv] ? [lindex $argv 0] : "build/signoff/akecds/spec"}]
    if {[catch {bench_times $spec} rows]} {
        puts stderr "bench_times: $rows"
        exit 1
    }
    puts "| bench | runs | CPU minutes, all runs | elapsed minutes, all runs | longest run, elapsed minutes |"
    puts "|---|---|---|---|---|"
    foreach row $rows {
        lassign $row bench runs cpu elapsed longest longest_run
        puts [format "| %s | %d | %.1f | %.1f | %.1f (%s) |" $bench $runs [expr {$cpu / 60.0}] \
            [expr {$elapsed / 60.0}] [expr {$longest / 60.0}] $longest_run]
    }
}
