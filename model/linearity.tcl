# ---------------------------------------------------------------- linearity.tcl
# Transistor and model deviations from a straight line

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]
source [file join $here agree.tcl]
source [file join $here inl.tcl]

namespace eval linearity {
    namespace export *
    variable cycles          64
    variable full_scale      0.5
    variable capacitor_ratio 2.0
    variable least_levels    11
    variable lsb             [expr {0.5 / 1024}]
}

# ---------------------------------------------------------------- corners
# The corners of a sign-off configuration and of the files that it includes,
# as a dict from name to supply.

proc linearity::config_corners {path} {
    if {![file readable $path]} {
        error "no configuration $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set corners [dict create]
    set section ""
    set name ""
    foreach line [concat $lines {{[end]}}] {
        set line [string trim [regsub {#.*$} $line {}]]
        if {[string match {\[*} $line]} {
            if {$section eq "corner"} {
                if {$name eq "" || ![info exists vdd]} {
                    error "$path: a corner without a name or a supply"
                }
                dict set corners $name $vdd
            }
            set section [expr {$line eq {[[corner]]} ? "corner" : "other"}]
            set name ""
            unset -nocomplain vdd
            continue
        }
        if {$section eq "" && [regexp {^include\s*=\s*"([^"]+)"$} $line -> included]} {
            set corners [dict merge $corners [config_corners $included]]
        } elseif {$section eq "corner" && [regexp {^name\s*=\s*"([^"]+)"$} $line -> value]} {
            set name $value
        } elseif {$section eq "corner" && [regexp {^vdd\s*=\s*(\S+)$} $line -> value]} {
            if {![string is double -strict $value]} {
                error "$path: corner supply '$value' is not a number"
            }
            set vdd $value
        }
    }
    return $corners
}

# ---------------------------------------------------------------- arguments
# Each corner must be one of the configuration's. The levels are shares of
# full scale from 0 to 1, at least eleven of them within 0.05 to 0.95, with
# one within 0.05 of 0.2 and one of 0.8, where model_agree has no level.

proc linearity::check_arguments {corners levels known} {
    variable least_levels
    if {![llength $corners]} {
        error "no corner given"
    }
    foreach corner $corners {
        if {![dict exists $known $corner]} {
            error "$corner is not a corner of the configuration ([join [dict keys $known] {, }])"
        }
    }
    if {[llength [lsort -unique $corners]] != [llength $corners]} {
        error "a corner is given twice in '$corners'"
    }
    foreach level $levels {
        if {![string is double -strict $level] || [string match -nocase *n* $level]} {
            error "level '$level' is not a number"
        }
        if {$level < 0 || $level > 1} {
            error "level $level lies outside 0 to 1"
        }
    }
    if {[llength [lsort -real -unique $levels]] != [llength $levels]} {
        error "a level is given twice in '$levels'"
    }
    set inside 0
    foreach level $levels {
        incr inside [expr {$level >= 0.05 && $level <= 0.95}]
    }
    if {$inside < $least_levels} {
        error "$inside levels lie within 0.05 to 0.95, fewer than $least_levels"
    }
    foreach wanted {0.2 0.8} {
        set near 0
        foreach level $levels {
            incr near [expr {abs($level - $wanted) <= 0.05}]
        }
        if {!$near} {
            error "no level lies within 0.05 of $wanted"
        }
    }
}

# ---------------------------------------------------------------- transistor runs
# signoff sim gives each level of a sweep a folder of its own under the
# folder named by --out.

proc linearity::level_folder {rows corner level} {
    file join $rows spec linearity ${corner}_share_$level
}

# The CPU time of a finished ngspice run. An error line or a log that stops
# before its rusage fails.
proc linearity::run_cpu {log} {
    if {![file readable $log]} {
        error "no log $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y} $line] || [regexp {simulation\(s\) aborted|Timestep too small} $line]} {
            error "$log: $line"
        }
    }
    if {![regexp {Total analysis time \(seconds\) = (\S+)} $text -> seconds]
            || ![string is double -strict $seconds]} {
        error "$log ends before its CPU time, so the run did not finish"
    }
    return $seconds
}

proc linearity::deck_param {deck name} {
    if {![file readable $deck]} {
        error "no deck $deck"
    }
    set channel [open $deck]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\\S+)\\s*\$" $text -> value]
            || ![string is double -strict $value]} {
        error "$deck sets no number $name"
    }
    return $value
}

# A level's folder must hold a finished run, its deck at that level and
# supply, the table and the post's log.
proc linearity::check_level {folder level vdd} {
    if {![file isdirectory $folder]} {
        error "no folder $folder, so the run at share $level is missing"
    }
    run_cpu [file join $folder run.log]
    foreach {name value} [list share $level vdd $vdd] {
        set read [deck_param [file join $folder run.sp] $name]
        if {abs($read - $value) > 1e-9} {
            error "[file join $folder run.sp] sets $name = $read, not $value"
        }
    }
    foreach name {conv.txt post.log} {
        if {![file readable [file join $folder $name]]} {
            error "no [file join $folder $name]"
        }
    }
}

proc linearity::check_rows {rows corner levels vdd} {
    if {![file isdirectory $rows]} {
        error "no folder $rows"
    }
    foreach level $levels {
        check_level [level_folder $rows $corner $level] $level $vdd
    }
}

# One level: the count from d in the done pulse, u[N] at the end of the done
# cycle's high phase, and the line step read just before the az and sin edges.
# The decisions that the DAC took and the post's count must agree with it.
proc linearity::read_level {folder threshold} {
    variable cycles
    variable full_scale
    variable capacitor_ratio
    set needed {time pix clock az sin p1 done intp intn qr}
    for {set bit 0} {$bit < 10} {incr bit} {
        lappend needed d$bit
    }
    set table [measure::read_table [file join $folder conv.txt] $needed]
    set found [measure::conversions $table $cycles $full_scale $threshold]
    if {[llength $found] != 1} {
        error "[file join $folder conv.txt] holds [llength $found] conversions, not one"
    }
    set conversion [lindex $found 0]
    set data [agree::replay_data $table $conversion $cycles $threshold]
    set count [dict get $conversion count]
    set ones [tcl::mathop::+ {*}[dict get $data decisions]]
    if {$ones != $count} {
        error "$folder: d reads $count, but qr was 1 in $ones of the p2 phases"
    }
    set posted [measure::log_figures [file join $folder post.log] count]
    if {[llength $posted] != 1 || [lindex $posted 0] != $count} {
        error "$folder: post.log gives count '$posted', the table $count"
    }
    set x [expr {[dict get $conversion reset_level] - [dict get $conversion signal_level]}]
    set final [dict get $data final]
    return [dict create x $x count $count final $final \
        x_est [measure::input_offset $count $final $cycles $full_scale $capacitor_ratio] \
        reset_level [dict get $conversion reset_level] signal_level [dict get $conversion signal_level] \
        cpu [run_cpu [file join $folder run.log]]]
}

proc linearity::read_rows {rows corner levels vdd} {
    check_rows $rows $corner $levels $vdd
    set threshold [expr {$vdd / 2.0}]
    set results {}
    foreach level $levels {
        lappend results [dict merge [dict create share $level] [read_level [level_folder $rows $corner $level] $threshold]]
    }
    return $results
}

# The drawn cells that the runs took extracted, from the netlist that signoff
# wrote beside the first level's deck.
proc linearity::rows_view {rows corner level} {
    set path [file join [level_folder $rows $corner $level] cells.spice]
    if {![file readable $path]} {
        error "no $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set extracted [lmap {line cell} [regexp -all -inline -line {^\* (\S+), extracted} $text] {set cell}]
    if {![llength $extracted]} {
        return "schematic, every cell"
    }
    return "extracted [join [lsort $extracted] { and }], the other cells as schematics"
}

# UTC times of the first and last table of a set of runs.
proc linearity::rows_times {rows corner levels} {
    set times [lsort -integer [lmap level $levels {file mtime [file join [level_folder $rows $corner $level] conv.txt]}]]
    lmap time [list [lindex $times 0] [lindex $times end]] {clock format $time -gmt 1 -format {%Y-%m-%d %H:%M UTC}}
}

# ---------------------------------------------------------------- model runs
# linearity_tb converts each level of a file as one 64-cycle row and writes
# "level count u" lines and a closing "end N".

proc linearity::compile {folder} {
    file mkdir $folder
    set vvp [file join $folder linearity_tb.vvp]
    if {[catch {exec iverilog -g2012 -o $vvp bench/model/linearity_tb.sv model/column_model.sv rtl/column_logic.sv 2>@1} message]} {
        error "iverilog failed on the linearity testbench: $message"
    }
    return $vvp
}

proc linearity::read_model {path levels} {
    variable cycles
    if {![file readable $path]} {
        error "no model results $path"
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
        error "$path holds [llength $lines] results for $expected levels"
    }
    set results {}
    set row 0
    foreach line $lines level $levels {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields read_level count final
        if {[llength $fields] != 3 || ![string is double -strict $read_level] || ![string is integer -strict $count]
                || ![string is double -strict $final] || [string match -nocase *n* $final]} {
            error "$path line $row: '$line' is not a level, a count and a state"
        }
        if {abs($read_level - $level) > 1e-9 * max(abs($level), 1e-3)} {
            error "$path line $row: level $read_level, but $level was asked"
        }
        if {$count < 0 || $count > $cycles} {
            error "$path line $row: count $count outside 0 to $cycles"
        }
        lappend results [dict create count $count final $final]
    }
    return $results
}

proc linearity::run_model {vvp params folder levels} {
    variable cycles
    variable full_scale
    variable capacitor_ratio
    set level_file [file join $folder levels.txt]
    set result_file [file join $folder results.txt]
    set channel [open $level_file w]
    foreach level $levels {
        puts $channel [format %.9e $level]
    }
    close $channel
    file delete $result_file
    set status [catch {exec vvp -n $vvp +params=$params +levels=$level_file +results=$result_file 2>@1} message]
    if {[regexp -line {^\s*(FATAL|ERROR)\y.*$} $message line]} {
        error "the model run stopped: $line"
    }
    if {$status} {
        error "vvp failed on $level_file: [lindex [split [string trim $message] \n] end]"
    }
    lmap result [read_model $result_file $levels] {
        dict set result x_est [measure::input_offset [dict get $result count] [dict get $result final] \
            $cycles $full_scale $capacitor_ratio]
    }
}

# ---------------------------------------------------------------- straight line
# Least squares of estimates against levels, and each level's deviation from
# the line in 10-bit LSB.

proc linearity::fit {xs ys} {
    set count [llength $xs]
    if {$count < 3 || $count != [llength $ys]} {
        error "a line needs three or more levels with an estimate each"
    }
    set slope [measure::slope $xs $ys]
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    return [list [expr {$mean_y - $slope * $mean_x}] $slope]
}

proc linearity::deviations {xs ys} {
    variable lsb
    lassign [fit $xs $ys] offset slope
    lmap x $xs y $ys {expr {($y - $offset - $slope * $x) / $lsb}}
}

proc linearity::peak_to_peak {values} {
    expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}
}

# Both sides are fitted on the transistors' line steps, which the model was
# given.
proc linearity::compare {transistors models} {
    if {[llength $transistors] != [llength $models]} {
        error "[llength $transistors] transistor levels against [llength $models] model levels"
    }
    set xs [lmap level $transistors {dict get $level x}]
    set tran [deviations $xs [lmap level $transistors {dict get $level x_est}]]
    set model [deviations $xs [lmap level $models {dict get $level x_est}]]
    set differences [lmap a $model b $tran {expr {$a - $b}}]
    set worst [inl::worst_index $differences]
    return [dict create tran $tran model $model differences $differences \
        worst_index $worst worst [lindex $differences $worst] \
        tran_pp [peak_to_peak $tran] model_pp [peak_to_peak $model]]
}

# ---------------------------------------------------------------- tables

proc linearity::transistor_lines {transistors} {
    set deviations [deviations [lmap level $transistors {dict get $level x}] [lmap level $transistors {dict get $level x_est}]]
    set lines [list [format "# %-5s %-14s %5s %-14s %-14s %13s" share x_v count u_n_v x_est_v deviation_lsb]]
    foreach level $transistors deviation $deviations {
        lappend lines [format "%-7s %.9e %5d %+.7e %.9e %+13.4f" [dict get $level share] [dict get $level x] \
            [dict get $level count] [dict get $level final] [dict get $level x_est] $deviation]
    }
    return $lines
}

proc linearity::comparison_lines {transistors models result} {
    set lines [list [format "# %-5s %10s %5s %10s %8s %5s %10s %9s %8s" \
        share x_mv count u_n_mv tran_lsb count u_n_mv model_lsb diff_lsb]]
    foreach level $transistors model $models tran [dict get $result tran] own [dict get $result model] \
            difference [dict get $result differences] {
        lappend lines [format "%-7s %10.4f %5d %+10.4f %+8.3f %5d %+10.4f %+9.3f %+8.3f" [dict get $level share] \
            [expr {1e3 * [dict get $level x]}] [dict get $level count] [expr {1e3 * [dict get $level final]}] $tran \
            [dict get $model count] [expr {1e3 * [dict get $model final]}] $own $difference]
    }
    set worst [dict get $result worst_index]
    lappend lines \
        [format "# transistor deviation %.3f LSB peak to peak, model %.3f LSB" [dict get $result tran_pp] [dict get $result model_pp]] \
        [format "# largest difference %+.3f LSB at share %s" [dict get $result worst] [dict get [lindex $transistors $worst] share]]
    return $lines
}

proc linearity::write_lines {path header lines} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    foreach line $header {
        puts $channel "# $line"
    }
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# ---------------------------------------------------------------- commands

proc linearity::usage {} {
    return "usage: tclsh model/linearity.tcl check CONFIG CORNERS LEVELS \[ROWS\]
       tclsh model/linearity.tcl transistors CONFIG CORNER LEVELS ROWS TABLE
       tclsh model/linearity.tcl compare CONFIG CORNER LEVELS ROWS PARAMS TABLE"
}

proc linearity::rows_header {rows corner levels} {
    lassign [rows_times $rows $corner $levels] first last
    list "Transistor rows: signoff sim signoff/akecds.toml linearity --corner $corner --at share=[join $levels ,]" \
         "in [file normalize $rows], tables written $first to $last, view: [rows_view $rows $corner [lindex $levels 0]]." \
         "Line steps read 2 ns before the az and sin edges, count from d in the done pulse, u_n = intp - intn at the" \
         "end of the done cycle's high phase, x_est = (0.5 (count + 1/2) + 2 u_n) / 65, deviation from the least-squares" \
         "line of x_est on x in LSB of 0.5 V / 1024."
}

proc linearity::main {arguments} {
    set command [lindex $arguments 0]
    switch -- $command {
        check {
            if {[llength $arguments] ni {4 5}} {
                error [usage]
            }
            lassign $arguments command config corners levels rows
            set known [config_corners $config]
            check_arguments $corners $levels $known
            if {$rows ne ""} {
                foreach corner $corners {
                    check_rows [file join $rows $corner] $corner $levels [dict get $known $corner]
                }
            }
        }
        transistors {
            if {[llength $arguments] != 6} {
                error [usage]
            }
            lassign $arguments command config corner levels rows table
            set known [config_corners $config]
            check_arguments [list $corner] $levels $known
            set transistors [read_rows $rows $corner $levels [dict get $known $corner]]
            set lines [transistor_lines $transistors]
            write_lines $table [rows_header $rows $corner $levels] $lines
            puts [join $lines \n]
        }
        compare {
            if {[llength $arguments] != 7} {
                error [usage]
            }
            lassign $arguments command config corner levels rows params_run table
            set known [config_corners $config]
            check_arguments [list $corner] $levels $known
            set params [file join $params_run spec linearity_params $corner model.params]
            if {![file readable $params]} {
                error "no $params, so the extraction did not finish"
            }
            set transistors [read_rows $rows $corner $levels [dict get $known $corner]]
            set folder [file join [file dirname $table] $corner model]
            set vvp [compile $folder]
            set models [run_model $vvp $params $folder [lmap level $transistors {dict get $level x}]]
            set result [compare $transistors $models]
            set commit [exec git rev-parse --short HEAD]
            if {[exec git status --porcelain model rtl bench/model] ne ""} {
                append commit " with local changes"
            }
            set header [rows_header $rows $corner $levels]
            lappend header "Model: model/column_model.sv of commit $commit in Icarus, 64-cycle rows at the same line steps, with" \
                "[file normalize $params], written [clock format [file mtime $params] -gmt 1 -format {%Y-%m-%d %H:%M UTC}]" \
                "by signoff sim signoff/akecds.toml linearity_params --corner $corner. Columns: share, line step, then" \
                "count, u_n and deviation on transistors and on the model, and the model's deviation less the transistors'."
            set lines [comparison_lines $transistors $models $result]
            write_lines $table $header $lines
            puts [join $lines \n]
        }
        default {
            error [usage]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {linearity::main $argv} message]} {
        puts stderr "linearity: $message"
        exit 1
    }
}
