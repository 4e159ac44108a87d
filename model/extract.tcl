# ---------------------------------------------------------------- extract.tcl
# Model parameters from the block runs of one corner

source [file join [file dirname [file normalize [info script]]] .. scripts measure.tcl]
source [file join [file dirname [info script]] spice_run.tcl]

namespace eval extract {
    namespace export *
    variable full_scale 0.5
    variable hold       256e-6
    variable reset_cycles 8
    variable leak_resolution 1e-4
    variable settle_floor 50e-6
    variable parameter_names {vfs cds_points kick_points droop_points int_gain int_leak int_offset settle_points
                              settle_state int_reset comp_offset}
}

# ---------------------------------------------------------------- rows of the CDS rig
# The rig deck lists its rows in a comment table (row, share, cycles and the
# decisions that it sets), which the waveforms are checked against.

proc extract::rig_layout {path} {
    set layout {}
    set inside 0
    foreach line [split [spice::read_file $path] \n] {
        if {[regexp {^\*\s+row\s+share\s+cycles\s+decisions\s*$} $line]} {
            set inside 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^\*\s+(\d+)\s+([0-9.]+)\s+(\d+)\s+([01 ]+?)\s*$} $line -> index share cycles decisions]} {
            break
        }
        if {$index != [llength $layout]} {
            error "$path lists row $index where row [llength $layout] belongs"
        }
        if {[llength $decisions] != $cycles} {
            error "$path sets [llength $decisions] decisions for the $cycles cycles of row $index"
        }
        lappend layout [dict create share $share cycles $cycles decisions $decisions]
    }
    if {[llength $layout] < 2} {
        error "$path lists [llength $layout] rig rows in its table, so the rows are not known"
    }
    return $layout
}

# Each row starts where sin opens and runs a preset and its conversion cycles,
# each with one p1 and one p2 pulse. The first row samples its reset level at
# az, and later rows keep that sample and take only a new signal level. The
# held output y and the integrator state u are read 1 ns before p1 falls, as
# Cs holds its sample, the integrator has settled from p2, and the comparator
# is strobed. The state after the last p2 is read one period after the last
# p1 fall, where the done cycle's p1 would end. The decision of each p2 is read
# at its middle and must be the one that the deck sets, and half must be high
# in the preset's p2 alone. The line is read 2 ns before the sampling edges,
# as measure::conversions does.

proc extract::rows {table layout threshold {lead 1e-9}} {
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
    if {[llength $sin_fall] != [llength $layout]} {
        error "sin opens [llength $sin_fall] times, but the rig has [llength $layout] rows"
    }

    set rows {}
    set end [lindex $time end]
    set index 0
    foreach sin_time $sin_fall next_sin [concat [lrange $sin_fall 1 end] [list $end]] {
        set cycles [dict get [lindex $layout $index] cycles]
        set planned [dict get [lindex $layout $index] decisions]
        if {[catch {measure::last_before $az_fall $sin_time} az_time]} {
            error "sin opens at $sin_time before az has opened"
        }
        set reset_level [measure::value_at $time $wave(pix) [expr {$az_time - 2e-9}]]
        set signal_level [measure::value_at $time $wave(pix) [expr {$sin_time - 2e-9}]]

        set falls {}
        foreach fall $p1_fall {
            if {$fall > $sin_time && $fall < $next_sin} {
                lappend falls $fall
            }
        }
        if {[llength $falls] != $cycles + 1} {
            error "row $index from sin at $sin_time has [llength $falls] p1 pulses, not [expr {$cycles + 1}]"
        }
        set period [expr {([lindex $falls end] - [lindex $falls 0]) / double($cycles)}]
        set read_times [lmap fall $falls {expr {$fall - $lead}}]
        lappend read_times [expr {[lindex $falls end] + $period - $lead}]
        if {[lindex $read_times end] > $end || [lindex $read_times end] > $next_sin} {
            error "row $index from sin at $sin_time is cut off before its last state"
        }

        set y {}
        set u {}
        set d {}
        set cycle 0
        foreach fall $falls {
            lappend y [measure::value_at $time $wave(cds) [lindex $read_times $cycle]]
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
            if {$stop eq "" || $stop > [lindex $read_times $cycle+1] + $lead} {
                error "no whole p2 pulse follows the p1 that falls at $fall"
            }
            set middle [expr {($rise + $stop) / 2.0}]
            set preset [expr {[measure::value_at $time $wave(half) $middle] > $threshold}]
            if {$preset != ($cycle == 0)} {
                error "half is [expr {$preset ? {high} : {low}}] in the p2 at $middle, cycle $cycle of row $index"
            }
            if {$cycle == 0} {
                lappend d 0.5
            } else {
                set decision [expr {[measure::value_at $time $wave(q) $middle] > $threshold ? 1 : 0}]
                if {$decision != [lindex $planned $cycle-1]} {
                    error "q is $decision in the p2 of cycle $cycle of row $index, but the deck sets [lindex $planned $cycle-1]"
                }
                lappend d $decision
            }
            incr cycle
        }
        foreach at $read_times {
            lappend u [measure::value_at $time $wave(int) $at]
        }
        lappend rows [dict create x [expr {$reset_level - $signal_level}] reset_level $reset_level \
            signal_level $signal_level az_time $az_time sin_time $sin_time y $y u $u d $d]
        incr index
    }
    return $rows
}

# The held output that Cs samples carries a kick from the level that the
# previous p2 left on Cs, so each row's samples after the first are fitted as
# y = y0 + kick d_prev.
proc extract::kick_fit {row} {
    set y [lrange [dict get $row y] 1 end]
    set previous [lrange [dict get $row d] 0 end-1]
    if {0 ni [lrange $previous 1 end] || 1 ni [lrange $previous 1 end]} {
        error "the row at x = [dict get $row x] has one decision throughout, so its kick is not known"
    }
    set count [llength $y]
    set mean_d [expr {[tcl::mathop::+ {*}$previous] / double($count)}]
    set mean_y [expr {[tcl::mathop::+ {*}$y] / double($count)}]
    set covariance 0.0
    set variance 0.0
    foreach value $y d $previous {
        set covariance [expr {$covariance + ($d - $mean_d) * ($value - $mean_y)}]
        set variance [expr {$variance + ($d - $mean_d) ** 2}]
    }
    set kick [expr {$covariance / $variance}]
    return [list [expr {$mean_y - $kick * $mean_d}] $kick]
}

# The model's held output y0(x) and its kick k(x) at each row's level. The
# kick that the steps show beyond the read output (step_kick, in volts of
# integrator step) is added to each row's kick, so that the model's sample
# y0 + k d_prev moves the charge that the transistors move.
proc extract::cds_tables {rows step_kick gain} {
    set held {}
    set kicks {}
    foreach row $rows {
        lassign [kick_fit $row] base kick
        lappend held [list [dict get $row x] $base]
        lappend kicks [list [dict get $row x] [expr {$kick + $step_kick / $gain}]]
    }
    return [list [points $held] [points $kicks]]
}

# Sorted x y pairs as one flat list, with no two at the same x.
proc extract::points {pairs} {
    set pairs [lsort -real -index 0 $pairs]
    set previous ""
    foreach pair $pairs {
        if {$previous ne "" && [lindex $pair 0] <= $previous} {
            error "two points lie at the same level [lindex $pair 0]"
        }
        set previous [lindex $pair 0]
    }
    return [concat {*}$pairs]
}

# ---------------------------------------------------------------- integrator fit
# The model's integrator, with the sample v = y + int_offset + (step_kick / g)
# d_prev and the level L = v - d vfs:
#   u[i+1] = p u[i] + g L - e(L + state_gain u[i])
# The conversion steps are fitted, read from p1 to p1. The preset is left out,
# and so is the state read in the done cycle, which has no comparator strobe
# to disturb it as the others have.
#
# The leak p comes first, from the slope of small steps that share a row, a
# decision and a previous decision, and so a level, against their different
# starting states. Small steps settle whatever their state, so this slope is
# the leak alone, and the state dependence of the full-scale steps cannot pass
# for leak. The small steps then give g, g int_offset, g vfs and step_kick by
# least squares. What is left of each step beyond g L is its settling excess
# e. A full-scale step settles worse the further it lands from the common
# mode, so e is taken against the effective level L + state_gain u[i]. The
# settling table holds the mean excess of each row's steps of one decision at
# their mean effective level.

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
# the row's index and the conversion cycle.
proc extract::steps {rows} {
    set steps {}
    set index 0
    foreach row $rows {
        set y [dict get $row y]
        set d [dict get $row d]
        set u [dict get $row u]
        for {set i 1} {$i < [llength $y] - 1} {incr i} {
            lappend steps [list [lindex $y $i] [lindex $d $i] [lindex $d $i-1] [lindex $u $i] [lindex $u $i+1] $index $i]
        }
        incr index
    }
    return $steps
}

# Steps whose level |y - d vfs| lies below a quarter of full scale.
proc extract::small_steps {steps full_scale} {
    lmap step $steps {
        lassign $step y d
        expr {abs($y - $d * $full_scale) < 0.25 * $full_scale ? $step : [continue]}
    }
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
    set used 0
    dict for {key members} $groups {
        if {[llength $members] < 2} {
            continue
        }
        incr used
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
    set freedom [expr {max([llength $centred] - $used - 1, 1)}]
    return [list [expr {1.0 + $slope}] [expr {sqrt($squares / $freedom / $variance)}]]
}

# The settling table is read as the model reads it: linear between points,
# except that between two points of one sign and at least settle_floor in
# size it is read geometrically, because the excess grows about
# exponentially with the level, and along the end segments beyond the ends.
# Below the floor the rig's points are within its noise, so their sign means
# nothing.
proc extract::table_value {points at {geometric 0}} {
    variable settle_floor
    set last [expr {[llength $points] / 2 - 1}]
    set segment 0
    while {$segment < $last - 1 && $at > [lindex $points [expr {2 * $segment + 2}]]} {
        incr segment
    }
    lassign [lrange $points [expr {2 * $segment}] [expr {2 * $segment + 3}]] x0 y0 x1 y1
    set share [expr {($at - $x0) / ($x1 - $x0)}]
    if {$geometric && $share >= 0.0 && $share <= 1.0 && $y0 * $y1 > 0.0 && min(abs($y0), abs($y1)) >= $settle_floor} {
        return [expr {$y0 * ($y1 / $y0) ** $share}]
    }
    return [expr {$y0 + ($y1 - $y0) * $share}]
}

# Mean effective level and mean excess of each row's steps of one decision.
# Groups within 2 mV of each other, which the state term can bring together
# among the small steps, make one point, weighted by their steps.
proc extract::settle_table {excess} {
    set groups [dict create]
    foreach item $excess {
        lassign $item level value row d
        dict lappend groups "$row $d" [list $level $value]
    }
    set points {}
    dict for {key members} $groups {
        set size [llength $members]
        lappend points [list [expr {[tcl::mathop::+ {*}[lmap member $members {lindex $member 0}]] / $size}] \
                             [expr {[tcl::mathop::+ {*}[lmap member $members {lindex $member 1}]] / $size}] $size]
    }
    set merged {}
    foreach point [lsort -real -index 0 $points] {
        if {[llength $merged] && [lindex $point 0] - [lindex $merged end 0] < 2e-3} {
            lassign [lindex $merged end] level value weight
            lassign $point next_level next_value next_weight
            set total [expr {$weight + $next_weight}]
            lset merged end [list [expr {($level * $weight + $next_level * $next_weight) / $total}] \
                                  [expr {($value * $weight + $next_value * $next_weight) / $total}] $total]
        } else {
            lappend merged $point
        }
    }
    return [points [lmap point $merged {lrange $point 0 1}]]
}

# Sum of squares of the steps' excess against the table that the steps give
# with a trial state gain, read as the model reads it.
proc extract::settle_misfit {raw state_gain} {
    set excess [lmap item $raw {
        lassign $item level before value index d
        list [expr {$level + $state_gain * $before}] $value $index $d
    }]
    set table [settle_table $excess]
    set squares 0.0
    foreach item $excess {
        lassign $item effective value
        set squares [expr {$squares + ($value - [table_value $table $effective 1]) ** 2}]
    }
    return $squares
}

proc extract::fit_integrator {rows full_scale} {
    set steps [steps $rows]
    if {[llength $steps] < 10} {
        error "[llength $steps] integrator steps are too few to fit the integrator"
    }
    set small [small_steps $steps $full_scale]
    if {[llength $small] < 8} {
        error "[llength $small] steps below a quarter of full scale are too few for the gain, offset and feedback step"
    }

    # The integrator's common mode settles for about eight cycles after the
    # reset is released, and at ff_hot it moves the small steps by up to
    # 60 uV over that time, as much as a leak of 1e-4 does over a row. The
    # leak is therefore taken from the later steps, and a pole above 1 by
    # less than three standard errors or less than leak_resolution is a
    # lossless integrator that the runs cannot tell from a slightly leaky one.
    set settled [lmap step $small {expr {[lindex $step 6] > $extract::reset_cycles ? $step : [continue]}}]
    lassign [leak $settled] leak leak_error
    if {$leak > 1.0 + max(3.0 * $leak_error, $extract::leak_resolution)} {
        error "the integrator's pole fits as $leak, above 1 by more than three times its error of $leak_error and more than $extract::leak_resolution"
    }
    set leak [expr {min($leak, 1.0)}]

    set equations {}
    set targets {}
    foreach step $small {
        lassign $step y d previous before after
        lappend equations [list $y 1.0 [expr {-$d}] $previous]
        lappend targets [expr {$after - $leak * $before}]
    }
    lassign [least_squares $equations $targets] gain gain_offset gain_vfs step_kick
    if {$gain <= 0} {
        error "the integrator gain fits as $gain, so the runs are not an integrator's"
    }
    set offset [expr {$gain_offset / $gain}]
    set vfs [expr {$gain_vfs / $gain}]
    if {$vfs <= 0} {
        error "the feedback step fits as [expr {-$gain_vfs}] V, the wrong sign for a DAC"
    }

    # Excess of every step: level, starting state, excess, row and decision.
    set raw {}
    foreach step $steps {
        lassign $step y d previous before after index
        set level [expr {$y + $offset + $previous * $step_kick / $gain - $d * $vfs}]
        lappend raw [list $level $before [expr {$gain * $level + $leak * $before - $after}] $index $d]
    }
    if {[lindex [lsort -real [lmap item $raw {expr {abs([lindex $item 0])}}]] end] < 0.75 * $vfs} {
        error "the runs give no steps at a full-scale level, so the settling is not known"
    }

    # The state gain is the one with which the table, read as the model
    # reads it, best fits every step, found by golden-section search.
    set low -0.5
    set high 2.0
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set iteration 0} {$iteration < 40} {incr iteration} {
        set left [expr {$high - $ratio * ($high - $low)}]
        set right [expr {$low + $ratio * ($high - $low)}]
        if {[settle_misfit $raw $left] <= [settle_misfit $raw $right]} {
            set high $right
        } else {
            set low $left
        }
    }
    set state_gain [expr {($low + $high) / 2.0}]
    set excess [lmap item $raw {
        lassign $item level before value index d
        list [expr {$level + $state_gain * $before}] $value $index $d
    }]
    set table [settle_table $excess]
    set squares 0.0
    foreach item $excess {
        lassign $item effective value
        set squares [expr {$squares + ($value - [table_value $table $effective 1]) ** 2}]
    }
    return $squares
}

proc extract::fit_integrator {rows full_scale} {
    set steps [steps $rows]
    if {[llength $steps] < 10} {
        error "[llength $steps] integrator steps are too few to fit the integrator"
    }
    set small [small_steps $steps $full_scale]
    if {[llength $small] < 8} {
        error "[llength $small] steps below a quarter of full scale are too few for the gain, offset and feedback step"
    }

    # The integrator's common mode settles for about eight cycles after the
    # reset is released, and at ff_hot it moves the small steps by up to
    # 60 uV over that time, as much as a leak of 1e-4 does over a row. The
    # leak is therefore taken from the later steps, and a pole above 1 by
    # less than three standard errors or less than leak_resolution is a
    # lossless integrator that the runs cannot tell from a slightly leaky one.
    set settled [lmap step $small {expr {[lindex $step 6] > $extract::reset_cycles ? $step : [continue]}}]
    lassign [leak $settled] leak leak_error
    if {$leak > 1.0 + max(3.0 * $leak_error, $extract::leak_resolution)} {
        error "the integrator's pole fits as $leak, above 1 by more than three times its error of $leak_error and more than $extract::leak_resolution"
    }
    set leak [expr {min($leak, 1.0)}]

    set equations {}
    set targets {}
    foreach step $small {
        lassign $step y d previous before after
        lappend equations [list $y 1.0 [expr {-$d}] $previous]
        lappend targets [expr {$after - $leak * $before}]
    }
    lassign [least_squares $equations $targets] gain gain_offset gain_vfs step_kick
    if {$gain <= 0} {
        error "the integrator gain fits as $gain, so the runs are not an integrator's"
    }
    set offset [expr {$gain_offset / $gain}]
    set vfs [expr {$gain_vfs / $gain}]
    if {$vfs <= 0} {
        error "the feedback step fits as [expr {-$gain_vfs}] V, the wrong sign for a DAC"
    }

    # Excess of every step: level, starting state, excess, row and decision.
    set raw {}
    foreach step $steps {
        lassign $step y d previous before after index
        set level [expr {$y + $offset + $previous * $step_kick / $gain - $d * $vfs}]
        lappend raw [list $level $before [expr {$gain * $level + $leak * $before - $after}] $index $d]
    }
    if {[lindex [lsort -real [lmap item $raw {expr {abs([lindex $item 0])}}]] end] < 0.75 * $vfs} {
        error "the runs give no steps at a full-scale level, so the settling is not known"
    }

    # The state gain is the one with which the table, read as the model
    # reads it, best fits every step, found by golden-section search.
    set low -0.5
    set high 2.0
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set iteration 0} {$iteration < 40} {incr iteration} {
        set left [expr {$high - $ratio * ($high - $low)}]
        set right [expr {$low + $ratio * ($high - $low)}]
        if {[settle_misfit $raw $left] <= [settle_misfit $raw $right]} {
            set high $right
        } else {
            set low $left
        }
    }
    set state_gain [expr {($low + $high) / 2.0}]
    set excess [lmap item $raw {
        lassign $item level before value index d
        list [expr {$level + $state_gain * $before}] $value $index $d
    }]
    set table [settle_table $excess]

    set misses [lmap item $excess {
        lassign $item effective value
        expr {$value - [table_value $table $effective 1]}
    }]
    set squares [tcl::mathop::+ {*}[lmap miss $misses {expr {$miss ** 2}}]]
    set worst [expr {abs([measure::worst_abs $misses])}]
    set resets [lmap row $rows {lindex [dict get $row u] 0}]
    return [dict create leak $leak leak_error $leak_error gain $gain offset $offset vfs $vfs step_kick $step_kick \
        state_gain $state_gain settle_points $table \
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
    puts $channel "# Column model parameters at corner $corner, written by model/extract.tcl"
    puts $channel "# from the block runs [join $runs {, }]."
    foreach name $extract::parameter_names {
        if {![dict exists $parameters $name]} {
            close $channel
            error "no value for $name"
        }
        puts $channel [format "%-13s %s" $name [format_values [dict get $parameters $name]]]
    }
    close $channel
}

proc extract::print_params {parameters} {
    foreach name {vfs int_gain int_leak int_offset settle_state int_reset comp_offset} {
        measure::figure param_$name [dict get $parameters $name] %.9g
    }
    foreach {name first second} {cds_points x y kick_points x kick droop_points x rate settle_points level excess} {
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

    set layout [rig_layout bench/model/rows.sp]
    spice::run bench/model/rows.sp [file join $folder rows] rows
    set table [measure::read_table [file join $folder rows rows.txt] {time pix az sin p1 p2 rst half q cds int}]
    set rows [rows $table $layout $threshold]
    set fit [fit_integrator $rows $full_scale]
    lassign [cds_tables $rows [dict get $fit step_kick] [dict get $fit gain]] held kicks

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
        cds_points   $held \
        kick_points  $kicks \
        droop_points $droop \
        int_gain     [dict get $fit gain] \
        int_leak     [dict get $fit leak] \
        int_offset   [dict get $fit offset] \
        settle_points [dict get $fit settle_points] \
        settle_state [dict get $fit state_gain] \
        int_reset    [dict get $fit reset] \
        comp_offset  $comp_offset]
    write_params [file join $folder model.params] $env(SIGNOFF_CORNER) \
        {bench/model/rows.sp bench/blocks/comparator.sp bench/ota_cds.sp} $parameters
    print_params $parameters
    measure::figure fit_steps [dict get $fit steps] %d
    measure::figure fit_leak_error [dict get $fit leak_error]
    measure::figure fit_step_kick_uv [expr {1e6 * [dict get $fit step_kick]}]
    measure::figure fit_residual_rms_uv [expr {1e6 * [dict get $fit residual_rms]}]
    measure::figure fit_residual_worst_uv [expr {1e6 * [dict get $fit residual_worst]}]
    return [file join $folder model.params]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh model/extract.tcl FOLDER (inside a sign-off command bench)"
        exit 2
    }
    if {[catch {extract::main [lindex $argv 0]} message]} {
        puts stderr "extract: $message"
        exit 1
    }
}
