# ---------------------------------------------------------------- model_inl.tcl
# INL of the column model with this corner's parameters

source [file join [file dirname [info script]] extract.tcl]
source [file join [file dirname [info script]] inl.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "model_inl: SIGNOFF_DIR is not set, so this is not a sign-off command bench"
    exit 2
}
set folder $env(SIGNOFF_DIR)
set rounds 5

# ---------------------------------------------------------------- sweep range
# One nominal LSB of the input, and a sweep from 16 codes below zero to 16
# above full scale, through the inverse of the measured CDS transfer.

proc sweep_range {params} {
    set channel [open $params]
    set text [read $channel]
    close $channel
    foreach name {vfs cds_points} {
        if {![regexp -line "^$name\\s+(.+)\$" $text -> values($name)]} {
            error "$params gives no $name"
        }
    }
    set points $values(cds_points)
    lassign [lrange $points 0 1] x0 y0
    lassign [lrange $points end-1 end] x1 y1
    set slope [expr {($y1 - $y0) / ($x1 - $x0)}]
    set vfs $values(vfs)
    set first [expr {$x0 + ($vfs * -16 / 1024.0 - $y0) / $slope}]
    set step [expr {$vfs / 1024.0 / $slope}]
    return [list $first $step 1057]
}

proc convert {levels} {
    global vvp params folder run
    incr run
    inl::convert_model $vvp $params [file join $folder inl] sweep$run $levels
}

if {[catch {
    set params [extract::main [file join $folder extract]]
    set start [clock milliseconds]
    set vvp [inl::compile [file join $folder inl]]
    set run 0
    set transitions [inl::search convert {*}[sweep_range $params] $rounds]
    set result [inl::linearity $transitions]
    inl::write_table [file join $folder inl_codes.txt] $transitions $result
    set elapsed [expr {([clock milliseconds] - $start) / 1000.0}]
} message]} {
    puts stderr "model_inl: $message"
    exit 1
}

# ---------------------------------------------------------------- figures
# inl_lsb is the largest magnitude of INL over codes 1 to 1023, against the
# endpoint line through the first and last code transitions.

puts "The parameters above come from block runs on the extracted OTA and integrator with every other block as a schematic."
puts "The figures below come from the column model in Icarus with those parameters, 1024-cycle conversions, every transition placed within 1/[expr {2 ** ($rounds + 1)}] LSB."
measure::figure inl_lsb [expr {abs([dict get $result inl_worst])}]
measure::figure inl_signed_lsb [dict get $result inl_worst]
measure::figure inl_code [dict get $result inl_code] %d
measure::figure dnl_lsb [expr {abs([dict get $result dnl_worst])}]
measure::figure lsb_uv [expr {1e6 * [dict get $result lsb]}]
measure::figure first_transition_uv [expr {1e6 * [dict get $result offset]}]
measure::figure model_conversions [expr {1057 + 1023 * $rounds}] %d
measure::figure model_elapsed_s $elapsed
