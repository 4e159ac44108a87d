# ---------------------------------------------------------------- plots.tcl
# Datasheet curves from the runs of one signoff run

namespace eval plots {
    variable corners {tt ss_cold ss_hot ff_hot}
}

# ---------------------------------------------------------------- readers

proc plots::read_lines {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return $lines
}

# Every value printed under a name, in order.
proc plots::figures {path name} {
    set values {}
    foreach line [read_lines $path] {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $line -> value]} {
            if {![string is double -strict $value]} {
                error "$path: $name = $value is not a number"
            }
            lappend values $value
        }
    }
    if {$values eq {}} {
        error "$path prints no $name"
    }
    return $values
}

# The largest devices of one noise term, as post_noise prints them.
proc plots::noise_devices {path term} {
    set devices {}
    set inside 0
    foreach line [read_lines $path] {
        if {[regexp {^largest devices of the (\S+) term} $line -> name]} {
            set inside [expr {$name eq $term}]
            continue
        }
        if {$inside} {
            if {[regexp {^\s+(\S+)\s+([0-9.eE+-]+)\s+([0-9.eE+-]+) %$} $line -> device value share]} {
                lappend devices $device $value
            } else {
                set inside 0
            }
        }
    }
    if {$devices eq {}} {
        error "$path lists no devices of the $term term"
    }
    return $devices
}

# The per-code table of model_inl: code, transition level in V, INL in LSB.
proc plots::inl_table {path} {
    set rows {}
    foreach line [read_lines $path] {
        if {[string match #* $line] || [string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 3 || ![string is integer -strict [lindex $fields 0]]} {
            continue
        }
        lappend rows [lrange $fields 0 2]
    }
    if {[llength $rows] < 1000} {
        error "$path holds [llength $rows] codes, fewer than 1000"
    }
    return $rows
}

# ---------------------------------------------------------------- gnuplot

proc plots::gnuplot {script png} {
    set folder [file dirname $png]
    file mkdir $folder
    if {[catch {exec gnuplot << $script} message]} {
        error "gnuplot failed on [file tail $png]: $message"
    }
    if {![file exists $png] || [file size $png] == 0} {
        error "gnuplot wrote no $png"
    }
    puts "wrote $png"
}

proc plots::write_data {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

proc plots::header {png title run} {
    return [join [list \
        "set terminal pngcairo size 720,420 font 'DejaVu Sans,10'" \
        "set output '$png'" \
        "set termoption noenhanced" \
        "set title \"$title\\n$run\"" \
        "set grid" \
        "set key top left"] \n]
}

# ---------------------------------------------------------------- transfer and INL

proc plots::transfer {spec work png run} {
    variable corners
    set curve [inl_table [file join $spec model_inl tt inl_codes.txt]]
    set data [file join $work transfer_model.dat]
    write_data $data [lmap row $curve {list [expr {1e3 * [lindex $row 1]}] [lindex $row 0]}]

    set points {}
    foreach corner $corners {
        set log [file join $spec conv $corner post.log]
        foreach input [figures $log input_mv] count [figures $log count] {
            lappend points [list $input $count $corner]
        }
    }
    set measured [file join $work transfer_conv.dat]
    write_data $measured $points

    gnuplot [join [list [header $png "Transfer" $run] \
        "set xlabel 'line step (mV)'" "set ylabel 'count'" "set y2label 'count at 64 cycles'" \
        "set xrange \[0:500\]" "set yrange \[0:1024\]" "set y2range \[0:64\]" "set y2tics" \
        "plot '$data' using 1:2 with steps title 'model, 1024 cycles, tt', \
              '$measured' using 1:2 axes x1y2 with points pointtype 7 title 'transistors, 64 cycles, four corners'"] \n] $png
}

# A table of make linearity: share, line step in mV, then count, u_n and
# deviation on transistors and on the model, and their difference. Returns
# the code of each line step and the transistors' deviation.
proc plots::linearity_points {path} {
    set points {}
    foreach line [read_lines $path] {
        if {[string match #* $line] || [string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 9} {
            error "$path: '$line' is not a row of the linearity table"
        }
        lassign $fields share step count state deviation
        foreach value [list $step $deviation] {
            if {![string is double -strict $value]} {
                error "$path: '$value' is not a number"
            }
        }
        lappend points [list [expr {$step * 1024.0 / 500.0}] [expr {double($deviation)}]]
    }
    if {[llength $points] < 11} {
        error "$path holds [llength $points] levels, fewer than 11"
    }
    return $points
}

# The model's INL at every corner, with the transistors' deviations of the
# linearity run at the corners that it ran (LINEARITY/CORNER.txt).
proc plots::inl {spec work png run {linearity ""} {linearity_run ""}} {
    variable corners
    set lines {}
    foreach corner $corners {
        set data [file join $work inl_$corner.dat]
        write_data $data [lmap row [inl_table [file join $spec model_inl $corner inl_codes.txt]] {list [lindex $row 0] [lindex $row 2]}]
        lappend lines "'$data' using 1:2 with lines title 'model, $corner'"
    }
    if {$linearity ne ""} {
        set found 0
        foreach corner $corners {
            set table [file join $linearity $corner.txt]
            if {![file exists $table]} {
                continue
            }
            set data [file join $work linearity_$corner.dat]
            write_data $data [linearity_points $table]
            lappend lines "'$data' using 1:2 with points pointtype 7 title 'transistors, 64-cycle rows, $corner'"
            incr found
        }
        if {!$found} {
            error "$linearity holds no linearity table of any corner"
        }
        set run "$run; transistor points from $linearity_run"
    }
    gnuplot [join [list [header $png "INL of the model, 1024 cycles" $run] \
        "set xlabel 'code'" "set ylabel 'INL (LSB)'" "set xrange \[0:1023\]" \
        "plot [join $lines {, }]"] \n] $png
}

# ---------------------------------------------------------------- noise partition

proc plots::noise {spec work png run where} {
    set log [file join $spec noise $where post.log]
    set rows {}
    foreach term {az sin integrator} label {"frozen at az" "frozen at sin" "integrator"} {
        lappend rows [list "\"$label\"" [lindex [figures $log ${term}_uv] 0]]
    }
    foreach {device value} [lrange [noise_devices $log az] 0 7] {
        lappend rows [list "\"az: $device\"" $value]
    }
    foreach {device value} [lrange [noise_devices $log sin] 0 7] {
        lappend rows [list "\"sin: $device\"" $value]
    }
    set data [file join $work noise.dat]
    write_data $data $rows
    set total [lindex [figures $log input_uv] 0]
    gnuplot [join [list [header $png "Input-referred noise at $where, [format %.1f $total] uV rms in all" $run] \
        "set style fill solid 0.6" "set boxwidth 0.7" "set ylabel 'uV rms at the line'" \
        "set xtics rotate by -35 font ',8'" "set key off" "set bmargin 9" "set rmargin 8" \
        "plot '$data' using 0:2:xtic(1) with boxes"] \n] $png
}

# ---------------------------------------------------------------- main

if {[info exists argv0] && [file tail $argv0] eq "plots.tcl"} {
    if {[llength $argv] != 2 && [llength $argv] != 4} {
        puts stderr "usage: tclsh plots.tcl SPEC_FOLDER RUN_LABEL ?LINEARITY_FOLDER LINEARITY_RUN_LABEL?"
        exit 2
    }
    lassign $argv spec run linearity linearity_run
    set work [file join build plots]
    file mkdir $work
    if {[catch {
        plots::transfer $spec $work doc/transfer.png $run
        plots::inl $spec $work doc/inl.png $run $linearity $linearity_run
        plots::noise $spec $work doc/noise.png $run ff_hot_temp_85
    } message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
