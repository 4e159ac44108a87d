# ---------------------------------------------------------------- all.tcl
# Runs every tcltest suite and exits non-zero on any failure

package require tcltest 2
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv
set failed [runAllTests]
if {$failed || $::tcltest::numTests(Failed) > 0} {
    exit 1
}
