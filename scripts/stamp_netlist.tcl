# ---------------------------------------------------------------- stamp_netlist.tcl
# Marks an xschem netlist as generated

lassign $argv raw source target
if {$target eq ""} {
    puts stderr "usage: tclsh stamp_netlist.tcl RAW_NETLIST SCHEMATIC TARGET"
    exit 2
}
if {![file readable $raw]} {
    puts stderr "stamp_netlist: no netlist $raw; xschem failed, see its log beside it"
    exit 1
}

set in [open $raw]
set text [read $in]
close $in
if {![regexp {(?m)^\.subckt } $text] || ![regexp {(?m)^\.ends} $text]} {
    puts stderr "stamp_netlist: $raw holds no subcircuit"
    exit 1
}

# Path lines hold absolute paths, which differ from clone to clone.
regsub -all {(?m)^\*\* s(ch|ym)_path: [^\n]*\n} $text "" text
set banner "* Generated from $source by xschem (make netlists). Edit the schematic, not this file.\n"
set out [open $target w]
puts -nonewline $out $banner$text
close $out
