# ---------------------------------------------------------------- agree.tcl
# Transistor conversions read for the model replay

namespace eval agree {
    namespace export *
}

# ---------------------------------------------------------------- cycles of a conversion
# The done cycle starts at the last rise of the bench clock before done rises.
# Before it come the N counted cycles and, before those, the preset. Cycle 0
# is the preset, 1 to N the counted cycles and N + 1 the done cycle. p1 must
# pulse in cycles 0 to N and in no cycle next to them, or the cycles are not
# those of the conversion.
#
# Each cycle gives the end of its high phase, where the bench clock starts to
# fall (p1 ends there), and the middle of its low phase, which holds p2.

proc agree::cycle_times {table conversion cycles threshold} {
    if {$cycles < 1} {
        error "a conversion has at least one cycle"
    }
    set time [measure::column $table time]
    set clock [measure::column $table clock]
    set p1 [measure::column $table p1]
    set rises [measure::crossings $time $clock $threshold rise]
    set falls [measure::crossings $time $clock $threshold fall]
    set done_time [dict get $conversion done_time]

    set last -1
    foreach rise $rises {
        if {$rise < $done_time} {
            incr last
        }
    }
    set first [expr {$last - $cycles - 1}]
    if {$first < 1} {
        error "the clock rises [expr {$last + 1}] times before done at $done_time, too few for $cycles cycles"
    }
    if {$last + 1 >= [llength $rises]} {
        error "the table ends in the done cycle at $done_time"
    }

    set high_ends {}
    set low_middles {}
    for {set index [expr {$first - 1}]} {$index <= $last} {incr index} {
        set rise [lindex $rises $index]
        set next [lindex $rises $index+1]
        set fall ""
        foreach edge $falls {
            if {$edge > $rise} {
                set fall $edge
                break
            }
        }
        if {$fall eq "" || $fall >= $next} {
            error "the clock does not fall between its rises at $rise and $next"
        }
        set pulsed [expr {[measure::value_at $time $p1 [expr {($rise + $fall) / 2.0}]] > $threshold}]
        set wanted [expr {$index >= $first && $index <= $last - 1}]
        if {$pulsed != $wanted} {
            set cycle [expr {$index - $first}]
            error "p1 [expr {$pulsed ? "pulses" : "does not pulse"}] in cycle $cycle of the conversion that ended at\
                $done_time, so its cycles are not a preset and $cycles counted ones"
        }
        if {$index >= $first} {
            lappend high_ends [measure::fall_start $time $clock $fall]
            lappend low_middles [expr {($fall + $next) / 2.0}]
        }
    }
    return [dict create high_ends $high_ends low_middles $low_middles]
}

# ---------------------------------------------------------------- replay data
# decisions: qr in the p2 of each counted cycle, which is what the DAC moved.
# states: u = intp - intn at the end of p1 of cycles 1 to N + 1, that is u[0]
# after the preset to u[N] in the done cycle, where the comparator would read
# it. held: cdsp - cdsn at the end of p1 of cycles 0 to N, the CDS output that
# each p2 moved.

proc agree::replay_data {table conversion cycles threshold} {
    set time [measure::column $table time]
    set decision [measure::column $table qr]
    set times [cycle_times $table $conversion $cycles $threshold]
    set high_ends [dict get $times high_ends]

    set decisions {}
    foreach middle [lrange [dict get $times low_middles] 1 end-1] {
        lappend decisions [expr {[measure::value_at $time $decision $middle] > $threshold ? 1 : 0}]
    }
    set states [differential $table intp intn [lrange $high_ends 1 end]]
    set held [differential $table cdsp cdsn [lrange $high_ends 0 end-1]]
    return [dict create decisions $decisions states $states held $held final [lindex $states end]]
}

proc agree::differential {table positive negative times} {
    set time [measure::column $table time]
    set plus [measure::column $table $positive]
    set minus [measure::column $table $negative]
    return [lmap at $times {expr {[measure::value_at $time $plus $at] - [measure::value_at $time $minus $at]}}]
}

proc agree::mean {values} {
    if {![llength $values]} {
        error "no values to average"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# ---------------------------------------------------------------- replay file
# Each conversion is a dict with reset_level, signal_level and decisions.

proc agree::write_replay {path conversions cycles} {
    set lines [list "[llength $conversions] $cycles"]
    foreach conversion $conversions {
        set decisions [dict get $conversion decisions]
        if {[llength $decisions] != $cycles} {
            error "a conversion has [llength $decisions] decisions, not $cycles"
        }
        lappend lines [format "%.9e %.9e %s" [dict get $conversion reset_level] [dict get $conversion signal_level] \
            $decisions]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# ---------------------------------------------------------------- model log
# The replay bench prints "state C K u" for u[0] to u[N], "sample C K vcds"
# for the CDS output of the preset and of each counted cycle, "result C count
# u" at done, and "replay done" once every conversion has finished. Returns a
# list of dicts with count, final, states and samples, one for each
# conversion.

proc agree::read_model {path conversions cycles} {
    if {![file readable $path]} {
        error "no model log $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set finished 0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set kind [lindex $fields 0]
        if {$kind ni {state sample result}} {
            if {[string trim $line] eq "replay done"} {
                set finished 1
            }
            continue
        }
        if {[llength $fields] != 4} {
            error "$path: unreadable line '$line'"
        }
        lassign $fields kind number index value
        if {![string is integer -strict $number] || $number < 1 || $number > $conversions
                || ![string is integer -strict $index] || ![string is double -strict $value]
                || [string match -nocase *n* $value]} {
            error "$path: unreadable line '$line'"
        }
        if {$kind eq "result"} {
            if {[info exists count($number)]} {
                error "$path: conversion $number has two results"
            }
            set count($number) $index
            set final($number) $value
        } else {
            if {$index < 0 || $index > $cycles || [info exists ${kind}($number,$index)]} {
                error "$path: unexpected line '$line'"
            }
            set ${kind}($number,$index) $value
        }
    }
    if {!$finished} {
        error "$path ends before the replay finished"
    }

    set results {}
    for {set number 1} {$number <= $conversions} {incr number} {
        if {![info exists count($number)]} {
            error "$path gives no result for conversion $number"
        }
        set states {}
        set samples {}
        for {set index 0} {$index <= $cycles} {incr index} {
            foreach kind {state sample} {
                if {![info exists ${kind}($number,$index)]} {
                    error "$path gives no $kind $index for conversion $number"
                }
            }
            lappend states $state($number,$index)
            lappend samples $sample($number,$index)
        }
        if {$final($number) != [lindex $states end]} {
            error "$path: the result of conversion $number differs from its last state"
        }
        lappend results [dict create count $count($number) final $final($number) states $states samples $samples]
    }
    return $results
}
