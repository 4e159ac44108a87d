# ---------------------------------------------------------------- spice_run.test
# Unit tests of the bench decks composed on the sign-off netlist

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model spice_run.tcl]
set cases [file join $root tests cases]

# ---------------------------------------------------------------- a small project
# A deck that includes a listed cell, a cell that is not listed and a bench
# file, and calls a standard cell that neither the deck nor the netlist holds.

set project [makeDirectory spice_project]
file mkdir [file join $project design] [file join $project bench]
makeFile ".subckt bias ibias vbl vdd vss\nr1 ibias vss 1k\n.ends" bias.spice [file join $project design]
makeFile ".subckt stage in out vdd vss\nxinv in vss vss vdd vdd out sky130_fd_sc_hd__inv_1\n.ends" stage.spice [file join $project design]
makeFile "vin in 0 0.9\n.param level=1" sources.spice [file join $project bench]
makeFile "* deck.sp: composed test deck
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include design/bias.spice
.include design/stage.spice
.include bench/sources.spice
.param vdd=1.8
.param vdd_half={vdd/2}
xbias ibias vbl vdd 0 bias
xstage in out vdd 0 stage
.model cosim d_cosim sim_args=\[\"\$ROOT/build/logic.vvp\"\]
.end" deck.sp [file join $project bench]
makeFile "* tt\n.param vdd=1.8" header.spice $project
makeFile ".subckt bias ibias vbl vdd vss\nr1 ibias vss 2k\n.ends" cells.spice $project

proc in_project {script} {
    global project env
    set here [pwd]
    set saved [array get env SIGNOFF_*]
    set env(SIGNOFF_HEADER) [file join $project header.spice]
    set env(SIGNOFF_NETLIST) [file join $project cells.spice]
    cd $project
    set status [catch {uplevel 1 $script} result options]
    cd $here
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    array set env $saved
    return -options $options $result
}

proc composed {} {
    in_project {
        spice::compose bench/deck.sp composed.sp
        spice::read_file composed.sp
    }
}

# ---------------------------------------------------------------- references into flat cells

set flat_netlist "* integrator, extracted by Magic
.subckt integrator in out vdd vss
X0 x1_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8
X1 out x1_cmfb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
.ends
* bias
.subckt bias ibias x1_cmfb vdd vss
r1 ibias vss 1k
.ends"

test flatten-extracted {a reference into the subcell of an extracted cell takes the flat name} -body {
    spice::flatten_references "xint in out\n+ vdd 0 integrator\nxh xint.x1.cmfb cm hold\nlet a = v(xint.x1.tail)" $flat_netlist
} -result "xint in out\n+ vdd 0 integrator\nxh xint.x1_cmfb cm hold\nlet a = v(xint.x1_tail)"

test flatten-untouched {a node of the cell itself, a node it lacks and a schematic cell's subcell stay} -body {
    spice::flatten_references "xint in out vdd 0 integrator\nxb a b vdd 0 bias\nxh xint.sum_p xint.x1.gone xb.x1.cmfb hold" $flat_netlist
} -result "xint in out vdd 0 integrator\nxb a b vdd 0 bias\nxh xint.sum_p xint.x1.gone xb.x1.cmfb hold"

test flatten-nothing-extracted {a netlist with no extracted cell leaves the deck as it is} -body {
    spice::flatten_references "xint in out vdd 0 integrator\nxh xint.x1.cmfb cm hold" ".subckt integrator in out vdd vss\nX1 out x1_cmfb vss vss n w=1 l=1\n.ends"
} -result "xint in out vdd 0 integrator\nxh xint.x1.cmfb cm hold"

# ---------------------------------------------------------------- compose

test compose-title {the title line stays first and the header and netlist follow} -body {
    lrange [split [composed] \n] 0 3
} -match glob -result {{* deck.sp: composed test deck} {* composed from bench/deck.sp*} {.include */header.spice} {.include */cells.spice}}

test compose-listed {a listed cell comes from the netlist, not from design/} -body {
    set text [composed]
    list [string match {*\* bias from the sign-off netlist*} $text] [string match {*r1 ibias vss 1k*} $text]
} -result {1 0}

test compose-inlined {an unlisted cell and a bench file are inlined} -body {
    set text [composed]
    list [string match {*.subckt stage in out vdd vss*} $text] [string match {*vin in 0 0.9*} $text]
} -result {1 1}

test compose-models {the deck's own .lib and vdd give way to the header} -body {
    set text [composed]
    list [regexp -line {^\.lib} $text] [regexp -line {^\.param vdd=1\.8$} $text] [regexp -line {^\.param vdd_half} $text]
} -result {0 0 1}

test compose-root {$ROOT becomes the project's folder} -body {
    set text [composed]
    list [string match "*\"$project/build/logic.vvp\"*" $text] [string match {*$ROOT*} $text]
} -result {1 0}

test compose-standard-cell {a standard cell that the deck calls comes from the kit} -body {
    regexp -line {^\.subckt sky130_fd_sc_hd__inv_1 } [composed]
} -result 1

test compose-missing-include {an include that does not exist fails} -setup {
    makeFile "* bad.sp: missing include\n.include design/nothing.spice\n.end" bad.sp [file join $project bench]
} -body {
    in_project {spice::compose bench/bad.sp composed.sp}
} -returnCodes error -match glob -result {bench/bad.sp includes design/nothing.spice, which does not exist}

test compose-no-header {without the sign-off header the deck has no models} -body {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    set status [catch {spice::compose [file join $project bench deck.sp] [file join $project composed.sp]} message]
    array set env $saved
    list $status $message
} -match glob -result {1 {SIGNOFF_HEADER is not set or not readable*}}

# ---------------------------------------------------------------- logs

test log-good {a whole log gives its CPU time under the run's name} -setup {
    set folder [makeDirectory spice_logs]
    file copy -force [file join $cases spice_good.log] [file join $folder tb_step.log]
} -body {
    spice::check_log [file join $folder tb_step.log]
} -output "tb_step_cpu_s = 8.87015\n" -result 8.87015

test log-error {an error line fails the run} -body {
    spice::check_log [file join $cases spice_error.log]
} -returnCodes error -match glob -result {*Error: no such vector v(outq)}

test log-truncated {a log cut off before its CPU time fails} -body {
    spice::check_log [file join $cases spice_truncated.log]
} -returnCodes error -match glob -result {*ends before its CPU time, so the run did not finish}

test log-garbled {a garbled CPU time fails} -body {
    spice::check_log [file join $cases spice_garbled.log]
} -returnCodes error -match glob -result {*the CPU time '8.8.7' is not a number}

test log-missing {a missing log fails} -body {
    spice::check_log [file join $cases no_such.log]
} -returnCodes error -match glob -result {no file *no_such.log}

# ---------------------------------------------------------------- runs
# A stand-in for ngspice prints a case log and exits with a chosen status.

set fake [makeDirectory spice_fake]
makeFile "#!/bin/sh\ncat \"\$FAKE_LOG\"\nexit \$FAKE_STATUS" ngspice $fake
file attributes [file join $fake ngspice] -permissions 0755

proc fake_run {log status} {
    global env fake cases
    set path $env(PATH)
    set env(PATH) "$fake:$path"
    set env(FAKE_LOG) [file join $cases $log]
    set env(FAKE_STATUS) $status
    set code [catch {in_project {spice::run bench/deck.sp [file join [pwd] run] fake}} result]
    set env(PATH) $path
    unset env(FAKE_LOG) env(FAKE_STATUS)
    list $code $result
}

test run-good {a run that finishes returns its log} -body {
    lassign [fake_run spice_good.log 0] code result
    list $code [file tail $result]
} -output "fake_cpu_s = 8.87015\n" -result {0 fake.log}

test run-exit {a non-zero exit fails the run} -body {
    fake_run spice_good.log 1
} -match glob -result {1 {ngspice failed on *fake.sp*}}

test run-truncated {a run whose log stops early fails though ngspice exits 0} -body {
    fake_run spice_truncated.log 0
} -match glob -result {1 {*ends before its CPU time*}}

cleanupTests
