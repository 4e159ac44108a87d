# ---------------------------------------------------------------- extract.tcl
# Model parameters from the block runs of one corner

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] spice_run.tcl]

namespace eval extract {
    namespace export *
    variable full_scale 0.5
    variable cycles     16
    variable hold       256e-6
}

# ---------------------------------------------------------------- rows of the CDS rig
# Each row opens az and then sin, and then runs a preset cycle and N
# conversion cycles, each with one p1 and one p2 pulse. The held output y and
# the integrator state u are read 1 ns before p1 falls, as Cs holds its sample
# and the comparator's input has settled. The state after the last p2 is read
# one period after the last p1 fall, where the done cycle's p1 would end. The
# decision of each p2 is read at its middle, and half must be high in the
# preset's p2 alone. The line is read 2 ns before the sampling edges, as
# measure::conversions does.

proc extract::rows {table cycles threshold {lead 1e-9}} {
    set time [measure::column $table time]
    foreach name {pix az sin p1 p2 half q cds int} {
        set wave($name) [measure::column $table $name]
    }
    set az_fall [measure::crossings $time $wave(az) $threshold fall]
    set sin_fall [measure::crossings $time $wave(sin) $threshold fall]
    set p1_fall [measure::crossings $time $wave(p1) $threshold fall]
    set p2_rise [measure::crossings $time $wave(p2) $threshold rise]
    set p2_fall [measure::crossings $time $wave(p2) $threshold fall]
    if {![llength $az_fall]} {
        error "az never opens, so the run holds no row"
    }
    if {[llength $sin_fall] != [llength $az_fall]} {
        error "az opens [llength $az_fall] times and sin [llength $sin_fall] times"
    }

    set rows {}
    set end [lindex $time end]
    foreach az_time $az_fall sin_time $sin_fall next_az [concat [lrange $az_fall 1 end] [list $end]] {
        if {$sin_time < $az_time || $sin_time > $next_az} {
            error "sin opens at $sin_time, outside the row that az opened at $az_time"
        }
        set reset_level [measure::value_at $time $wave(pix) [expr {$az_time - 2e-9}]]
        set signal_level [measure::value_at $time $wave(pix) [expr {$sin_time - 2e-9}]]

        set falls {}
        foreach fall $p1_fall {
            if {$fall > $sin_time && $fall < $next_az} {
                lappend falls $fall
            }
        }
        if {[llength $falls] != $cycles + 1} {
            error "the row from az at $az_time has [llength $falls] p1 pulses, not [expr {$cycles + 1}]"
        }
        set period [expr {([lindex $falls end] - [lindex $falls 0]) / double($cycles)}]
        set read_times [lmap fall $falls {expr {$fall - $lead}}]
        lappend read_times [expr {[lindex $falls end] + $period - $lead}]
        if {[lindex $read_times end] > $end || [lindex $read_times end] > $next_az} {
            error "the row from az at $az_time is cut off before its last state"
        }

        set y {}
        set u {}
        set d {}
        set index 0
        foreach fall $falls {
            lappend y [measure::value_at $time $wave(cds) [lindex $read_times $index]]
            set rise ""
            foreach edge $p2_rise {
                if {$edge > $fall} {
                    set rise $edge
                    break
                }
            }
            set stop ""
            if {$rise ne ""} {
                foreach edge $p2_fall {
                    if {$edge > $rise} {
                        set stop $edge
                        break
                    }
                }
            }
            if {$stop eq "" || $stop > [lindex $read_times $index+1] + $lead} {
                error "no whole p2 pulse follows the p1 that falls at $fall"
            }
            set middle [expr {($rise + $stop) / 2.0}]
            set preset [expr {[measure::value_at $time $wave(half) $middle] > $threshold}]
            if {$preset != ($index == 0)} {
                error "half is [expr {$preset ? {high} : {low}}] in the p2 at $middle, cycle $index of the row from az at $az_time"
            }
            lappend d [expr {$index == 0 ? 0.5 : ([measure::value_at $time $wave(q) $middle] > $threshold ? 1 : 0)}]
            incr index
        }
        foreach at $read_times {
            lappend u [measure::value_at $time $wave(int) $at]
        }
        lappend rows [dict create x [expr {$reset_level - $signal_level}] reset_level $reset_level \
            signal_level $signal_level az_time $az_time sin_time $sin_time y $y u $u d $d]
    }
    return $rows
}

# The held output that Cs samples carries a kick from the level that the
# previous p2 left on Cs, so each row's samples after the first are fitted as
# y = y0 + k d_prev. Over a conversion the previous decisions average to the
# density a = (y0 + int_offset) / (vfs - k), and the model's static transfer
# takes y0 + k a, so that its counts are those of the transistors.
proc extract::kick_fit {row} {
    set y [lrange [dict get $row y] 1 end]
    set previous [lrange [dict get $row d] 0 end-1]
    set count [llength $y]
    set mean_d [expr {[tcl::mathop::+ {*}$previous] / double($count)}]
    set mean_y [expr {[tcl::mathop::+ {*}$y] / double($count)}]
    set covariance 0.0
    set variance 0.0
    foreach value $y d $previous {
        set covariance [expr {$covariance + ($d - $mean_d) * ($value - $mean_y)}]
        set variance [expr {$variance + ($d - $mean_d) ** 2}]
    }
    if {0 ni [lrange $previous 1 end] || 1 ni [lrange $previous 1 end]} {
        error "the row at x = [dict get $row x] has one decision throughout, so its kick is not known"
    }
    set kick [expr {$covariance / $variance}]
    return [list [expr {$mean_y - $kick * $mean_d}] $kick]
}

proc extract::cds_points {rows offset vfs} {
    set points {}
    foreach row $rows {
        lassign [kick_fit $row] base kick
        set density [expr {($base + $offset) / ($vfs - $kick)}]
        lappend points [list [dict get $row x] [expr {$base + $kick * $density}]]
    }
    set points [lsort -real -index 0 $points]
    set previous ""
    foreach point $points {
        if {$previous ne "" && [lindex $point 0] <= $previous} {
            error "two rows have the same input level [lindex $point 0]"
        }
        set previous [lindex $point 0]
    }
    return [concat {*}$points]
}

# ---------------------------------------------------------------- integrator fit
# The model's integrator, with v = y + int_offset and levels L = v - d vfs:
#   u[i+1] = p u[i] + g L (1 - s(|L|))
# The conversion steps are fitted, read from p1 to p1. The preset is left
# out, because the model takes its two units each at its own level while the
# OTA slews on their sum, and so is the state read in the done cycle, which
# has no comparator strobe to disturb it as the others have.
#
# The leak comes first, from steps that share a row, a decision and a
# previous decision, and so a level, but start from different states. The
# level steps u[i+1] - p u[i] below a full-scale level (|L| under 0.75 vfs)
# then give the small-signal g, g int_offset and g vfs by least squares, and
# the settling table s(|L|) is the shortfall of the steps beyond g L at each
# level that the rows reach. The integrator's excess does not grow as L |L|:
# at half scale it is about a twentieth of its full-scale value, so it is
# taken by level rather than as one coefficient.

proc extract::solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        set scale 0.0
        foreach value [lindex $matrix $column] {
            set scale [expr {max($scale, abs($value))}]
        }
        if {abs([lindex $matrix $pivot $column]) <= 1e-12 * max($scale, 1e-300)} {
            error "the runs do not separate the integrator parameters (singular column $column)"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / double([lindex $matrix $column $column])}]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $solution $k]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $solution
}

proc extract::least_squares {equations targets} {
    set size [llength [lindex $equations 0]]
    set normal [lrepeat $size [lrepeat $size 0.0]]
    set right [lrepeat $size 0.0]
    foreach equation $equations target $targets {
        for {set i 0} {$i < $size} {incr i} {
            for {set j 0} {$j < $size} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + [lindex $equation $i] * [lindex $equation $j]}]
            }
            lset right $i [expr {[lindex $right $i] + [lindex $equation $i] * $target}]
        }
    }
    return [solve $normal $right]
}

# Conversion steps of every row: y, d, the previous d, u before and after,
# and the row's index.
proc extract::steps {rows} {
    set steps {}
    set index 0
    foreach row $rows {
        set y [dict get $row y]
        set d [dict get $row d]
        set u [dict get $row u]
        for {set i 1} {$i < [llength $y] - 1} {incr i} {
            lappend steps [list [lindex $y $i] [lindex $d $i] [lindex $d $i-1] [lindex $u $i] [lindex $u $i+1] $index]
        }
        incr index
    }
    return $steps
}

# The pole and its standard error, from the slope of each group's steps
# against their starting states.
proc extract::leak {steps} {
    set groups [dict create]
    foreach step $steps {
        lassign $step y d previous before after row
        dict lappend groups "$row $d $previous" [list $before [expr {$after - $before}]]
    }
    set covariance 0.0
    set variance 0.0
    set centred {}
    dict for {key members} $groups {
        if {[llength $members] < 2} {
            continue
        }
        set mean_u [expr {[tcl::mathop::+ {*}[lmap member $members {lindex $member 0}]] / double([llength $members])}]
        set mean_step [expr {[tcl::mathop::+ {*}[lmap member $members {lindex $member 1}]] / double([llength $members])}]
        foreach member $members {
            lassign $member before change
            lappend centred [list [expr {$before - $mean_u}] [expr {$change - $mean_step}]]
            set covariance [expr {$covariance + ($before - $mean_u) * ($change - $mean_step)}]
            set variance [expr {$variance + ($before - $mean_u) ** 2}]
        }
    }
    if {$variance < 1e-4} {
        error "the steps at equal levels start from states too close together to give the leak"
    }
    set slope [expr {$covariance / $variance}]
    set squares 0.0
    foreach pair $centred {
        lassign $pair state change
        set squares [expr {$squares + ($change - $slope * $state) ** 2}]
    }
    set freedom [expr {max([llength $centred] - [dict size $groups] - 1, 1)}]
    return [list [expr {1.0 + $slope}] [expr {sqrt($squares / $freedom / $variance)}]]
}

# Piecewise linear through x y pairs, along the end segments beyond them, as
# the model reads its tables.
proc extract::table_value {points at} {
    set last [expr {[llength $points] / 2 - 1}]
    set segment 0
    while {$segment < $last - 1 && $at > [lindex $points [expr {2 * $segment + 2}]]} {
        incr segment
    }
    lassign [lrange $points [expr {2 * $segment}] [expr {2 * $segment + 3}]] x0 y0 x1 y1
    return [expr {$y0 + ($y1 - $y0) * ($at - $x0) / ($x1 - $x0)}]
}

proc extract::fit_integrator {rows full_scale} {
    set steps [steps $rows]
    if {[llength $steps] < 10} {
        error "[llength $steps] integrator steps are too few to fit the integrator"
    }
    # A pole above 1 within three standard errors is a lossless integrator
    # that the runs cannot tell from a slightly leaky one.
    lassign [leak $steps] leak leak_error
    if {$leak > 1.0 + 3.0 * $leak_error} {
        error "the integrator's pole fits as $leak, above 1 by more than three times its error of $leak_error"
    }
    set leak [expr {min($leak, 1.0)}]

    set offset 0.0
    set vfs $full_scale
    for {set pass 0} {$pass < 3} {incr pass} {
        set equations {}
        set targets {}
        foreach step $steps {
            lassign $step y d previous before after
            if {abs($y + $offset - $d * $vfs) < 0.75 * $vfs} {
                lappend equations [list $y 1.0 [expr {-$d}]]
                lappend targets [expr {$after - $leak * $before}]
            }
        }
        if {[llength $equations] < 6} {
            error "[llength $equations] steps below a full-scale level are too few for the gain, offset and feedback step"
        }
        lassign [least_squares $equations $targets] gain gain_offset gain_vfs
        if {$gain <= 0} {
            error "the integrator gain fits as $gain, so the runs are not an integrator's"
        }
        set offset [expr {$gain_offset / $gain}]
        set vfs [expr {$gain_vfs / $gain}]
        if {$vfs <= 0} {
            error "the feedback step fits as [expr {-$gain_vfs}] V, the wrong sign for a DAC"
        }
    }

    # Shortfall of each level beyond g L, from the steps at or above a fifth of
    # full scale, averaged over the steps that share a row and a decision and
    # so a level. Levels within 10 mV of each other make one point.
    set groups [dict create]
    foreach step $steps {
        lassign $step y d previous before after index
        set level [expr {$y + $offset - $d * $vfs}]
        if {abs($level) >= 0.2 * $vfs} {
            set shortfall [expr {($gain * $level - ($after - $leak * $before)) / ($gain * $level)}]
            dict lappend groups "$index $d" [list [expr {abs($level)}] $shortfall]
        }
    }
    set points {}
    dict for {key members} $groups {
        set size [llength $members]
        lappend points [list [expr {[tcl::mathop::+ {*}[lmap member $members {lindex $member 0}]] / $size}] \
                             [expr {[tcl::mathop::+ {*}[lmap member $members {lindex $member 1}]] / $size}]]
    }
    set points [lsort -real -index 0 $points]
    set merged {}
    foreach point $points {
        if {[llength $merged] && [lindex $point 0] - [lindex $merged end 0] < 0.01} {
            lassign [lindex $merged end] level shortfall weight
            lset merged end [list [expr {($level * $weight + [lindex $point 0]) / ($weight + 1)}] \
                                  [expr {($shortfall * $weight + [lindex $point 1]) / ($weight + 1)}] [expr {$weight + 1}]]
        } else {
            lappend merged [list {*}$point 1]
        }
    }
    if {[llength $merged] < 2 || [lindex $merged end 0] < 0.75 * $vfs} {
        error "the runs give no steps at a full-scale level, so the settling is not known"
    }
    set settle_points {0.0 0.0}
    foreach point $merged {
        lappend settle_points [lindex $point 0] [lindex $point 1]
    }

    set squares 0.0
    set worst 0.0
    foreach step $steps {
        lassign $step y d previous before after
        set level [expr {$y + $offset - $d * $vfs}]
        set fitted [expr {$leak * $before + $gain * $level * (1.0 - [table_value $settle_points [expr {abs($level)}]])}]
        set squares [expr {$squares + ($after - $fitted) ** 2}]
        set worst [expr {max($worst, abs($after - $fitted))}]
    }
    set resets [lmap row $rows {lindex [dict get $row u] 0}]
    return [dict create leak $leak leak_error $leak_error gain $gain offset $offset vfs $vfs settle_points $settle_points \
        reset [expr {[tcl::mathop::+ {*}$resets] / double([llength $resets])}] \
        residual_rms [expr {sqrt($squares / [llength $steps])}] residual_worst $worst steps [llength $steps]]
}

# ---------------------------------------------------------------- comparator and droop

# The comparator bench prints the input difference at which q flips as
# offset_mv. The model's q is u + comp_offset > 0, so its offset is the flip
# level with the other sign.
proc extract::comparator_offset {log} {
    set values [measure::log_figures $log offset_mv]
    if {[llength $values] != 1} {
        error "$log gives [llength $values] values of offset_mv, not one"
    }
    return [expr {-1e-3 * [lindex $values 0]}]
}

# post_cds prints the droop of the held output over the 256 us of a 1024-cycle
# conversion at zero, half and full signal, which are x = 0, 0.25 and 0.5 V.
proc extract::droop_points {text full_scale hold} {
    set points {}
    foreach level {zero half full} share {0.0 0.5 1.0} {
        set found [regexp -all -inline -line "^droop_mv_$level = (\\S+)\$" $text]
        if {[llength $found] != 2} {
            error "post_cds gives [expr {[llength $found] / 2}] values of droop_mv_$level, not one"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "post_cds: droop_mv_$level = '$value' is not a number"
        }
        lappend points [expr {$share * $full_scale}] [expr {1e-3 * $value / $hold}]
    }
    return $points
}

# ---------------------------------------------------------------- parameter file

proc extract::format_values {values} {
    return [join [lmap value $values {format %.9g $value}] " "]
}

proc extract::write_params {path corner runs parameters} {
    set channel [open $path w]
    puts $channel "# Column model parameters at corner $corner, written by scripts/extract.tcl"
    puts $channel "# from the block runs [join $runs {, }]."
    foreach name {vfs cds_points droop_points int_gain int_leak int_offset settle_points int_reset comp_offset} {
        if {![dict exists $parameters $name]} {
            close $channel
            error "no value for $name"
        }
        puts $channel [format "%-13s %s" $name [format_values [dict get $parameters $name]]]
    }
    close $channel
}

proc extract::print_params {parameters} {
    foreach name {vfs int_gain int_leak int_offset int_reset comp_offset} {
        measure::figure param_$name [dict get $parameters $name] %.9g
    }
    foreach {name first second} {cds_points x y droop_points x rate settle_points level shortfall} {
        set index 0
        foreach {a b} [dict get $parameters $name] {
            measure::figure param_[lindex [split $name _] 0]_${first}_$index $a %.9g
            measure::figure param_[lindex [split $name _] 0]_${second}_$index $b %.9g
            incr index
        }
    }
}

# ---------------------------------------------------------------- block runs
# The rig's cycles must be the logic's, or its rows would not be the column's.

proc extract::logic_cycles {path} {
    set text [spice::read_file $path]
    foreach name {AZ_OPEN SIN_OPEN} {
        if {![regexp "localparam\\s+logic\\s*\\\[\[^\]\]*\\\]\\s*$name\\s*=\\s*11'd(\\d+)" $text -> value]} {
            error "$path sets no $name"
        }
        lappend cycles $value
    }
    return $cycles
}

proc extract::deck_cycles {path} {
    set text [spice::read_file $path]
    foreach name {cycle_a cycle_s} {
        if {![regexp -line "^\\.param\[^\\n\]*\\m$name=(\\d+)" $text -> value]} {
            error "$path sets no $name"
        }
        lappend cycles $value
    }
    return $cycles
}

proc extract::main {folder} {
    global env
    variable full_scale
    variable cycles
    variable hold
    foreach name {SIGNOFF_CORNER SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            error "$name is not set, so this is not a sign-off command bench"
        }
    }
    set threshold [expr {$env(SIGNOFF_VDD) / 2.0}]
    file mkdir $folder

    lassign [logic_cycles rtl/column_logic.sv] logic_a logic_s
    lassign [deck_cycles bench/model/rows.sp] deck_a deck_s
    if {$logic_a != $deck_a || $logic_s != $deck_s} {
        error "bench/model/rows.sp opens az and sin in cycles $deck_a and $deck_s, the logic in $logic_a and $logic_s"
    }

    spice::run bench/model/rows.sp [file join $folder rows] rows
    set table [measure::read_table [file join $folder rows rows.txt] {time pix az sin p1 p2 rst half q cds int}]
    set rows [rows $table $cycles $threshold]
    if {[llength $rows] != 3} {
        error "the rig ran [llength $rows] rows, not 3"
    }
    set fit [fit_integrator $rows $full_scale]

    spice::run bench/blocks/comparator.sp [file join $folder comparator] comparator
    set comp_offset [comparator_offset [file join $folder comparator comparator.log]]

    set droop_folder [file join $folder droop]
    spice::run bench/ota_cds.sp $droop_folder run
    if {[catch {exec tclsh scripts/post_cds.tcl $droop_folder 2>@1} text]} {
        error "post_cds failed on $droop_folder: $text"
    }
    set droop [droop_points $text $full_scale $hold]

    set parameters [dict create \
        vfs          [dict get $fit vfs] \
        cds_points   [cds_points $rows [dict get $fit offset] [dict get $fit vfs]] \
        droop_points $droop \
        int_gain     [dict get $fit gain] \
        int_leak     [dict get $fit leak] \
        int_offset   [dict get $fit offset] \
        settle_points [dict get $fit settle_points] \
        int_reset    [dict get $fit reset] \
        comp_offset  $comp_offset]
    write_params [file join $folder model.params] $env(SIGNOFF_CORNER) \
        {bench/model/rows.sp bench/blocks/comparator.sp bench/ota_cds.sp} $parameters
    print_params $parameters
    measure::figure fit_steps [dict get $fit steps] %d
    measure::figure fit_leak_error [dict get $fit leak_error]
    measure::figure fit_residual_rms_uv [expr {1e6 * [dict get $fit residual_rms]}]
    measure::figure fit_residual_worst_uv [expr {1e6 * [dict get $fit residual_worst]}]
    return [file join $folder model.params]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/extract.tcl FOLDER (inside a sign-off command bench)"
        exit 2
    }
    if {[catch {extract::main [lindex $argv 0]} message]} {
        puts stderr "extract: $message"
        exit 1
    }
}
