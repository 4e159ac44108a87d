# ---------------------------------------------------------------- review.tcl
# Design-review runs outside CI, each on a copy of the tree

set usage "usage: tclsh scripts/review.tcl r1|r2|r3|r7 ?CORNERS?"
set known {tt ss_cold ss_hot ff_hot}
if {[llength $argv] ni {1 2} || [lindex $argv 0] ni {r1 r2 r3 r7}} {
    puts stderr $usage
    exit 2
}
set run [lindex $argv 0]
set corners [expr {[llength $argv] == 2 ? [lindex $argv 1] : $known}]
foreach corner $corners {
    if {$corner ni $known} {
        puts stderr "review: unknown corner '$corner', not one of $known"
        exit 2
    }
}
if {![llength $corners]} {
    puts stderr "review: no corner given"
    exit 2
}
set root [pwd]
set folder [file join $root build review $run]

# ---------------------------------------------------------------- helpers

proc copy_tree {target} {
    file delete -force $target
    file mkdir $target
    set files [split [string trim [exec git -C $::root ls-files --cached --others --exclude-standard]] \n]
    foreach name $files {
        file mkdir [file join $target [file dirname $name]]
        file copy -force [file join $::root $name] [file join $target $name]
    }
    exec make -C $target netlists rtl layout >@ stdout 2>@ stderr
}

proc edit {path from to} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "$path has no line '$from' to change"
    }
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
}

# Runs a bench in a tree and returns its output. A run that signoff reports
# as failed still returns, since some review runs must fail.
proc simulate {tree bench args} {
    set log [file join $tree sim_$bench.log]
    catch {exec -ignorestderr sh -c "cd $tree && signoff sim signoff/akecds.toml $bench $args > $log 2>&1"}
    set channel [open $log]
    set text [read $channel]
    close $channel
    return $text
}

proc values {text name} {
    regexp -all -inline "${name}=(\[-0-9.e+]+)(?:\\.\\.(\[-0-9.e+]+))?" $text
}

file mkdir $folder
set summary [open [file join [file dirname $folder] $run.txt] w]
proc report {line} {
    puts $line
    puts $::summary $line
}

# Keeps every line of a run's output that names a bench's figures or a row.
proc report_lines {text} {
    set kept 0
    foreach line [split $text \n] {
        if {[regexp {^(\S+ \S+.*: |row )} $line]} {
            report [string trim $line]
            incr kept
        }
    }
    if {$kept == 0} {
        report "no figures or rows in the run's output: [string trim $text]"
    }
}

# ---------------------------------------------------------------- runs

switch $run {
    r1 {
        # The comparator is skewed by -10, 0 and +10 mV at its input. The column
        # offset of each seed must not move with it.
        foreach skew {-10m 0 10m} {
            set tree [file join $folder skew_$skew]
            copy_tree $tree
            edit [file join $tree design column.spice] \
                "xcmp    intp intn p1 q qb vdd vss  comparator" \
                "vskew   intp intp_skew $skew\nxcmp    intp_skew intn p1 q qb vdd vss  comparator"
            report "skew $skew V:"
            report_lines [simulate $tree offset --corner tt --samples 4]
        }
    }
    r2 {
        # The input steps across one code at 5, 50 and 95 % of full scale at each
        # corner; the corners run side by side.
        set tree [file join $folder tree]
        copy_tree $tree
        report_lines [simulate $tree sweep --corner [join $corners ,]]
    }
    r3 {
        # Sample timing at the fast hot and slow cold corners, side by side.
        set tree [file join $folder tree]
        copy_tree $tree
        report_lines [simulate $tree conv --corner ff_hot,ss_cold]
    }
    r7 {
        # With the holding paths never closed, the loop benches must fail.
        set tree [file join $folder tree]
        copy_tree $tree
        foreach deck {ota_int ota_cds noise} {
            set path [file join $tree bench $deck.sp]
            set channel [open $path]
            set text [read $channel]
            close $channel
            regsub -all -line {^\s*alter r\.?\S*hold\S* = 1[mk]\s*$} $text "* holding path left open" text
            set channel [open $path w]
            puts -nonewline $channel $text
            close $channel
            set result [string trim [lindex [split [simulate $tree $deck --corner tt] \n] 0]]
            if {[regexp {gain_db=|pm_dm_deg=|input_uv=} $result] && ![regexp {exited with|gave no value|ngspice:} $result]} {
                report "$deck: DID NOT FAIL without its holding paths: $result"
            } else {
                report "$deck: failed without its holding paths, as it must: $result"
            }
        }
    }
}
close $summary
