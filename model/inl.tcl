# ---------------------------------------------------------------- inl.tcl
# Code transitions and linearity of the column model

namespace eval inl {
    namespace export *
    variable codes 1024
}

# ---------------------------------------------------------------- model runs
# inl_tb converts each level of a file in turn and writes "level count" lines
# and a closing "end N". A run that stops early, or a line that is not a level
# and a count, fails.

proc inl::compile {folder} {
    file mkdir $folder
    set vvp [file join $folder inl_tb.vvp]
    if {[catch {exec iverilog -g2012 -o $vvp bench/model/inl_tb.sv model/column_model.sv rtl/column_logic.sv 2>@1} message]} {
        error "iverilog failed on the INL testbench: $message"
    }
    return $vvp
}

proc inl::read_counts {path levels} {
    if {![file readable $path]} {
        error "no count table $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set expected [llength $levels]
    if {[lindex $lines end] ne "end $expected"} {
        error "$path ends without 'end $expected', so the run stopped early"
    }
    set lines [lrange $lines 0 end-1]
    if {[llength $lines] != $expected} {
        error "$path holds [llength $lines] counts for $expected levels"
    }
    set counts {}
    set row 0
    foreach line $lines level $levels {
        incr row
        if {[llength $line] != 2} {
            error "$path line $row: '$line' is not a level and a count"
        }
        lassign $line read_level count
        if {![string is double -strict $read_level] || ![string is integer -strict $count]} {
            error "$path line $row: '$line' is not a level and a count"
        }
        if {abs($read_level - $level) > 1e-8} {
            error "$path line $row: level $read_level, but $level was asked"
        }
        if {$count < 0 || $count >= $inl::codes} {
            error "$path line $row: count $count outside 0 to [expr {$inl::codes - 1}]"
        }
        lappend counts $count
    }
    return $counts
}

proc inl::convert_model {vvp params folder name levels} {
    set level_file [file join $folder $name.levels]
    set count_file [file join $folder $name.counts]
    set channel [open $level_file w]
    foreach level $levels {
        puts $channel [format %.9f $level]
    }
    close $channel
    file delete $count_file
    if {[catch {exec vvp -n $vvp +params=$params +levels=$level_file +counts=$count_file 2>@1} message]} {
        error "vvp failed on $level_file: [lindex [split [string trim $message] \n] end]"
    }
    return [read_counts $count_file [lmap level $levels {format %.9f $level}]]
}

# ---------------------------------------------------------------- transition search
# The transition T(k) is the input at which the count first reaches k. A sweep
# of one nominal LSB brackets every transition, and each bracket is then
# halved rounds times, so T(k) is placed within step / 2^(rounds + 1).
# convert is a command prefix that takes a list of levels and returns their
# counts.

proc inl::brackets {levels counts} {
    variable codes
    if {[lindex $counts 0] != 0} {
        error "the sweep starts at count [lindex $counts 0], so the first transitions lie below it"
    }
    if {[lindex $counts end] != $codes - 1} {
        error "the sweep ends at count [lindex $counts end], so the last transitions lie above it"
    }
    set low {}
    set high {}
    set index 0
    for {set code 1} {$code < $codes} {incr code} {
        while {[lindex $counts $index] < $code} {
            incr index
        }
        lappend low [lindex $levels $index-1]
        lappend high [lindex $levels $index]
    }
    return [list $low $high]
}

proc inl::search {convert first step points rounds} {
    set levels {}
    for {set index 0} {$index < $points} {incr index} {
        lappend levels [expr {$first + $index * $step}]
    }
    lassign [brackets $levels [{*}$convert $levels]] low high

    for {set round 0} {$round < $rounds} {incr round} {
        set middles [lmap a $low b $high {expr {($a + $b) / 2.0}}]
        set counts [{*}$convert $middles]
        set code 0
        set next_low {}
        set next_high {}
        foreach a $low b $high middle $middles count $counts {
            incr code
            if {$count >= $code} {
                lappend next_low $a
                lappend next_high $middle
            } else {
                lappend next_low $middle
                lappend next_high $b
            }
        }
        set low $next_low
        set high $next_high
    }
    return [lmap a $low b $high {expr {($a + $b) / 2.0}}]
}

# ---------------------------------------------------------------- linearity
# INL is taken against the endpoint line through the first and the last
# transition, in LSB of that line. DNL of code k is the width from T(k) to
# T(k + 1) in the same LSB, less one.

proc inl::linearity {transitions} {
    set count [llength $transitions]
    if {$count < 3} {
        error "linearity needs three or more transitions, not $count"
    }
    set first [lindex $transitions 0]
    set last [lindex $transitions end]
    set lsb [expr {($last - $first) / double($count - 1)}]
    if {$lsb <= 0} {
        error "the last transition lies at or below the first"
    }
    set inl {}
    set index 0
    foreach level $transitions {
        lappend inl [expr {($level - $first) / $lsb - $index}]
        incr index
    }
    set dnl {}
    foreach level [lrange $transitions 0 end-1] next [lrange $transitions 1 end] {
        lappend dnl [expr {($next - $level) / $lsb - 1.0}]
    }
    set worst_index [worst_index $inl]
    return [dict create lsb $lsb offset $first inl $inl dnl $dnl \
        inl_worst [lindex $inl $worst_index] inl_code [expr {$worst_index + 1}] \
        dnl_worst [lindex $dnl [worst_index $dnl]]]
}

# Index of the value of largest magnitude, the first of equals.
proc inl::worst_index {values} {
    if {![llength $values]} {
        error "no values to pick the worst of"
    }
    set worst 0
    set index 0
    foreach value $values {
        if {abs($value) > abs([lindex $values $worst])} {
            set worst $index
        }
        incr index
    }
    return $worst
}

# Code, transition level and INL, a line each, for the datasheet's plots.
proc inl::write_table {path transitions result} {
    set channel [open $path w]
    puts $channel "# code transition_v inl_lsb dnl_lsb"
    set code 0
    foreach level $transitions value [dict get $result inl] width [concat [dict get $result dnl] {{}}] {
        incr code
        if {$width eq ""} {
            puts $channel [format "%4d %.9f %+.4f -" $code $level $value]
        } else {
            puts $channel [format "%4d %.9f %+.4f %+.4f" $code $level $value $width]
        }
    }
    close $channel
}
