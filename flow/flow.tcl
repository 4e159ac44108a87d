# ---------------------------------------------------------------- flow.tcl
# Column logic through the stock OpenROAD flow on sky130hd

source [file join [file dirname [file normalize [info script]]] flow_report.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh flow.tcl WORK_DIR"
    exit 2
}
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        puts stderr "flow: $name does not name a folder"
        exit 2
    }
}

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file normalize [lindex $argv 0]]
set design sky130hd/column_logic/base
set corners {slow fast}

# ---------------------------------------------------------------- stock flow
# Every run starts from synthesis, because the stock flow does not remake a
# step when only the configuration changed.

foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}
file mkdir $work
set env(TMPDIR) /tmp
set log [file join $work flow.log]
set started [clock milliseconds]
if {[catch {exec make -C $work -f [file join $env(FLOW_HOME) Makefile] \
                DESIGN_CONFIG=[file join $root flow config.mk] > $log 2>@1} message]} {
    puts stderr "flow: the stock flow failed, see $log: $message"
    exit 1
}
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
puts [format "flow run time: %.0f s elapsed" $seconds]

# ---------------------------------------------------------------- figures

if {[catch {
    set violations [flow_report::route_violations \
        [file join $work reports $design 5_route_drc.rpt] [file join $work logs $design 5_2_route.json]]
    set worst [flow_report::worst_slacks [file join $work reports $design 6_corners.rpt] $corners]
} message]} {
    puts stderr "flow: $message"
    exit 1
}
puts "route_violations = $violations"
puts "setup_slack_ns = [dict get $worst setup]"
puts "hold_slack_ns = [dict get $worst hold]"
