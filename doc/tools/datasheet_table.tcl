# ---------------------------------------------------------------- datasheet_table.tcl
# Electrical characteristics table of the datasheet from a signoff run

namespace eval datasheet {
    variable corners {tt ss_cold ss_hot ff_hot}

    # Where each row's figure comes from. The column benches run the extracted
    # OTA and integrator with the other cells as schematics, and the model takes
    # its parameters from block runs on the same netlists.
    variable views {
        conversion       "transistors, extracted OTA and integrator"
        conversion_full  "transistors, extracted OTA and integrator"
        conversion_8mhz  "transistors, extracted OTA and integrator"
        ota_gain_cds     "transistors, extracted OTA"
        ota_gain_int     "transistors, extracted OTA and integrator"
        pm_cds_dm        "transistors, extracted OTA"
        pm_cds_cm        "transistors, extracted OTA"
        pm_int_dm        "transistors, extracted OTA and integrator"
        pm_int_cm        "transistors, extracted OTA and integrator"
        startup          "transistors, extracted OTA and integrator"
        offset           "transistors, extracted OTA and integrator, 24 seeds"
        noise            "transistors, .noise estimate, extracted OTA and integrator"
        power            "transistors, extracted OTA and integrator"
        model_agreement  "model against transistors, extracted OTA and integrator"
        inl              "model, parameters from block runs on the extracted OTA and integrator"
        inl_half         "model, parameters from block runs on the extracted OTA and integrator"
        logic_bench      "RTL and model in Icarus"
        logic_reset      "RTL in Icarus"
        flow_routed      "routed layout of the stock flow"
        flow_setup       "routed layout of the stock flow, slow and fast"
        flow_hold        "routed layout of the stock flow, slow and fast"
        cds_droop        "transistors, extracted OTA"
        cds_settle       "transistors, extracted OTA and integrator"
        cds_settle_cm    "transistors, extracted OTA and integrator"
    }
}

proc datasheet::read_lines {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return $lines
}

# The [[spec]] tables of the limits and the project's configuration: name,
# limits, unit and stretch flag, in file order.
proc datasheet::rows {paths} {
    set rows {}
    foreach path $paths {
        set current {}
        set inside 0
        foreach line [concat [read_lines $path] {[[end]]}] {
            if {[regexp {^\s*\[\[?([a-z]+)\]\]?} $line -> table]} {
                if {[dict exists $current name]} {
                    lappend rows $current
                }
                set current {}
                set inside [expr {$table eq "spec"}]
                continue
            }
            if {!$inside} {
                continue
            }
            if {[regexp {^\s*(name|unit)\s*=\s*"([^"]*)"} $line -> key value]} {
                dict set current $key $value
            } elseif {[regexp {^\s*(min|max)\s*=\s*(\S+)} $line -> key value]} {
                if {![string is double -strict $value]} {
                    error "$path: $key = $value is not a number"
                }
                dict set current $key $value
            } elseif {[regexp {^\s*stretch\s*=\s*true} $line]} {
                dict set current stretch 1
            } elseif {[regexp {^\s*statistic\s*=\s*"([^"]*)"} $line -> value]} {
                dict set current statistic $value
            }
        }
    }
    if {$rows eq {}} {
        error "no \[\[spec\]\] row in [join $paths {, }]"
    }
    return $rows
}

# values.csv of a signoff run: row, where, value, unit, netlist.
proc datasheet::values {path} {
    set values {}
    set lines [read_lines $path]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with the header of signoff's values.csv"
    }
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            error "$path: cannot read '$line'"
        }
        lassign $fields row where value
        dict lappend values $row [list $where $value]
    }
    return $values
}

# The figure of one row at one corner: the one farthest from the middle of
# its limits, or from zero where it has one bound only. A corner's variants
# (at = ..., samples) belong to it. A sigma row is given as the sigma of its
# samples.
proc datasheet::worst {row samples corner} {
    set mine {}
    foreach sample $samples {
        lassign $sample where value
        if {$where eq $corner || [string match ${corner}_* $where]} {
            lappend mine $value
        }
    }
    if {$mine eq {}} {
        return ""
    }
    if {[dict exists $row statistic] && [dict get $row statistic] eq "sigma"} {
        set mean [expr {[tcl::mathop::+ {*}$mine] / double([llength $mine])}]
        set sum 0.0
        foreach value $mine {
            set sum [expr {$sum + ($value - $mean) ** 2}]
        }
        return [expr {sqrt($sum / ([llength $mine] - 1))}]
    }
    if {[dict exists $row min] && [dict exists $row max]} {
        set middle [expr {([dict get $row min] + [dict get $row max]) / 2.0}]
    } elseif {[dict exists $row min]} {
        set middle Inf
    } else {
        set middle -Inf
    }
    set best [lindex $mine 0]
    foreach value $mine {
        if {$middle eq "Inf"} {
            if {$value < $best} { set best $value }
        } elseif {$middle eq "-Inf"} {
            if {$value > $best} { set best $value }
        } elseif {abs($value - $middle) > abs($best - $middle)} {
            set best $value
        }
    }
    return $best
}

proc datasheet::limit {row} {
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    if {[dict exists $row min] && [dict exists $row max]} {
        return "[dict get $row min] to [dict get $row max]$unit"
    }
    if {[dict exists $row min]} {
        return "at least [dict get $row min]$unit"
    }
    if {[dict exists $row max]} {
        return "at most [dict get $row max]$unit"
    }
    return ""
}

# Least and greatest value over the corners, each with the corner that gave
# it, and the typical figure (the worst at tt, or the sigma of tt's samples).
proc datasheet::spread {row samples} {
    variable corners
    set low ""
    set high ""
    foreach corner $corners {
        foreach sample $samples {
            lassign $sample where value
            if {$where ne $corner && ![string match ${corner}_* $where]} {
                continue
            }
            if {$low eq "" || $value < [lindex $low 0]} {
                set low [list $value $corner]
            }
            if {$high eq "" || $value > [lindex $high 0]} {
                set high [list $value $corner]
            }
        }
    }
    set sigma [expr {[dict exists $row statistic] && [dict get $row statistic] eq "sigma"}]
    if {$sigma} {
        return [list "" [worst $row $samples tt] ""]
    }
    return [list $low [worst $row $samples tt] $high]
}

proc datasheet::cell {figure {corner ""}} {
    if {$figure eq ""} {
        return "-"
    }
    if {$corner eq ""} {
        return [format %.4g $figure]
    }
    return "[format %.4g $figure] ($corner)"
}

proc datasheet::table {limits config csv run} {
    variable views
    set values [values $csv]
    set lines [list \
        ".. Written by doc/tools/datasheet_table.tcl from [file tail $csv] of $run." \
        "" \
        ".. list-table::" \
        "   :header-rows: 1" \
        "   :widths: 16 14 14 10 14 32" \
        "" \
        "   * - Row" \
        "     - Limit" \
        "     - Min (corner)" \
        "     - Typ (tt)" \
        "     - Max (corner)" \
        "     - View"]
    foreach row [rows [list $limits $config]] {
        set name [dict get $row name]
        if {![dict exists $values $name]} {
            set cells {"not run" "not run" "not run"}
        } else {
            lassign [spread $row [dict get $values $name]] low typical high
            set cells [list [cell {*}$low] [cell $typical] [cell {*}$high]]
        }
        set label $name
        if {[dict exists $row stretch]} {
            append label " (stretch)"
        }
        set view [expr {[dict exists $views $name] ? [dict get $views $name] : "not named"}]
        lappend lines "   * - $label" "     - [limit $row]"
        foreach value $cells {
            lappend lines "     - $value"
        }
        lappend lines "     - $view"
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file tail $argv0] eq "datasheet_table.tcl"} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh datasheet_table.tcl VALUES_CSV RUN_NAME OUT_RST"
        exit 2
    }
    lassign $argv csv run out
    if {[catch {datasheet::table signoff/akecds.limits.toml signoff/akecds.toml $csv $run} text]} {
        puts stderr "datasheet_table: $text"
        exit 1
    }
    set channel [open $out w]
    puts $channel $text
    close $channel
    puts "wrote $out"
}
