# ---------------------------------------------------------------- measure.tcl
# Waveform and AC measurements for the column benches

namespace eval measure {
    namespace export *
}

# ---------------------------------------------------------------- tables
# A table is a dict from column name to a list of numbers. ngspice's wrdata
# writes a complex vector as two columns of one name, which are read as
# NAME.re and NAME.im.

proc measure::read_table {path {needed {}}} {
    if {![file readable $path]} {
        error "no table $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 3} {
        error "$path holds [llength $lines] lines, too few for a waveform"
    }

    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set names {}
    for {set column 0} {$column < [llength $header]} {incr column} {
        set name [lindex $header $column]
        if {[lindex $header $column+1] eq $name} {
            lappend names $name.re $name.im
            incr column
        } else {
            lappend names $name
        }
    }

    set table [dict create]
    foreach name $names {
        dict set table $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "$path line $row has [llength $fields] fields, not [llength $names]"
        }
        foreach name $names field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field] || [string match -nocase *inf* $field]} {
                error "$path line $row: '$field' is not a number"
            }
            dict lappend table $name $field
        }
    }

    set scale [lindex $names 0]
    set previous -Inf
    foreach value [dict get $table $scale] {
        if {$value < $previous} {
            error "$path: $scale runs backwards at $value"
        }
        set previous $value
    }
    foreach name $needed {
        if {![dict exists $table $name]} {
            error "$path has no column $name (has: $names)"
        }
    }
    return $table
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "no column $name"
    }
    return [dict get $table $name]
}

# Every value printed as "name = value" in a log, in order.
proc measure::log_figures {path name} {
    if {![file readable $path]} {
        error "no log $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set values {}
    foreach {line value} [regexp -all -inline -line "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S*)\\s*\$" $text] {
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "$path: $name = '$value' is not a number"
        }
        lappend values $value
    }
    return $values
}

# ---------------------------------------------------------------- edges and values

proc measure::crossings {times values level direction} {
    if {$direction ni {rise fall both}} {
        error "direction is rise, fall or both, not $direction"
    }
    set found {}
    set last_time [lindex $times 0]
    set last_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set rising [expr {$last_value < $level && $value >= $level}]
        set falling [expr {$last_value > $level && $value <= $level}]
        if {($rising && $direction ne "fall") || ($falling && $direction ne "rise")} {
            set share [expr {($level - $last_value) / double($value - $last_value)}]
            lappend found [expr {$last_time + $share * ($time - $last_time)}]
        }
        set last_time $time
        set last_value $value
    }
    return $found
}

proc measure::value_at {times values time} {
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$time < $first || $time > $last} {
        error "time $time lies outside the waveform ($first to $last)"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set time_low [lindex $times $low]
    set time_high [lindex $times $high]
    set value_low [lindex $values $low]
    if {$time_high == $time_low} {
        return $value_low
    }
    set share [expr {($time - $time_low) / double($time_high - $time_low)}]
    return [expr {$value_low + $share * ([lindex $values $high] - $value_low)}]
}

proc measure::last_before {edges time} {
    set found ""
    foreach edge $edges {
        if {$edge < $time} {
            set found $edge
        }
    }
    if {$found eq ""} {
        error "no edge before $time"
    }
    return $found
}

proc measure::nearest_gap {edges time} {
    set gap Inf
    foreach edge $edges {
        set gap [expr {min($gap, abs($time - $edge))}]
    }
    return $gap
}

# ---------------------------------------------------------------- worst cases

proc measure::worst_abs {values} {
    if {![llength $values]} {
        error "no values to pick the worst of"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

proc measure::smallest {values} {
    if {![llength $values]} {
        error "no values to pick the smallest of"
    }
    return [tcl::mathfunc::min {*}$values]
}

# ---------------------------------------------------------------- conversions
# Each rising edge of done closes one conversion. Its CDS samples are the last
# falling edges of az and sin before it, and its count is read halfway through
# the done pulse. The line is read lead seconds before each sampling edge,
# because the switch gates kick it as they move.

proc measure::conversions {table cycles full_scale threshold {lead 2e-9}} {
    set time [column $table time]
    set done_rise [crossings $time [column $table done] $threshold rise]
    set done_fall [crossings $time [column $table done] $threshold fall]
    set az_fall [crossings $time [column $table az] $threshold fall]
    set sin_fall [crossings $time [column $table sin] $threshold fall]
    set pix [column $table pix]

    set results {}
    foreach rise $done_rise {
        set fall ""
        foreach edge $done_fall {
            if {$edge > $rise} {
                set fall $edge
                break
            }
        }
        if {$fall eq ""} {
            error "done rose at $rise and never fell"
        }
        set read_time [expr {($rise + $fall) / 2.0}]
        set count 0
        for {set bit 0} {$bit < 10} {incr bit} {
            if {[value_at $time [column $table d$bit] $read_time] > $threshold} {
                incr count [expr {1 << $bit}]
            }
        }
        set az_time [last_before $az_fall $rise]
        set sin_time [last_before $sin_fall $rise]
        if {$sin_time < $az_time} {
            error "sin fell before az in the conversion that ended at $rise"
        }
        set reset_level [value_at $time $pix [expr {$az_time - $lead}]]
        set signal_level [value_at $time $pix [expr {$sin_time - $lead}]]
        set ideal [expr {$cycles * ($reset_level - $signal_level) / $full_scale}]
        lappend results [dict create count $count ideal $ideal error [expr {$count - $ideal}] \
            reset_level $reset_level signal_level $signal_level az_time $az_time sin_time $sin_time done_time $rise]
    }
    return $results
}

# Margins of each sampling edge from the last pixel edge before it and from the
# nearest edge of p1.
proc measure::sample_timing {table conversion threshold} {
    set time [column $table time]
    set reset_fall [crossings $time [column $table rowrst] $threshold fall]
    set transfer_fall [crossings $time [column $table rowtx] $threshold fall]
    set p1_edges [crossings $time [column $table p1] $threshold both]
    set az_time [dict get $conversion az_time]
    set sin_time [dict get $conversion sin_time]
    return [dict create \
        reset_to_az [expr {$az_time - [last_before $reset_fall $az_time]}] \
        transfer_to_sin [expr {$sin_time - [last_before $transfer_fall $sin_time]}] \
        p1_to_sample [expr {min([nearest_gap $p1_edges $az_time], [nearest_gap $p1_edges $sin_time])}]]
}

# ---------------------------------------------------------------- settling
# The residual of a settling waveform at its last sample is its value there
# less the level that it tends to. That level is extrapolated from three
# samples one clock period apart, on the assumption that the waveform
# approaches it as one exponential over those two periods, so that the ratio of
# the two steps is exp(-period/tau) and lies between 0 and 1. The samples lie at
# one clock phase, so ripple at the clock rate, such as that of the
# free-running CMFB, cancels in the steps.
#
# Two steps within floor are the simulator's own resolution, and the waveform
# is taken as settled, with its last step as the residual. Two steps that give
# no ratio between 0 and 1 show a turn or a second mode. The residual is then
# bounded by taking the last step to decay by slowest each period, the slowest
# decay assumed for the column. Its slowest loop is the common mode, whose
# error falls by 0.7 to 0.83 a cycle in the conversion benches.
proc measure::exponential_residual {times values sample_times {floor 2e-6} {slowest 0.8}} {
    if {[llength $sample_times] != 3} {
        error "three sample times are needed, not [llength $sample_times]"
    }
    lassign [lmap time $sample_times {value_at $times $values $time}] two one now
    set last_step [expr {$now - $one}]
    set step_before [expr {$one - $two}]
    if {abs($last_step) <= $floor && abs($step_before) <= $floor} {
        return [dict create residual $last_step ratio 0.0 level $now]
    }
    set ratio [expr {$step_before == 0 ? Inf : $last_step / $step_before}]
    if {$ratio <= 0 || $ratio >= 1} {
        set ratio $slowest
    }
    set residual [expr {-$last_step * $ratio / (1 - $ratio)}]
    return [dict create residual $residual ratio $ratio level [expr {$now - $residual}]]
}

# The time at which a falling edge of a piecewise-linear source starts: the
# last time point before its crossing at which it has not yet fallen. ngspice
# places a time point there, so the waveforms need no interpolation.
proc measure::fall_start {times values crossing} {
    if {[lindex $times 1] >= $crossing} {
        error "no time point before the edge at $crossing"
    }
    set index 0
    set high [expr {[llength $times] - 1}]
    while {$high - $index > 1} {
        set middle [expr {($index + $high) / 2}]
        if {[lindex $times $middle] < $crossing} {
            set index $middle
        } else {
            set high $middle
        }
    }
    while {$index > 0 && [lindex $values $index] < [lindex $values $index-1]} {
        incr index -1
    }
    return [lindex $times $index]
}

# Settling of the differential CDS output at the az and sin edges of one
# conversion, and the error of its common mode from VCM there. Each edge is
# read where the bench clock starts to fall before the switch moves, and one
# and two clock periods earlier.
proc measure::sampling_settling {table conversion threshold} {
    set time [column $table time]
    set clock [column $table clock]
    set positive [column $table cdsp]
    set negative [column $table cdsn]
    set reference [column $table vcm]
    set clock_fall [crossings $time $clock $threshold fall]
    set differential [lmap p $positive n $negative {expr {$p - $n}}]
    set result [dict create]
    foreach edge_name {az sin} {
        set edge [dict get $conversion ${edge_name}_time]
        set falls {}
        foreach fall $clock_fall {
            if {$fall < $edge} {
                lappend falls $fall
            }
        }
        if {[llength $falls] < 3} {
            error "fewer than three clock edges before the $edge_name edge at $edge"
        }
        set samples [lmap fall [lrange $falls end-2 end] {fall_start $time $clock $fall}]
        set settling [exponential_residual $time $differential $samples]
        set at [lindex $samples end]
        dict set result settle_$edge_name [dict get $settling residual]
        dict set result ratio_$edge_name [dict get $settling ratio]
        dict set result cm_$edge_name [expr {([value_at $time $positive $at] + [value_at $time $negative $at]) / 2.0 \
            - [value_at $time $reference $at]}]
    }
    return $result
}

# Worst residual and worst common-mode error over the edges of several
# conversions, each picked by magnitude with its sign.
proc measure::worst_settling {settlings} {
    set residuals {}
    set common_modes {}
    foreach settling $settlings {
        foreach edge {az sin} {
            lappend residuals [dict get $settling settle_$edge]
            lappend common_modes [dict get $settling cm_$edge]
        }
    }
    return [dict create residual [worst_abs $residuals] cm [worst_abs $common_modes]]
}

# The last of the sample times at which the values lie more than band from the
# reference, or the first sample time if none does. A value still outside at
# the last sample has not settled.
proc measure::last_outside {times values references sample_times band} {
    if {![llength $sample_times]} {
        error "no sample times"
    }
    set last [lindex $sample_times 0]
    set outside 0
    foreach time $sample_times {
        set error [expr {[value_at $times $values $time] - [value_at $times $references $time]}]
        set outside [expr {abs($error) > $band}]
        if {$outside} {
            set last $time
        }
    }
    if {$outside} {
        error "still [format %.1f [expr {1e3 * $error}]] mV off at the end of the run"
    }
    return $last
}

# ---------------------------------------------------------------- offset
# From the preset, (N + 1) x = VFS (count + 1/2) + (Cint/Cs) u[N], which holds
# whatever the comparator decided, so it is blind to the comparator offset.

proc measure::input_offset {count final_state cycles full_scale capacitor_ratio} {
    if {$cycles < 1} {
        error "a conversion has at least one cycle"
    }
    return [expr {($full_scale * ($count + 0.5) + $capacitor_ratio * $final_state) / ($cycles + 1.0)}]
}

# The comparator threshold lies above every state that gave a 0 and below every
# state that gave a 1. Returns the bracket's low and high ends.
proc measure::threshold_bracket {states decisions} {
    if {[llength $states] != [llength $decisions] || ![llength $states]} {
        error "states and decisions must be equal, non-empty lists"
    }
    set low -Inf
    set high Inf
    foreach state $states decision $decisions {
        if {$decision} {
            set high [expr {min($high, $state)}]
        } else {
            set low [expr {max($low, $state)}]
        }
    }
    if {$low == -Inf || $high == Inf} {
        error "the decisions were all [lindex $decisions 0], so they bound the threshold on one side only"
    }
    if {$low > $high} {
        error "the decisions contradict each other: a 0 at $low and a 1 at $high"
    }
    return [list $low $high]
}

# ---------------------------------------------------------------- loop gain
# gain and phase of a complex response, and the phase margin where the loop
# gain first falls through 0 dB.

proc measure::magnitude_db {real imaginary} {
    set magnitude [expr {hypot($real, $imaginary)}]
    if {$magnitude == 0} {
        error "zero response"
    }
    return [expr {20.0 * log10($magnitude)}]
}

proc measure::phase_deg {real imaginary} {
    return [expr {atan2($imaginary, $real) * 180.0 / acos(-1)}]
}

# Phases unwrapped from the first point, which must lie within 90 degrees of 0.
proc measure::unwrapped_phase {reals imaginaries} {
    set phases {}
    set previous ""
    foreach real $reals imaginary $imaginaries {
        set phase [phase_deg $real $imaginary]
        if {$previous ne ""} {
            while {$phase - $previous > 180} {
                set phase [expr {$phase - 360}]
            }
            while {$phase - $previous < -180} {
                set phase [expr {$phase + 360}]
            }
        } elseif {abs($phase) > 90} {
            error "the loop gain starts at $phase degrees: its sign is inverted"
        }
        lappend phases $phase
        set previous $phase
    }
    return $phases
}

proc measure::loop_margin {frequencies reals imaginaries} {
    set gains {}
    foreach real $reals imaginary $imaginaries {
        lappend gains [magnitude_db $real $imaginary]
    }
    set phases [unwrapped_phase $reals $imaginaries]
    if {[lindex $gains 0] <= 0} {
        error "the loop gain is below 0 dB at the lowest frequency"
    }
    set count [llength $frequencies]
    for {set index 1} {$index < $count} {incr index} {
        set gain [lindex $gains $index]
        if {$gain <= 0} {
            set before [expr {$index - 1}]
            set gain_before [lindex $gains $before]
            set share [expr {$gain_before / ($gain_before - $gain)}]
            set log_low [expr {log10([lindex $frequencies $before])}]
            set log_high [expr {log10([lindex $frequencies $index])}]
            set crossing [expr {10 ** ($log_low + $share * ($log_high - $log_low))}]
            set phase_low [lindex $phases $before]
            set phase [expr {$phase_low + $share * ([lindex $phases $index] - $phase_low)}]
            return [dict create dc_gain_db [lindex $gains 0] unity_hz $crossing phase_margin_deg [expr {180.0 + $phase}]]
        }
    }
    error "the loop gain never falls through 0 dB below [lindex $frequencies end] Hz"
}

# ---------------------------------------------------------------- return ratio
# Complex numbers are {real imaginary} pairs.

proc measure::c_sub {x y} {
    lassign $x a b
    lassign $y c d
    return [list [expr {$a - $c}] [expr {$b - $d}]]
}

proc measure::c_mul {x y} {
    lassign $x a b
    lassign $y c d
    return [list [expr {$a * $c - $b * $d}] [expr {$a * $d + $b * $c}]]
}

proc measure::c_div {x y} {
    lassign $x a b
    lassign $y c d
    set norm [expr {double($c) * $c + double($d) * $d}]
    if {$norm == 0} {
        error "division by a zero response"
    }
    return [list [expr {($a * $c + $b * $d) / $norm}] [expr {($b * $c - $a * $d) / $norm}]]
}

# Two unit current injections, one at the amplifier's input node s and one at
# its output node o, give the node voltages (s1, o1) and (s2, o2). Their
# inverse is the two-node admittance matrix [[a b] [c d]]. Its non-reciprocal
# part b - c is the amplifier's transadmittance, and the return ratio is that
# transadmittance times the passive transfer from o back to s.
proc measure::return_ratio {s1 o1 s2 o2} {
    set determinant [c_sub [c_mul $s1 $o2] [c_mul $s2 $o1]]
    set a [c_div $o2 $determinant]
    set b [c_div [c_sub {0 0} $s2] $determinant]
    set c [c_div [c_sub {0 0} $o1] $determinant]
    set d [c_div $s1 $determinant]
    set passive [c_sub [c_mul $a $d] [c_mul $b $b]]
    return [c_div [c_mul [c_sub $b $c] $b] $passive]
}

# Gain, unity frequency and both margins of each state's injection table
# loop_STATE.txt (columns s1 o1 s2 o2 for the differential loop, s3 o3 s4 o4
# for the common-mode loop). The deck prints op_cm_error_mv once per state, in
# order, and a common mode more than limit_mv from VCM fails.
proc measure::loop_states {folder states limit_mv} {
    set errors [log_figures [file join $folder run.log] op_cm_error_mv]
    if {[llength $errors] != [llength $states]} {
        error "run.log gives [llength $errors] operating points for [llength $states] states"
    }
    foreach state $states error $errors {
        if {abs($error) > $limit_mv} {
            error "the output common mode of state $state is $error mV from VCM, beyond $limit_mv mV"
        }
    }
    set columns {frequency}
    foreach name {s1 o1 s2 o2 s3 o3 s4 o4} {
        lappend columns $name.re $name.im
    }
    set results [dict create]
    foreach state $states {
        set table [read_table [file join $folder loop_$state.txt] $columns]
        set frequencies [dict get $table frequency]
        foreach loop {dm cm} first {1 3} {
            set second [expr {$first + 1}]
            set reals {}
            set imaginaries {}
            for {set index 0} {$index < [llength $frequencies]} {incr index} {
                set ratio [return_ratio {*}[lmap name [list s$first o$first s$second o$second] {
                    list [lindex [dict get $table $name.re] $index] [lindex [dict get $table $name.im] $index]
                }]]
                lappend reals [lindex $ratio 0]
                lappend imaginaries [lindex $ratio 1]
            }
            set margin [loop_margin $frequencies $reals $imaginaries]
            dict set results $state pm_$loop [dict get $margin phase_margin_deg]
            dict set results $state unity_$loop [dict get $margin unity_hz]
        }
        set gain [c_div [list [lindex [dict get $table o1.re] 0] [lindex [dict get $table o1.im] 0]] \
            [list [lindex [dict get $table s1.re] 0] [lindex [dict get $table s1.im] 0]]]
        dict set results $state gain_db [magnitude_db {*}$gain]
    }
    return $results
}

# The gain figure leaves out the states in which the amplifier's inputs are
# tied to its outputs, where the ratio is the feedback switch's and not the
# amplifier's.
proc measure::print_loops {results {gain_states {}}} {
    set states [dict keys $results]
    if {![llength $gain_states]} {
        set gain_states $states
    }
    foreach state $states {
        figure gain_db_$state [dict get $results $state gain_db]
        figure pm_dm_deg_$state [dict get $results $state pm_dm]
        figure pm_cm_deg_$state [dict get $results $state pm_cm]
        figure unity_mhz_$state [expr {[dict get $results $state unity_dm] / 1e6}]
    }
    figure gain_db [smallest [lmap state $gain_states {dict get $results $state gain_db}]]
    figure pm_dm_deg [smallest [lmap state $states {dict get $results $state pm_dm}]]
    figure pm_cm_deg [smallest [lmap state $states {dict get $results $state pm_cm}]]
}

# Least-squares slope of values against times.
proc measure::slope {times values} {
    set count [llength $times]
    if {$count < 2 || $count != [llength $values]} {
        error "a slope needs two or more equal-length samples"
    }
    set mean_time [expr {[tcl::mathop::+ {*}$times] / double($count)}]
    set mean_value [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set covariance 0.0
    set variance 0.0
    foreach time $times value $values {
        set covariance [expr {$covariance + ($time - $mean_time) * ($value - $mean_value)}]
        set variance [expr {$variance + ($time - $mean_time) ** 2}]
    }
    if {$variance == 0} {
        error "all samples are at one time"
    }
    return [expr {$covariance / $variance}]
}

# ---------------------------------------------------------------- hold droop
# A leak out of a summing node raises the output on its side at i/Cf, and a
# leak out of an input plate does the same through Cin/Cf, less the share of
# the plate's own parasitic capacitance. The leak file holds the currents that
# the holding paths supply in a hold state, as "isp I isn I iap I ian I". The
# result is the change of outp - outn over the hold.
proc measure::hold_droop {path cf share hold} {
    set channel [open $path]
    set text [string trim [read $channel]]
    close $channel
    if {[llength $text] != 8} {
        error "$path: expected isp, isn, iap and ian with their currents, read '$text'"
    }
    foreach {name value} $text {
        if {$name ni {isp isn iap ian} || ![string is double -strict $value]} {
            error "$path: unreadable entry '$name $value'"
        }
        set current($name) $value
    }
    foreach name {isp isn iap ian} {
        if {![info exists current($name)]} {
            error "$path: no $name"
        }
    }
    if {$cf <= 0 || $share < 0 || $share > 1} {
        error "Cf must be positive and the plate share within 0 to 1"
    }
    set differential [expr {($current(isp) + $share * $current(iap)) - ($current(isn) + $share * $current(ian))}]
    return [expr {$differential * $hold / $cf}]
}

# ---------------------------------------------------------------- printing

proc measure::figure {name value {format %.6g}} {
    puts "$name = [format $format $value]"
}
