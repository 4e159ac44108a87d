# ---------------------------------------------------------------- model_agree.tcl
# Model against transistors on the three conv conversions

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]
source [file join $here agree.tcl]
source [file join $here spice_run.tcl]

set cycles      64
set conversions 3
set full_scale  0.5

proc fail {message} {
    puts stderr "model_agree: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set folder [file normalize $env(SIGNOFF_DIR)]
set threshold [expr {$env(SIGNOFF_VDD) / 2.0}]

# ---------------------------------------------------------------- model parameters

set extract [file join $here extract.tcl]
if {[catch {exec tclsh $extract $folder >@stdout 2>@stderr} message]} {
    fail "the extraction failed: $message"
}
set params [file join $folder model.params]
if {![file readable $params]} {
    fail "the extraction wrote no $params"
}
set params_source "the parameters that the block runs gave at $env(SIGNOFF_CORNER) ([file tail $params])"

# ---------------------------------------------------------------- transistors

if {[catch {spice::run bench/conv.sp $folder conv} message]} {
    fail $message
}

set needed {time pix clock az sin p1 done cdsp cdsn intp intn qr}
for {set bit 0} {$bit < 10} {incr bit} {
    lappend needed d$bit
}
if {[catch {
    set table [measure::read_table [file join $folder conv.txt] $needed]
    set results [measure::conversions $table $cycles $full_scale $threshold]
    if {[llength $results] != $conversions} {
        error "conv.txt holds [llength $results] conversions, not $conversions"
    }
    set replays {}
    foreach conversion $results {
        set data [agree::replay_data $table $conversion $cycles $threshold]
        set ones [tcl::mathop::+ {*}[dict get $data decisions]]
        if {$ones != [dict get $conversion count]} {
            error "the transistors counted [dict get $conversion count] in the conversion that ended at\
                [dict get $conversion done_time] s, but qr was 1 in $ones of its p2 phases"
        }
        lappend replays [dict merge $conversion $data]
    }
} message]} {
    fail $message
}

# ---------------------------------------------------------------- model

set replay [agree::write_replay [file join $folder replay.txt] $replays $cycles]
set compiled [file join $folder agree_tb.vvp]
set log [file join $folder agree_tb.log]
if {[catch {exec iverilog -g2012 -o $compiled bench/model/agree_tb.sv model/column_model.sv rtl/column_logic.sv \
        2>@stderr} message]} {
    fail "iverilog failed: $message"
}
if {[catch {exec vvp -n $compiled +params=$params +replay=$replay > $log 2>@1} message]} {
    fail "the model run failed (log $log): [lindex [split $message \n] 0]"
}
if {[catch {set models [agree::read_model $log $conversions $cycles]} message]} {
    fail $message
}

# ---------------------------------------------------------------- steps
# transistor and model steps, cycle by cycle

set channel [open [file join $folder agree_steps.txt] w]
puts $channel [format "%-10s %5s %8s %12s %12s %12s %12s" conversion cycle decision \
    u_tran_mv u_model_mv cds_tran_mv cds_model_mv]
set number 0
foreach data $replays model $models {
    incr number
    set decisions [linsert [dict get $data decisions] 0 -]
    for {set cycle 0} {$cycle <= $cycles} {incr cycle} {
        puts $channel [format "%-10d %5d %8s %12.4f %12.4f %12.4f %12.4f" $number $cycle [lindex $decisions $cycle] \
            [expr {1e3 * [lindex [dict get $data states] $cycle]}] [expr {1e3 * [lindex [dict get $model states] $cycle]}] \
            [expr {1e3 * [lindex [dict get $data held] $cycle]}] [expr {1e3 * [lindex [dict get $model samples] $cycle]}]]
    }
}
close $channel

# ---------------------------------------------------------------- figures

set netlist [spice::read_file $env(SIGNOFF_NETLIST)]
set extracted [lmap {line cell} [regexp -all -inline -line {^\* (\S+), extracted} $netlist] {set cell}]
set schematic [lmap cell [spice::subckt_names $netlist] {
    if {$cell in $extracted || [string match sky130_* $cell]} continue
    set cell
}]
set others [join [concat [lsort -unique $schematic] cds_amp column] {, }]
if {[llength $extracted]} {
    set views "the [join $extracted { and }] extracted and $others as schematics"
} else {
    set views "every cell as a schematic"
}
puts "The transistor figures come from bench/conv.sp at $env(SIGNOFF_CORNER) with $views."
puts "The model figures come from model/column_model.sv with $params_source, replaying the transistors' decisions."

set mismatches 0
foreach data $replays model $models {
    set u_tran [dict get $data final]
    set u_model [dict get $model final]
    measure::figure input_mv [expr {1e3 * ([dict get $data reset_level] - [dict get $data signal_level])}]
    measure::figure count [dict get $data count] %d
    measure::figure model_count [dict get $model count] %d
    measure::figure u_tran_mv [expr {1e3 * $u_tran}]
    measure::figure u_model_mv [expr {1e3 * $u_model}]
    measure::figure error_mv [expr {1e3 * ($u_model - $u_tran)}]
    measure::figure cds_tran_mv [expr {1e3 * [agree::mean [dict get $data held]]}]
    measure::figure cds_model_mv [expr {1e3 * [agree::mean [dict get $model samples]]}]
    if {[dict get $model count] != [dict get $data count]} {
        incr mismatches
    }
}
if {$mismatches} {
    fail "the model counted differently from the transistors in $mismatches of the $conversions conversions"
}
