# ---------------------------------------------------------------- check_convert.tcl
# Argument check for make convert

lassign $argv input cycles
set usage "usage: make convert INPUT_MV=<line step in mV, full scale 500> \[CYCLES=1024|256|64|16\]"

if {$input eq ""} {
    puts stderr "make convert: INPUT_MV is missing\n$usage"
    exit 2
}
if {![string is double -strict $input] || [string match -nocase *n* $input]} {
    puts stderr "make convert: INPUT_MV='$input' is not a number of millivolts\n$usage"
    exit 2
}
if {abs($input) > 1000} {
    puts stderr "make convert: INPUT_MV=$input lies beyond the line's 1 V swing\n$usage"
    exit 2
}
if {$cycles ni {1024 256 64 16}} {
    puts stderr "make convert: CYCLES='$cycles' is not one of 1024, 256, 64, 16\n$usage"
    exit 2
}
