# ---------------------------------------------------------------- linearity_cases.tcl
# Case folders and model results of the linearity tests

# Each level is one conversion of four counted cycles in the columns of
# bench/linearity.sp, timed as in agree_cases.tcl: a 250 ns clock with 0.5 ns
# edges, az opening at the end of cycle 0 and sin at the end of cycle 1, the
# preset in cycle 2, cycles 3 to 6 counted and done in cycle 7. The line
# steps from the reset level to the signal level 50 ns after az opens. Over
# its edge the az switch kicks the line up and the sin switch kicks it down,
# each by 0.8 mV times the share squared, so a reading at the edges would
# bend the curve by up to 1.6 LSB. Run from the project root:
# tclsh tests/cases/linearity_cases.tcl
#
# The estimates x_est = (VFS (count + 1/2) + 2 u[4]) / 5 lie on the line
# -0.3 mV + 0.996 x plus a bow of 0.5 P3(t) / 36 LSB, where t = -5 to 5 is
# the level's place and P3(t) = t^3 - 17.8 t is the cubic orthogonal to a
# line over eleven equally spaced points. The deviations therefore read
# -0.5, +0.1, +0.3667, +0.3833, +0.2333, 0, -0.2333, -0.3833, -0.3667, -0.1
# and +0.5 LSB.

set here [file dirname [file normalize [info script]]]

set period      250e-9
set edge        0.5e-9
set vdd         1.8
set cycles      9
set counted     4
set full_scale  0.5
set lsb         [expr {0.5 / 1024}]
set reset_level 1.04
set shares      {0.05 0.14 0.23 0.32 0.41 0.5 0.59 0.68 0.77 0.86 0.95}

proc rise_of {cycle} {
    expr {$::period * ($cycle + 0.5)}
}

proc fall_of {cycle} {
    expr {$::period * ($cycle + 1)}
}

# A level that moves from one value to another over one edge from at.
proc step {time at from to} {
    if {$time <= $at} {
        return $from
    }
    if {$time >= $at + $::edge} {
        return $to
    }
    expr {$from + ($to - $from) * ($time - $at) / $::edge}
}

proc cubic {t} {
    expr {$t ** 3 - 17.8 * $t}
}

proc square {t} {
    expr {$t ** 2 - 10.0}
}

# ---------------------------------------------------------------- one conversion
# level: dict of x, kick, count, decisions (preset and counted, as qr takes
# them), states (u[0] to u[4]) and the count that d shows.

proc table_rows {level} {
    set az_fall [fall_of 0]
    set sin_fall [fall_of 1]
    set x [dict get $level x]
    set kick [dict get $level kick]
    set shown [dict get $level shown]

    set times {0.0}
    for {set cycle 0} {$cycle < $::cycles} {incr cycle} {
        foreach at [list [rise_of $cycle] [expr {[rise_of $cycle] + 1e-9}] [expr {[rise_of $cycle] + 3e-9}] \
                [fall_of $cycle] [expr {[fall_of $cycle] + 1e-9}]] {
            lappend times $at [expr {$at + $::edge}]
        }
    }
    lappend times [expr {$az_fall + 50e-9}] [expr {$az_fall + 50e-9 + $::edge}] [expr {$::cycles * $::period + 125e-9}]
    set times [lsort -real -unique $times]

    set rows {}
    foreach time $times {
        set cycle [expr {int(floor($time / $::period - 0.5))}]
        set clock 0.0
        if {$cycle >= 0} {
            set clock [expr {$time < [fall_of $cycle] ? [step $time [rise_of $cycle] 0.0 $::vdd] \
                                                       : [step $time [fall_of $cycle] $::vdd 0.0]}]
        }
        set p1 0.0
        if {$cycle >= 2 && $cycle <= 6} {
            set p1 [expr {$time < [fall_of $cycle] ? [step $time [expr {[rise_of $cycle] + 3e-9}] 0.0 $::vdd] \
                                                    : [step $time [fall_of $cycle] $::vdd 0.0]}]
        }
        set qr 0.0
        foreach value [dict get $level decisions] decided {2 3 4 5 6} {
            set qr [step $time [expr {[fall_of $decided] + 1e-9}] $qr [expr {$value * $::vdd}]]
        }
        set u 0.0
        foreach value [dict get $level states] moved {2 3 4 5 6} {
            set from [expr {[fall_of $moved] + 1e-9}]
            set to [rise_of [expr {$moved + 1}]]
            if {$time >= $to} {
                set u $value
            } elseif {$time > $from} {
                set u [expr {$u + ($value - $u) * ($time - $from) / ($to - $from)}]
            }
        }
        set signal_level [expr {$::reset_level - $x}]
        set pix [step $time $az_fall $::reset_level [expr {$::reset_level + $kick}]]
        set pix [step $time [expr {$az_fall + 50e-9}] $pix $signal_level]
        set pix [step $time $sin_fall $pix [expr {$signal_level - $kick}]]
        set done [step $time [expr {[rise_of 7] + 1e-9}] 0.0 $::vdd]
        set done [step $time [expr {[rise_of 8] + 1e-9}] $done 0.0]
        set result [step $time [expr {[rise_of 7] + 1e-9}] 0.0 $::vdd]

        set row [list $time $pix $clock 0.8 [step $time $az_fall $::vdd 0.0] [step $time $sin_fall $::vdd 0.0] \
            0.0 0.0 $p1 $done 0.9 0.7 [expr {0.8 + $u / 2}] [expr {0.8 - $u / 2}] $qr]
        for {set bit 0} {$bit < 10} {incr bit} {
            lappend row [expr {($shown >> $bit) & 1 ? $result : 0.0}]
        }
        lappend rows [join [lmap value $row {format %.10g $value}] " "]
    }
    return $rows
}

set names {time pix clock vcm az sin rowrst rowtx p1 done cdsp cdsn intp intn qr d0 d1 d2 d3 d4 d5 d6 d7 d8 d9}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc write_level {folder share level {header {}} {rows {}} {log {}} {posted {}}} {
    if {$header eq ""} {
        set header $::names
    }
    if {$rows eq ""} {
        set rows [table_rows $level]
    }
    if {$log eq ""} {
        set log "Note: Simulation executed from .control section\nTotal analysis time (seconds) = 1.25\n"
    }
    if {$posted eq ""} {
        set posted [dict get $level count]
    }
    write_file [file join $folder conv.txt] "[join $header { }]\n[join $rows \n]\n"
    write_file [file join $folder run.log] $log
    write_file [file join $folder run.sp] "* run at tt, 1.8 V, 27 C\n.param vdd=1.8\n.param share=$share\n"
    write_file [file join $folder post.log] "input_mv = [expr {1e3 * [dict get $level x]}]\ncount = $posted\n"
    write_file [file join $folder cells.spice] "* The cells of bench linearity\n* integrator, extracted by Magic\n* ota, extracted by Magic\n"
}

# ---------------------------------------------------------------- levels
# x = VFS share + 0.25 mV, so that every value is exact in the tables. The
# count is the rounded N x / VFS, and u[4] follows from the estimate.

proc estimate_state {x_est count} {
    expr {(($::counted + 1) * $x_est - $::full_scale * ($count + 0.5)) / 2.0}
}

set levels {}
set index 0
foreach share $shares {
    set t [expr {$index - 5}]
    set x [expr {$full_scale * $share + 0.25e-3}]
    set count [expr {min($counted, max(0, int(round($counted * $x / $full_scale))))}]
    set x_est [expr {-0.3e-3 + 0.996 * $x + 0.5 * [cubic $t] / 36.0 * $lsb}]
    set final [estimate_state $x_est $count]
    set decisions [concat 1 [lrepeat $count 1] [lrepeat [expr {$counted - $count}] 0]]
    set states [list 0.01 [expr {0.25 * $final}] [expr {0.5 * $final}] [expr {0.75 * $final}] $final]
    lappend levels [dict create share $share x $x kick [expr {0.8e-3 * $share ** 2}] count $count shown $count \
        decisions $decisions states $states t $t]
    incr index
}

set rows_folder [file join $here linearity_rows tt]
file delete -force [file join $here linearity_rows] [file join $here linearity_bad]
foreach level $levels {
    set share [dict get $level share]
    write_level [file join $rows_folder spec linearity tt_share_$share] $share $level
}

# ---------------------------------------------------------------- faulty folders
# One level each, at share 0.5: garbled (one value unreadable), truncated (cut
# in the middle of a line in the done cycle), cut (stopped at a line end
# before done), unfinished (the log stops before the CPU time), miscount (d
# shows one more than qr decided), posted (the post's count differs), share
# (the deck's share is not the folder's), swapped (intp and intn named the
# other way round), and missing (no conv.txt).

set middle [lindex $levels 5]
set rows [table_rows $middle]
set bad [file join $here linearity_bad]

set garbled $rows
lset garbled 40 [regsub {^(\S+ )\S+} [lindex $garbled 40] {\1l.039999e+00}]
write_level [file join $bad garbled] 0.5 $middle {} $garbled

set done_row [lsearch -real -bisect [lmap row $rows {lindex $row 0}] [expr {[rise_of 7] + 60e-9}]]
write_level [file join $bad truncated] 0.5 $middle {} \
    [concat [lrange $rows 0 $done_row] [list [string range [lindex $rows $done_row+1] 0 70]]]

set before_done [lsearch -real -bisect [lmap row $rows {lindex $row 0}] [rise_of 7]]
write_level [file join $bad cut] 0.5 $middle {} [lrange $rows 0 $before_done]

write_level [file join $bad unfinished] 0.5 $middle {} {} "Note: Simulation executed from .control section\nTotal DRAM available = 24103.809 MB.\n"

write_level [file join $bad miscount] 0.5 [dict replace $middle shown [expr {[dict get $middle count] + 1}]]

write_level [file join $bad posted] 0.5 $middle {} {} {} [expr {[dict get $middle count] + 1}]

write_level [file join $bad share] 0.5 $middle
write_file [file join $bad share run.sp] "* run at tt, 1.8 V, 27 C\n.param vdd=1.8\n.param share=0.59\n"

write_level [file join $bad swapped] 0.5 $middle [lreplace $names 12 13 intn intp]

write_level [file join $bad missing] 0.5 $middle
file delete [file join $bad missing conv.txt]

# ---------------------------------------------------------------- model results
# The model's deviations differ from the transistors' by 0.3 P3(t) / 36 LSB
# less (first) or plus (last) 0.1 P2(t) / 15 LSB, where P2(t) = t^2 - 10, so
# the largest difference is -0.4 LSB at share 0.05 in the first file and
# +0.4 LSB at share 0.95 in the last. Each file ends with "end 11". The
# garbled file has one unreadable state, and the truncated one stops after
# eight levels.

proc model_lines {sign} {
    set lines {}
    foreach level $::levels {
        set t [dict get $level t]
        set x [dict get $level x]
        set bow [expr {0.8 * [cubic $t] / 36.0 + $sign * 0.1 * [square $t] / 15.0}]
        set x_est [expr {0.2e-3 + 0.998 * $x + $bow * $::lsb}]
        set count [dict get $level count]
        lappend lines [format "%.9e %d %.9e" $x $count [estimate_state $x_est $count]]
    }
    return $lines
}

set first [model_lines -1]
write_file [file join $here linearity_model_first.txt] "[join $first \n]\nend 11\n"
write_file [file join $here linearity_model_last.txt] "[join [model_lines 1] \n]\nend 11\n"

set garbled $first
lset garbled 3 [regsub {\S+$} [lindex $garbled 3] {4.2e-O2}]
write_file [file join $here linearity_model_garbled.txt] "[join $garbled \n]\nend 11\n"
write_file [file join $here linearity_model_truncated.txt] "[join [lrange $first 0 7] \n]\n"
