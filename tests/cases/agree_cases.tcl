# ---------------------------------------------------------------- agree_cases.tcl
# Writes the agree_* conversion tables of the agree tests

# One conversion of four counted cycles in the columns of bench/conv.sp, with
# a 250 ns clock that rises 125 ns into each period and 0.5 ns edges. az opens
# at the end of cycle 0 and sin at the end of cycle 1, cycle 2 is the preset,
# 3 to 6 are counted and 7 is the done cycle. qr is registered 1 ns after each
# falling edge, and the integrator moves to its next state over each low
# phase. The held CDS output droops by 1 mV/us from the sin edge. Run from the
# project root: tclsh tests/cases/agree_cases.tcl

set here [file dirname [file normalize [info script]]]

set period   250e-9
set edge     0.5e-9
set vdd      1.8
set cycles   9
set preset   2
set counted  4
set done     [expr {$preset + $counted + 1}]
set az_fall  [expr {1 * $period}]
set sin_fall [expr {2 * $period}]

# decisions of the preset and the counted cycles, and u[0] to u[4]
set registered {1 1 0 1 1}
set states     {0.020 -0.030 0.010 0.004 -0.0125}
set count      3

proc rise_of {cycle} {
    expr {$::period * ($cycle + 0.5)}
}

proc fall_of {cycle} {
    expr {$::period * ($cycle + 1)}
}

# A logic level that steps from low to high (or back) over one edge at time.
proc step {time at from to} {
    if {$time <= $at} {
        return $from
    }
    if {$time >= $at + $::edge} {
        return $to
    }
    expr {$from + ($to - $from) * ($time - $at) / $::edge}
}

proc clock_at {time} {
    set cycle [expr {int(floor($time / $::period - 0.5))}]
    if {$cycle < 0} {
        return 0.0
    }
    if {$time < [fall_of $cycle]} {
        return [step $time [rise_of $cycle] 0.0 $::vdd]
    }
    return [step $time [fall_of $cycle] $::vdd 0.0]
}

proc cycle_of {time} {
    expr {int(floor($time / $::period - 0.5))}
}

proc p1_at {time} {
    set cycle [cycle_of $time]
    if {$cycle < $::preset || $cycle >= $::done} {
        return 0.0
    }
    if {$time < [fall_of $cycle]} {
        return [step $time [expr {[rise_of $cycle] + 3e-9}] 0.0 $::vdd]
    }
    return [step $time [fall_of $cycle] $::vdd 0.0]
}

# qr takes each registered decision 1 ns after the falling edge of its cycle.
proc qr_at {time} {
    set level 0.0
    foreach value $::registered cycle {2 3 4 5 6} {
        set at [expr {[fall_of $cycle] + 1e-9}]
        set level [step $time $at $level [expr {$value * $::vdd}]]
    }
    return $level
}

# u reaches state k at the end of the low phase of cycle preset + k.
proc state_at {time} {
    set level 0.0
    foreach value $::states cycle {2 3 4 5 6} {
        set from [expr {[fall_of $cycle] + 1e-9}]
        set to [rise_of [expr {$cycle + 1}]]
        if {$time >= $to} {
            set level $value
        } elseif {$time > $from} {
            set level [expr {$level + ($value - $level) * ($time - $from) / ($to - $from)}]
        }
    }
    return $level
}

proc held_at {time} {
    if {$time <= $::sin_fall} {
        return 0.199
    }
    expr {0.199 - 1e3 * ($time - $::sin_fall)}
}

proc pix_at {time} {
    step $time [expr {$::az_fall + 50e-9}] 1.10 0.90
}

# ---------------------------------------------------------------- time points

set times {0.0}
for {set cycle 0} {$cycle < $cycles} {incr cycle} {
    set rise [rise_of $cycle]
    set fall [fall_of $cycle]
    foreach offset {0 0.5e-9 1e-9 1.5e-9 3e-9 3.5e-9 60e-9} {
        lappend times [expr {$rise + $offset}]
    }
    foreach offset {0 0.5e-9 1e-9 1.5e-9 60e-9} {
        lappend times [expr {$fall + $offset}]
    }
}
lappend times [expr {$az_fall + 50e-9}] [expr {$az_fall + 50e-9 + $edge}] [expr {$cycles * $period + 125e-9}]
set times [lsort -real -unique $times]

# ---------------------------------------------------------------- table

set names {time pix clock vcm az sin rowrst rowtx p1 done cdsp cdsn intp intn qr d0 d1 d2 d3 d4 d5 d6 d7 d8 d9}
set rows {}
foreach time $times {
    set u [state_at $time]
    set held [held_at $time]
    set done_level [step $time [expr {[rise_of $done] + 1e-9}] 0.0 $vdd]
    if {$time > [rise_of [expr {$done + 1}]]} {
        set done_level [step $time [expr {[rise_of [expr {$done + 1}]] + 1e-9}] $vdd 0.0]
    }
    set result [step $time [expr {[rise_of $done] + 1e-9}] 0.0 $vdd]
    set row [list $time [pix_at $time] [clock_at $time] 0.8 \
        [step $time $az_fall $vdd 0.0] [step $time $sin_fall $vdd 0.0] 0.0 0.0 [p1_at $time] $done_level \
        [expr {0.8 + $held / 2}] [expr {0.8 - $held / 2}] [expr {0.8 + $u / 2}] [expr {0.8 - $u / 2}] [qr_at $time]]
    for {set bit 0} {$bit < 10} {incr bit} {
        lappend row [expr {($count >> $bit) & 1 ? $result : 0.0}]
    }
    lappend rows [join [lmap value $row {format %.8e $value}] " "]
}

proc write_case {name header rows} {
    set channel [open [file join $::here $name] w]
    puts $channel [join [lmap name $header {format %-15s $name}] " "]
    puts $channel [join $rows \n]
    close $channel
}

# ---------------------------------------------------------------- cases
# agree_good.txt: the known answer. agree_swapped.txt: intp and intn named
# the other way round. agree_garbled.txt: one value unreadable.
# agree_truncated.txt: the run stopped in the done cycle, in the middle of a
# line. agree_old.txt: a table of conv.sp before it wrote the integrator.

write_case agree_good.txt $names $rows

set swapped [lreplace $names 12 13 intn intp]
write_case agree_swapped.txt $swapped $rows

set garbled $rows
set line [lindex $garbled 40]
lset garbled 40 [regsub {^(\S+ \S+ )\S+} $line {\1l.80000000e+00}]
write_case agree_garbled.txt $names $garbled

set cut [lsearch -real -bisect $times [expr {[rise_of $done] + 60e-9}]]
set truncated [lrange $rows 0 $cut]
lappend truncated [string range [lindex $rows $cut+1] 0 60]
write_case agree_truncated.txt $names $truncated

set old_names [lreplace $names 12 14]
write_case agree_old.txt $old_names [lmap row $rows {lreplace $row 12 14}]
