# ---------------------------------------------------------------- logic_bench.tcl
# Logic bench and reset test in Icarus, with their figures

namespace eval logic_bench {}

# ---------------------------------------------------------------- figure reader
# Each name must be printed exactly once as a whole number, before the line
# that the bench prints last, so a run cut short gives no figure.

proc logic_bench::read_figures {path names} {
    if {![file isfile $path]} {
        error "$path: no such log"
    }
    set channel [open $path]
    set lines [split [read $channel] "\n"]
    close $channel

    set figures [dict create]
    set ended 0
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "end of run"} {
            set ended 1
            break
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> name value] || $name ni $names} {
            continue
        }
        if {[dict exists $figures $name]} {
            error "$path: $name is printed twice"
        }
        if {![regexp {^\d+$} $value]} {
            error "$path: $name is '$value', not a count"
        }
        dict set figures $name [scan $value %d]
    }
    if {!$ended} {
        error "$path: the run did not end"
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$path: no $name"
        }
    }
    return $figures
}

# ---------------------------------------------------------------- compile and run

proc logic_bench::run {command log} {
    if {[catch {exec {*}$command > $log 2>@1} message]} {
        error "[lindex $command 0] failed, see $log: $message"
    }
}

proc logic_bench::main {out} {
    set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    set logic [file join $root rtl column_logic.sv]
    set model [file join $root model column_model.sv]
    set params [file join $root tests cases model_ideal.params]
    file mkdir $out

    run [list iverilog -g2012 -o [file join $out logic_tb.vvp] \
            [file join $root tests logic logic_tb.sv] $model $logic] [file join $out logic_tb_compile.log]
    run [list vvp -n [file join $out logic_tb.vvp] +params=$params] [file join $out logic_tb.log]
    set bench [read_figures [file join $out logic_tb.log] {checks failures}]

    run [list iverilog -g2012 -o [file join $out reset_tb.vvp] \
            [file join $root tests logic reset_tb.sv] $logic] [file join $out reset_tb_compile.log]
    run [list vvp -n [file join $out reset_tb.vvp]] [file join $out reset_tb.log]
    set reset [read_figures [file join $out reset_tb.log] {checks unknown_outputs}]

    foreach {figures name} [list $bench checks $reset checks] {
        if {[dict get $figures $name] == 0} {
            error "a bench made no checks"
        }
    }
    if {[dict get $bench failures] > 0} {
        set channel [open [file join $out logic_tb.log]]
        set shown [lrange [lsearch -all -inline [split [read $channel] "\n"] FAIL*] 0 9]
        close $channel
        puts stderr [join $shown "\n"]
    }
    puts "failures = [dict get $bench failures]"
    puts "unknown_outputs = [dict get $reset unknown_outputs]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh logic_bench.tcl OUT_DIR"
        exit 2
    }
    if {[catch {logic_bench::main [lindex $argv 0]} message]} {
        puts stderr "logic_bench: $message"
        exit 1
    }
}
