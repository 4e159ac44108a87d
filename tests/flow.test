# ---------------------------------------------------------------- flow.test
# Routing violations and corner slacks from the stock flow's reports

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow flow_report.tcl]

proc case {name} {
    return [file join $::root tests cases $name]
}

set corners {slow fast}

# ---------------------------------------------------------------- routing violations

test flow-1.1 {a clean route gives no violations} {
    flow_report::route_violations [case flow_drc_clean.rpt] [case flow_route_clean.json]
} 0

test flow-1.2 {each entry of the report is one violation} {
    flow_report::route_violations [case flow_drc_three.rpt] [case flow_route_three.json]
} 3

test flow-1.3 {an empty report with violations counted by the router fails} -body {
    flow_report::route_violations [case flow_drc_clean.rpt] [case flow_route_three.json]
} -returnCodes error -match glob -result {*holds 0 violations*counts 3}

test flow-1.4 {a missing report fails} -body {
    flow_report::route_violations [case flow_drc_absent.rpt] [case flow_route_clean.json]
} -returnCodes error -match glob -result {*no such report}

test flow-1.5 {a garbled entry fails} -body {
    flow_report::route_violations [case flow_drc_garbled.rpt] [case flow_route_three.json]
} -returnCodes error -match glob -result {*line 6: unexpected*}

test flow-1.6 {a report cut inside an entry fails} -body {
    flow_report::route_violations [case flow_drc_truncated.rpt] [case flow_route_three.json]
} -returnCodes error -match glob -result {*last entry has no box}

test flow-1.7 {metrics without the final count fail, whatever the iterations say} -body {
    flow_report::route_violations [case flow_drc_clean.rpt] [case flow_route_nometric.json]
} -returnCodes error -match glob -result {*no detailedroute__route__drc_errors}

test flow-1.8 {truncated metrics fail} -body {
    flow_report::route_violations [case flow_drc_clean.rpt] [case flow_route_truncated.json]
} -returnCodes error -match glob -result {*not JSON*}

test flow-1.9 {missing metrics fail} -body {
    flow_report::route_violations [case flow_drc_clean.rpt] [case flow_route_absent.json]
} -returnCodes error -match glob -result {*no such report}

# ---------------------------------------------------------------- corner slacks

test flow-2.1 {the slacks of a routed run, setup worst at slow and hold at fast} {
    flow_report::worst_slacks [case flow_corners_good.rpt] $corners
} {setup 18.521 hold 0.100}

test flow-2.2 {each corner alone} {
    flow_report::corner_slacks [case flow_corners_good.rpt] $corners
} {slow {setup 18.521 hold 0.329} fast {setup 20.998 hold 0.100}}

test flow-2.3 {the worst of the other corners and groups, slow first} {
    flow_report::worst_slacks [case flow_corners_slow_first.rpt] $corners
} {setup 11.402 hold -0.052}

test flow-2.4 {the worst of the other corners and groups, fast first} {
    flow_report::worst_slacks [case flow_corners_fast_first.rpt] $corners
} {setup 11.402 hold -0.052}

test flow-2.5 {a missing corner fails} -body {
    flow_report::worst_slacks [case flow_corners_one.rpt] $corners
} -returnCodes error -match glob -result {*no setup table for corner fast}

test flow-2.6 {a corner that was not asked for fails} -body {
    flow_report::worst_slacks [case flow_corners_good.rpt] {slow}
} -returnCodes error -match glob -result {*corner fast is not one of slow}

test flow-2.7 {a garbled slack fails} -body {
    flow_report::worst_slacks [case flow_corners_garbled.rpt] $corners
} -returnCodes error -match glob -result {*line 6: unexpected 'clk*18.5.21'}

test flow-2.8 {a report cut after a table header fails} -body {
    flow_report::worst_slacks [case flow_corners_truncated.rpt] $corners
} -returnCodes error -match glob -result {*hold table of fast has no rows}

test flow-2.9 {tables without the clock's group fail} -body {
    flow_report::worst_slacks [case flow_corners_noclk.rpt] $corners
} -returnCodes error -match glob -result {*setup table of slow has no clk group}

test flow-2.10 {a missing report fails} -body {
    flow_report::worst_slacks [case flow_corners_absent.rpt] $corners
} -returnCodes error -match glob -result {*no such report}

cleanupTests
