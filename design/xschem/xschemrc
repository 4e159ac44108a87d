# ---------------------------------------------------------------- xschemrc
# akecds cell library on top of the SKY130 kit's set-up

source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
set netlist_dir [pwd]/build/xschem

# Every cell is netlisted on its own, so a parent must not copy its children.
set xschem_libs [list {/design/xschem/[^/]+\.sym$}]
