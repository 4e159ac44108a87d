# ---------------------------------------------------------------- spice_run.tcl
# Bench decks run inside a command bench on the sign-off netlist

namespace eval spice {
    namespace export compose run
}

# ---------------------------------------------------------------- deck text
# A command bench gets the corner's models in SIGNOFF_HEADER and the listed
# cells, extracted where drawn, in SIGNOFF_NETLIST. A bench deck written for
# signoff sim is turned into a deck that stands on those two files: its .lib
# and its own .param vdd give way to the header, an include of a listed cell is
# dropped, other includes are inlined with the same rule, and the standard
# cells that the deck names beyond the netlist's come from the kit.

proc spice::read_file {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spice::subckt_names {text} {
    set names {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            lappend names [string tolower $name]
        }
    }
    return $names
}

proc spice::inline {path listed root depth} {
    if {$depth > 8} {
        error "includes nest deeper than 8 at $path"
    }
    set folder [file dirname $path]
    set lines {}
    foreach line [split [read_file $path] \n] {
        if {[regexp -nocase {^\s*\.lib\s} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*\.param\s+vdd\s*=\s*\S+\s*$} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> included]} {
            set target [file join $folder $included]
            if {![file exists $target]} {
                set target [file join $root $included]
            }
            if {![file exists $target]} {
                error "$path includes $included, which does not exist"
            }
            set name [string tolower [file rootname [file tail $target]]]
            if {[file tail [file dirname [file normalize $target]]] eq "design" && $name in $listed} {
                lappend lines "* $name from the sign-off netlist"
                continue
            }
            lappend lines "* ---- $included" [inline $target $listed $root [expr {$depth + 1}]]
            continue
        }
        lappend lines [string map [list {$ROOT} $root] $line]
    }
    return [join $lines \n]
}

# Names of the subcircuits that X lines call, continuation lines joined.
proc spice::called {text} {
    regsub -all {\n\+} $text { } joined
    set names {}
    foreach line [split $joined \n] {
        if {![regexp -nocase {^\s*x} $line]} {
            continue
        }
        set model {}
        foreach field [regexp -all -inline {\S+} $line] {
            if {[string first = $field] >= 0} {
                break
            }
            set model $field
        }
        lappend names [string tolower $model]
    }
    return [lsort -unique $names]
}

proc spice::standard_cells {names defined} {
    global env
    set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set library [file join $pdk sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set wanted {}
    foreach name $names {
        if {[string match sky130_fd_sc_hd__* $name] && $name ni $defined} {
            lappend wanted $name
        }
    }
    if {$wanted eq {}} {
        return {}
    }
    set blocks {}
    set keep 0
    foreach line [split [read_file $library] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set keep [expr {[string tolower $name] in $wanted}]
            if {$keep} {
                set wanted [lsearch -all -inline -not -exact $wanted [string tolower $name]]
            }
        }
        if {$keep} {
            lappend blocks $line
        }
        if {$keep && [regexp -nocase {^\s*\.ends} $line]} {
            set keep 0
        }
    }
    if {$wanted ne {}} {
        error "the kit's standard cells hold no [join $wanted {, }]"
    }
    return [join $blocks \n]
}

# An extracted cell is flat, so a node of its subcell (x1.cmfb) is named
# x1_cmfb in it. Every node name of each extracted subcircuit that holds an
# underscore, by cell.
proc spice::flat_nodes {netlist} {
    set nodes {}
    set cell ""
    set extracted {}
    foreach line [split $netlist \n] {
        if {[regexp {^\* (\S+), extracted} $line -> name]} {
            lappend extracted [string tolower $name]
        }
    }
    regsub -all {\n\+} $netlist { } joined
    foreach line [split $joined \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set cell [expr {[string tolower $name] in $extracted ? [string tolower $name] : ""}]
            continue
        }
        if {[regexp -nocase {^\s*\.ends} $line]} {
            set cell ""
            continue
        }
        if {$cell eq "" || ![regexp -nocase {^\s*[xcrm]} $line]} {
            continue
        }
        foreach field [lrange [regexp -all -inline {\S+} $line] 1 end] {
            if {[string first = $field] >= 0} {
                break
            }
            if {[string first _ $field] >= 0} {
                dict set nodes $cell [string tolower $field] 1
            }
        }
    }
    return $nodes
}

# A deck names nodes inside a subcell by the schematic's hierarchy
# (xint.x1.cmfb). Where the instance is of an extracted cell whose flat
# netlist holds the joined name, the reference becomes xint.x1_cmfb, as
# signoff writes its own decks; otherwise a holding path would hang on a
# node that does not exist.
proc spice::flatten_references {body netlist} {
    set nodes [flat_nodes $netlist]
    if {![dict size $nodes]} {
        return $body
    }
    set instances {}
    regsub -all {\n\+} $body { } joined
    foreach line [split $joined \n] {
        if {![regexp -nocase {^\s*(x\S*)} $line -> instance]} {
            continue
        }
        set model ""
        foreach field [regexp -all -inline {\S+} $line] {
            if {[string first = $field] >= 0} {
                break
            }
            set model [string tolower $field]
        }
        if {[dict exists $nodes $model]} {
            dict set instances [string tolower $instance] $model
        }
    }
    set result ""
    set start 0
    foreach {whole instance inner} [regexp -all -inline -indices {\m(x\w*)\.((?:\w+\.)+\w+)} $body] {
        set name [string tolower [string range $body {*}$instance]]
        set path [string range $body {*}$inner]
        if {![dict exists $instances $name]} {
            continue
        }
        set flat [string map {. _} $path]
        if {![dict exists $nodes [dict get $instances $name] [string tolower $flat]]} {
            continue
        }
        append result [string range $body $start [expr {[lindex $inner 0] - 1}]] $flat
        set start [expr {[lindex $inner 1] + 1}]
    }
    append result [string range $body $start end]
    return $result
}

proc spice::compose {deck out} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)] || ![file readable $env($name)]} {
            error "$name is not set or not readable, so $deck has no models or cells"
        }
    }
    set root [pwd]
    set netlist [read_file $env(SIGNOFF_NETLIST)]
    set listed [subckt_names $netlist]

    set lines [split [read_file $deck] \n]
    set title [lindex $lines 0]
    set body [inline $deck $listed $root 0]
    set body [join [lrange [split $body \n] 1 end] \n]
    set body [flatten_references $body $netlist]
    set cells [standard_cells [concat [called $body] [called $netlist]] [concat $listed [subckt_names $body]]]

    set channel [open $out w]
    puts $channel $title
    puts $channel "* composed from $deck on the sign-off netlist"
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    if {$cells ne {}} {
        puts $channel $cells
    }
    puts $channel $body
    close $channel
    return $out
}

# ---------------------------------------------------------------- run
# ngspice runs in the deck's folder. A run fails on a non-zero exit, an error
# line in its log, or a log that stops before the CPU time that every bench's
# rusage prints last. The CPU time is printed with the run's name.

proc spice::run {deck folder name} {
    file mkdir $folder
    set composed [compose $deck [file join $folder $name.sp]]
    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp > $name.log 2>@1} message]
    cd $here
    if {$status} {
        error "ngspice failed on $composed: [lindex [split $message \n] 0] (log $log)"
    }
    check_log $log
    return $log
}

proc spice::check_log {log} {
    set text [read_file $log]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y} $line] || [regexp {simulation\(s\) aborted|Timestep too small} $line]} {
            error "$log: $line"
        }
    }
    if {![regexp {Total analysis time \(seconds\) = (\S+)} $text -> seconds]} {
        error "$log ends before its CPU time, so the run did not finish"
    }
    if {![string is double -strict $seconds] || [string match -nocase *n* $seconds]} {
        error "$log: the CPU time '$seconds' is not a number"
    }
    puts "[file rootname [file tail $log]]_cpu_s = $seconds"
    return $seconds
}
