# ---------------------------------------------------------------- noise.tcl
# Integrated .noise runs and the column noise estimate

namespace eval noise {
    namespace export *
}

# ---------------------------------------------------------------- one .noise run
# ngspice's "print all" after a .noise with a summary gives onoise_total and
# each device's integrated output noise in V rms, followed by its parts. A MOS
# device reads onoise_total.m.PATH.MODEL with each part after one more dot, a
# resistor onoise_total_rNAME or onoise_total_r.PATH with _1overf and _thermal
# after it. The input-referred lines are skipped. Any other onoise line fails,
# so that no device is dropped unseen.

set noise::mos_parts {1overf id igb igd igs rbdb rbpb rbpd rbps rbsb rd rg rs}

proc noise::read_run {path} {
    if {![file readable $path]} {
        error "no noise run $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set total ""
    set totals [dict create]
    set flicker [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq "" || [regexp {^\s*inoise_total} $line]} {
            continue
        }
        if {![regexp {^\s*onoise_total(\S*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "$path line $number is not a noise entry: '$line'"
        }
        if {![string is double -strict $value] || [string match -nocase *n* $value] || $value < 0} {
            error "$path line $number: the noise of '$name' is '$value'"
        }
        if {$name eq ""} {
            set total $value
        } elseif {[regexp {^\.m\.(.+)\.m[^.]+$} $name -> device]} {
            dict set totals $device $value
        } elseif {[regexp {^\.m\.(.+)\.m[^.]+\.([^.]+)$} $name -> device part] && $part in $noise::mos_parts} {
            if {$part eq "1overf"} {
                dict set flicker $device $value
            }
        } elseif {[regexp {^_r\.?(.+)_(1overf|thermal)$} $name -> device part]} {
            if {$part eq "1overf"} {
                dict set flicker $device $value
            }
        } elseif {[regexp {^_r\.?(.+)$} $name -> device]} {
            dict set totals $device $value
        } else {
            error "$path line $number: unknown noise entry onoise_total$name"
        }
    }
    if {$total eq ""} {
        error "$path has no onoise_total"
    }
    if {![dict size $totals]} {
        error "$path holds no device"
    }

    # Each device's thermal power is its total less its flicker part. The
    # devices' totals must add up in power to the run's total.
    set sum 0.0
    set devices [dict create]
    dict for {device value} $totals {
        set part [expr {[dict exists $flicker $device] ? [dict get $flicker $device] : 0.0}]
        if {$part > $value * (1 + 1e-6)} {
            error "$path: the flicker part of $device exceeds its total"
        }
        dict set devices $device [expr {max(0.0, $value ** 2 - $part ** 2)}]
        set sum [expr {$sum + $value ** 2}]
    }
    if {abs($sum - $total ** 2) > 1e-3 * $total ** 2} {
        error "$path: the devices add up to [format %.4g [expr {sqrt($sum)}]] V rms, not the total of $total"
    }
    return $devices
}

proc noise::power {devices} {
    return [tcl::mathop::+ 0.0 {*}[dict values $devices]]
}

# The count largest devices as a list of name and power, largest first.
proc noise::largest {devices count} {
    set pairs [lsort -real -decreasing -index 1 -stride 2 $devices]
    return [lrange $pairs 0 [expr {2 * $count - 1}]]
}

# ---------------------------------------------------------------- estimate
# The held output carries r (vCin(az) - vCin(sin)) - vCf(az). Each integrator
# cycle adds a fresh sample of the mean Cs voltage at the end of p1 less that
# at the end of p2, so that term averages over the conversion. Each factor
# turns the power of one .noise output into its share at the line, through the
# CDS gain r. The transfer run reads vCin, whose r^2 the gain takes out again.
proc noise::factors {ratio cycles} {
    if {![string is double -strict $ratio] || $ratio <= 0} {
        error "the CDS gain Cin/Cf must be positive, not '$ratio'"
    }
    if {![string is integer -strict $cycles] || $cycles < 1} {
        error "a conversion has at least one cycle, not '$cycles'"
    }
    set gain [expr {double($ratio) ** 2}]
    return [dict create az [expr {1 / $gain}] transfer 1.0 \
        p1 [expr {1 / ($cycles * $gain)}] p2 [expr {1 / ($cycles * $gain)}]]
}

# Input-referred powers of the three terms, from the powers in V^2 of the four
# outputs.
proc noise::estimate {autozero transfer p1 p2 ratio cycles} {
    foreach value [list $autozero $transfer $p1 $p2] {
        if {![string is double -strict $value] || $value < 0} {
            error "a noise power must be a number of at least 0, not '$value'"
        }
    }
    set factor [factors $ratio $cycles]
    return [dict create \
        az [expr {[dict get $factor az] * $autozero}] \
        sin [expr {[dict get $factor transfer] * $transfer}] \
        integrator [expr {[dict get $factor p1] * $p1 + [dict get $factor p2] * $p2}]]
}

# ---------------------------------------------------------------- bench results
# The noise bench writes noise_STATE.txt for the states az, transfer, p1 and
# p2, and prints "noise_ratio R" and each state's common-mode errors of the CDS
# and integrator outputs in its log. Returns the three input-referred powers,
# the total in V rms, the CDS gain, the worst common-mode error, and each
# term's devices with their input-referred powers.
proc noise::bench {folder cycles limit_mv} {
    set log [file join $folder run.log]
    if {![file readable $log]} {
        error "no log $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel

    set ratios [regexp -all -inline -line {^\s*noise_ratio\s+(\S+)\s*$} $text]
    if {[llength $ratios] != 2} {
        error "$log gives [expr {[llength $ratios] / 2}] CDS gains, not one"
    }
    set ratio [lindex $ratios 1]

    set states {az transfer p1 p2}
    set errors {}
    foreach name {op_cm_error_mv op_int_cm_error_mv} {
        set values [measure::log_figures $log $name]
        if {[llength $values] != [llength $states]} {
            error "$log gives [llength $values] values of $name for [llength $states] states"
        }
        lappend errors {*}$values
    }
    set worst [measure::worst_abs $errors]
    if {abs($worst) > $limit_mv} {
        error "an operating point's output common mode is $worst mV from VCM, beyond $limit_mv mV"
    }

    foreach state $states {
        set devices($state) [read_run [file join $folder noise_$state.txt]]
        set power($state) [power $devices($state)]
    }
    set terms [estimate $power(az) $power(transfer) $power(p1) $power(p2) $ratio $cycles]
    set total [expr {sqrt([tcl::mathop::+ {*}[dict values $terms]])}]

    # each device's input-referred share of its term
    set factor [factors $ratio $cycles]
    set shares [dict create az {} sin {} integrator {}]
    foreach state $states term {az sin integrator integrator} {
        dict for {device value} $devices($state) {
            set scaled [expr {[dict get $factor $state] * $value}]
            if {[dict exists $shares $term $device]} {
                set scaled [expr {$scaled + [dict get $shares $term $device]}]
            }
            dict set shares $term $device $scaled
        }
    }
    return [dict create terms $terms total $total ratio $ratio cm_error_mv $worst shares $shares]
}
