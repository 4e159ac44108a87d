# ---------------------------------------------------------------- flow_report.tcl
# Routing violations and corner slacks from the stock flow's reports

package require json

namespace eval flow_report {}

proc flow_report::read_text {path} {
    if {![file isfile $path]} {
        error "$path: no such report"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# ---------------------------------------------------------------- detailed-routing violations
# The router's report holds one entry for each violation left, a type line
# followed by its sources and its box, and is empty once routing is clean.
# An empty file cannot be told from one never written, so the count must
# also equal the router's own metric.

proc flow_report::route_violations {drc_path metrics_path} {
    set entries 0
    set open_entry 0
    set number {-?[0-9]+(?:\.[0-9]+)?}
    set box "^bbox = \\($number, $number\\) - \\($number, $number\\) on Layer \\S+$"
    set line_number 0
    foreach line [split [read_text $drc_path] "\n"] {
        incr line_number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^violation type: \S} $line]} {
            if {$open_entry} {
                error "$drc_path line $line_number: the entry above has no box"
            }
            set open_entry 1
            incr entries
        } elseif {$open_entry && [regexp {^srcs:} $line]} {
            continue
        } elseif {$open_entry && [regexp $box $line]} {
            set open_entry 0
        } else {
            error "$drc_path line $line_number: unexpected '$line'"
        }
    }
    if {$open_entry} {
        error "$drc_path: the last entry has no box"
    }

    if {[catch {json::json2dict [read_text $metrics_path]} metrics]} {
        error "$metrics_path: not JSON: $metrics"
    }
    set key detailedroute__route__drc_errors
    if {![dict exists $metrics $key]} {
        error "$metrics_path: no $key"
    }
    set counted [dict get $metrics $key]
    if {![string is integer -strict $counted]} {
        error "$metrics_path: $key is '$counted'"
    }
    if {$counted != $entries} {
        error "$drc_path holds $entries violations and $metrics_path counts $counted"
    }
    return $entries
}

# ---------------------------------------------------------------- corner slacks
# The final report step writes, for each corner, a line 'corner NAME' and two
# tables of OpenSTA's worst slack by path group, under 'setup' (max paths)
# and 'hold' (min paths). Each table must hold the clock's group.

proc flow_report::corner_slacks {path corners {clock clk}} {
    set slacks [dict create]
    set corner ""
    set check ""
    set state corner
    set line_number 0
    foreach line [split [read_text $path] "\n"] {
        incr line_number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set where "$path line $line_number"
        if {[regexp {^corner (\S+)$} $line -> name]} {
            if {$state in {header rule}} {
                error "$where: the $check table of $corner has no rows"
            }
            if {[dict exists $slacks $name]} {
                error "$where: corner $name is given twice"
            }
            set corner $name
            set state check
            dict set slacks $corner [dict create]
        } elseif {$corner ne "" && $line in {setup hold} && $state in {check rows}} {
            if {[dict exists $slacks $corner $line]} {
                error "$where: the $line table of $corner is given twice"
            }
            set check $line
            set state header
            dict set slacks $corner $check [dict create]
        } elseif {$state eq "header" && [regexp {^Group\s+Slack$} $line]} {
            set state rule
        } elseif {$state eq "rule" && [regexp {^-+$} $line]} {
            set state rows
        } elseif {$state eq "rows" && [regexp {^(\S+)\s+(-?[0-9]+(?:\.[0-9]+)?)$} $line -> group value]} {
            if {[dict exists $slacks $corner $check $group]} {
                error "$where: group $group is given twice"
            }
            dict set slacks $corner $check $group $value
        } else {
            error "$where: unexpected '$line'"
        }
    }
    if {$state in {header rule}} {
        error "$path: the $check table of $corner has no rows"
    }

    set worst [dict create]
    foreach name $corners {
        foreach check {setup hold} {
            if {![dict exists $slacks $name $check]} {
                error "$path: no $check table for corner $name"
            }
            set groups [dict get $slacks $name $check]
            if {![dict exists $groups $clock]} {
                error "$path: the $check table of $name has no $clock group"
            }
            dict set worst $name $check [tcl::mathfunc::min {*}[dict values $groups]]
        }
    }
    foreach name [dict keys $slacks] {
        if {$name ni $corners} {
            error "$path: corner $name is not one of $corners"
        }
    }
    return $worst
}

# The worst of each check over the corners, as a dict of setup and hold.
proc flow_report::worst_slacks {path corners} {
    set slacks [corner_slacks $path $corners]
    set worst [dict create]
    foreach check {setup hold} {
        set values {}
        foreach name $corners {
            lappend values [dict get $slacks $name $check]
        }
        dict set worst $check [tcl::mathfunc::min {*}$values]
    }
    return $worst
}
