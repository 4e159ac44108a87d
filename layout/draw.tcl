# ---------------------------------------------------------------- draw.tcl
# OTA and integrator layout, painted in Magic

# ---------------------------------------------------------------- OTA sizes
# Finger width and length in um, fingers per unit and units per device, as
# in the schematic. The folding sources, the CMFB sinks, their references
# and the tail follow a change of their unit count here alone.

#   group      kind      width  length  fingers  units
set sizes {
    input      nfetlvt   7.5    2       4        1
    pcascode   pfetlvt   8      1       2        1
    ncascode   nfet      4      1       1        1
    fold       pfet      1.5    6       1        14
    tail       nfet      2      8       1        20
    cmfb       nfet      1      4       1        4
    rfold      pfet      1.5    6       1        2
    rpcascode  pfetlvt   7      1       1        1
    rncascode  nfet      0.9    1       1        1
    rcmfb      nfet      1      4       1        2
    nswitch    nfet      0.42   0.15    1        1
    pswitch    pfetlvt   0.42   0.35    1        1
}

#   device  group      drain       gate   source
set devices {
    M1      input      foldn       inp    tail
    M2      input      foldp       inn    tail
    M3      pcascode   outn        vcp    foldn
    M4      pcascode   outp        vcp    foldp
    M5      ncascode   outn        vcn    sinkn
    M6      ncascode   outp        vcn    sinkp
    M7      fold       foldn       vbp    vdd
    M23     fold       foldp       vbp    vdd
    M39     tail       tail        vbn    vss
    M61     cmfb       sinkn       cmfb   vss
    M66     cmfb       sinkp       cmfb   vss
    M87     rfold      cmref_fold  vbp    vdd
    M88     rpcascode  cmref       vcp    cmref_fold
    M89     rncascode  cmref       vcn    cmref_sink
    M91     rcmfb      cmref_sink  cmref  vss
    M71     nswitch    rpt         c1     vcm
    M73     nswitch    rpb         c1     cmref
    M75     nswitch    rnt         c1     vcm
    M77     nswitch    rnb         c1     cmref
    M79     nswitch    rpt         c2     outp
    M81     nswitch    rpb         c2     cmfb
    M83     nswitch    rnt         c2     outn
    M85     nswitch    rnb         c2     cmfb
    M72     pswitch    rpt         c1b    vcm
    M74     pswitch    rpb         c1b    cmref
    M76     pswitch    rnt         c1b    vcm
    M78     pswitch    rnb         c1b    cmref
    M80     pswitch    rpt         c2b    outp
    M82     pswitch    rpb         c2b    cmfb
    M84     pswitch    rnt         c2b    outn
    M86     pswitch    rnb         c2b    cmfb
}

#   capacitor  side  top    bottom  (um)
set ota_mims {
    C3         9     rpt    rpb
    C1         9     cmfb   outp
    C10        7     cmref  vss
    C2         9     cmfb   outn
    C4         9     rnt    rnb
}

# ---------------------------------------------------------------- integrator sizes
# Side of a capacitor unit, and kind, width and length of the switches (um)

set unit_cap 11
set nswitch  {nfetlvt 1 0.35}
set pswitch  {pfetlvt 2 0.35}

set output [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $output

# ---------------------------------------------------------------- geometry
# Coordinates are in um on the 5 nm grid. While mirror holds an x value,
# every shape is reflected about it.

set mirror ""
set lengths [dict create]
set landings [dict create]

proc grid {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$::mirror ne ""} {
        set x1 [expr {2.0 * $::mirror - $x1}]
        set x2 [expr {2.0 * $::mirror - $x2}]
    }
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A Manhattan wire between two points, covering both ends, whose length is
# booked against its net.
proc wire {net layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$x1 != $x2 && $y1 != $y2} {
        error "wire of $net on $layer is not Manhattan"
    }
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    set length [expr {abs($x2 - $x1) + abs($y2 - $y1)}]
    if {[dict exists $::lengths $net]} {
        set length [expr {$length + [dict get $::lengths $net]}]
    }
    dict set ::lengths $net $length
}

# ---------------------------------------------------------------- vias
# Each via brings its own landing on both layers, sized for the enclosure
# and minimum area rules of a via that stands alone.

proc via {name x y} {
    switch $name {
        mcon {
            square li $x $y 0.17
            rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
            square mcon $x $y 0.17
        }
        via1 {
            rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
            rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
            square m2c $x $y 0.26
        }
        via2 {
            square m2 $x $y 0.37
            square m3 $x $y 0.37
            square m3c $x $y 0.28
        }
        via3 {
            square m3 $x $y 0.5
            square m4 $x $y 0.5
            square via3 $x $y 0.32
        }
        via4 {
            square m4 $x $y 1.6
            square m5 $x $y 1.6
            square via4 $x $y 1.18
        }
        default {
            error "no via $name"
        }
    }
}

proc vias {x y from to} {
    set layers {li m1 m2 m3 m4 m5}
    set low [lsearch $layers $from]
    set high [lsearch $layers $to]
    if {$low < 0 || $high < 0} {
        error "no vias from $from to $to"
    }
    if {$low > $high} {
        lassign [list $high $low] low high
    }
    for {set level $low} {$level < $high} {incr level} {
        via [lindex {mcon via1 via2 via3 via4} $level] $x $y
    }
}

# A label on metal at x y, made a port unless it names an inner net
proc pin {name layer x y {inner 0}} {
    if {$::mirror ne ""} {
        set x [expr {2.0 * $::mirror - $x}]
    }
    box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $name c $layer
    if {!$inner} {
        port make
    }
}

# ---------------------------------------------------------------- taps and MIM units

# A tap strip along y, strapped in li and tied to its track only at its two
# ends, so that straps in m1 may cross it.
proc tap {kind x1 x2 y} {
    if {$kind eq "p"} {
        lassign {psd psc vss} diff contact net
    } else {
        lassign {nsd nsc vdd} diff contact net
    }
    rect $diff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.165}] [expr {$x2 - 0.04}] [expr {$y + 0.165}]
    foreach x [list [expr {$x1 + 0.3}] [expr {$x2 - 0.3}]] {
        via mcon $x $y
        via via1 $x $y
        land $net $y $x
    }
}

# One unit with its capacitor's lower left corner at x y. The bottom plate
# is the m3 around it, and the top plate is reached in m4 over all of it.
proc mim {x y width length} {
    rect m3 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + $width + 0.14}] [expr {$y + $length + 0.14}]
    rect mimcap $x $y [expr {$x + $width}] [expr {$y + $length}]
    rect mimcc [expr {$x + 0.3}] [expr {$y + 0.3}] [expr {$x + $width - 0.3}] [expr {$y + $length - 0.3}]
    rect m4 [expr {$x + 0.25}] [expr {$y + 0.25}] [expr {$x + $width - 0.25}] [expr {$y + $length - 0.25}]
}

# ---------------------------------------------------------------- device rows
# A finger is {device width length gate terminal terminal}. Neighbours of
# one size share a diffusion region where they share a net, and the row
# breaks where they do not. The dummy at each end has all its terminals on
# the dummy net. It shares the end region where that region is on the same
# net, and stands on a diffusion of its own elsewhere.

# Whether the finger at index, which starts an island, is turned round.
# The run of fingers of its size on its two nets should end on a net that
# the next finger shares, else start on the dummy net, else start on the
# source, so that an even run keeps its drains inside.
proc orientation {fingers index dummy} {
    lassign [lindex $fingers $index] device width length gate first second
    set pair [lsort [list $first $second]]
    set end $index
    while {$end < [llength $fingers]} {
        lassign [lindex $fingers $end] - run_width run_length - run_first run_second
        if {[list $run_width $run_length] ne [list $width $length] || [lsort [list $run_first $run_second]] ne $pair} {
            break
        }
        incr end
    }
    set next {}
    if {$end < [llength $fingers] && [lrange [lindex $fingers $end] 1 2] eq [list $width $length]} {
        set next [lrange [lindex $fingers $end] 4 5]
    }
    set odd [expr {($end - $index) % 2}]
    set scores {}
    foreach {start other} [list $first $second $second $first] {
        set last [expr {$odd ? $other : $start}]
        lappend scores [expr {4 * ($last in $next) + 2 * ($start eq $dummy) + ($start eq $second)}]
    }
    return [expr {[lindex $scores 1] > [lindex $scores 0]}]
}

proc islands {fingers dummy} {
    set result {}
    set regions {}
    set count [llength $fingers]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $fingers $index] device width length gate first second
        set last [lindex $regions end]
        if {[llength $regions] && [list $width $length] eq $size && $last in [list $first $second]} {
            if {$last eq $second} {
                lassign [list $second $first] first second
            }
        } else {
            if {[llength $regions]} {
                lappend result [list {*}$size $regions $gates]
            }
            if {[orientation $fingers $index [expr {[llength $result] ? "" : $dummy}]]} {
                lassign [list $second $first] first second
            }
            set regions [list $first]
            set gates {}
            set size [list $width $length]
        }
        lappend gates $gate
        lappend regions $second
    }
    lappend result [list {*}$size $regions $gates]
    if {$dummy eq ""} {
        return $result
    }

    lassign [lindex $result 0] width length regions gates
    if {[lindex $regions 0] eq $dummy} {
        lset result 0 [list $width $length [linsert $regions 0 $dummy] [linsert $gates 0 $dummy]]
    } else {
        set result [linsert $result 0 [list $width $length [list $dummy $dummy] [list $dummy]]]
    }
    lassign [lindex $result end] width length regions gates
    if {[lindex $regions end] eq $dummy} {
        lset result end [list $width $length [linsert $regions end $dummy] [linsert $gates end $dummy]]
    } else {
        lappend result [list $width $length [list $dummy $dummy] [list $dummy]]
    }
    return $result
}

proc row_width {gap fingers dummy} {
    set islands [islands $fingers $dummy]
    set total [expr {0.3 * ([llength $islands] - 1)}]
    foreach island $islands {
        lassign $island width length regions gates
        set count [llength $gates]
        set total [expr {$total + ($count + 1) * $gap + $count * $length}]
    }
    return $total
}

proc land {net y x} {
    dict lappend ::landings $net [list $y $x]
}

# An m1 strap from a terminal spanning low to high, carried on to its track,
# where a via lands it.
proc strap {net x low high tracks} {
    if {![dict exists $tracks $net]} {
        error "no track for $net"
    }
    set track [dict get $tracks $net]
    rect m1 [expr {$x - 0.115}] [expr {min($low, $track)}] [expr {$x + 0.115}] [expr {max($high, $track)}]
    via via1 $x $track
    land $net $track $x
}

# Draws the fingers from x with their diffusion bottom at y. tracks maps
# each net to its track, above or below the row.
proc row {kind gap x y fingers dummy tracks} {
    switch $kind {
        nfet     {lassign {ndiff nfet ndc} diff gate_type contact}
        nfetlvt  {lassign {ndiff nfetlvt ndc} diff gate_type contact}
        pfet     {lassign {pdiff pfet pdc} diff gate_type contact}
        pfetlvt  {lassign {pdiff pfetlvt pdc} diff gate_type contact}
        default  {error "no device kind $kind"}
    }
    foreach island [islands $fingers $dummy] {
        lassign $island width length regions gates
        set top [expr {$y + $width}]
        set count [llength $gates]
        set end [expr {$x + ($count + 1) * $gap + $count * $length}]
        rect $diff $x $y $end $top

        # gates, with a contact head on the side of their track
        for {set index 0} {$index < $count} {incr index} {
            set net [lindex $gates $index]
            set left [expr {$x + ($index + 1) * $gap + $index * $length}]
            set right [expr {$left + $length}]
            set center [expr {($left + $right) / 2.0}]
            rect poly $left [expr {$y - 0.13}] $right [expr {$top + 0.13}]
            rect $gate_type $left $y $right $top
            if {[dict get $tracks $net] > $y} {
                lassign [list $top 1] edge sign
            } else {
                lassign [list $y -1] edge sign
            }
            rect poly $left $edge $right [expr {$edge + $sign * 0.49}]
            if {$length < 0.33} {
                rect poly [expr {$center - 0.165}] [expr {$edge + $sign * 0.15}] [expr {$center + 0.165}] [expr {$edge + $sign * 0.49}]
            }
            rect pc [expr {$center - 0.085}] [expr {$edge + $sign * 0.24}] [expr {$center + 0.085}] [expr {$edge + $sign * 0.41}]
            rect li [expr {$center - 0.085}] [expr {$edge + $sign * 0.16}] [expr {$center + 0.085}] [expr {$edge + $sign * 0.6}]
            set pad [expr {$edge + $sign * 0.325}]
            via mcon $center $pad
            strap $net $center $pad $pad $tracks
        }

        # diffusion regions, contacted over their whole width
        for {set index 0} {$index <= $count} {incr index} {
            set center [expr {$x + $index * ($gap + $length) + $gap / 2.0}]
            rect $contact [expr {$center - 0.085}] [expr {$y + 0.06}] [expr {$center + 0.085}] [expr {$top - 0.06}]
            rect li [expr {$center - 0.085}] [expr {$y - 0.02}] [expr {$center + 0.085}] [expr {$top + 0.02}]
            rect mcon [expr {$center - 0.085}] [expr {$y + 0.06}] [expr {$center + 0.085}] [expr {$top - 0.06}]
            strap [lindex $regions $index] $center $y $top $tracks
        }
        set x [expr {$end + 0.3}]
    }
}

# ---------------------------------------------------------------- stacks of rows
# Items are stacked upwards from y between x1 and x2, each row centred, and
# the height of the stack's top is returned. A row item is
#   row KIND GAP FINGERS DUMMY BELOW ABOVE
# with its track nets listed nearest first. Each row has tracks of its own,
# so that straps from two rows never meet. Other items are tap strips, an
# nwell over the rest of the stack, a MIM row strapped to tracks above it,
# and plain space.

set pitch 0.8

proc stack {x1 x2 y items} {
    set well ""
    foreach item $items {
        switch [lindex $item 0] {
            space {
                set y [expr {$y + [lindex $item 1]}]
            }
            tap {
                tap [lindex $item 1] [expr {$x1 - 0.9}] [expr {$x2 + 0.9}] [expr {$y + 0.4}]
                set y [expr {$y + 0.8}]
            }
            well {
                set well $y
            }
            row {
                lassign $item - kind gap fingers dummy below above
                set tracks [dict create]
                set count [llength $below]
                for {set index 0} {$index < $count} {incr index} {
                    dict set tracks [lindex $below $index] [expr {$y + ($count - $index - 0.5) * $::pitch}]
                }
                set bottom [expr {$y + $count * $::pitch + 0.45}]
                set height [tcl::mathfunc::max {*}[lmap finger $fingers {lindex $finger 1}]]
                set top [expr {$bottom + $height}]
                for {set index 0} {$index < [llength $above]} {incr index} {
                    dict set tracks [lindex $above $index] [expr {$top + 0.8 + $index * $::pitch}]
                }
                set width [row_width $gap $fingers $dummy]
                row $kind $gap [expr {($x1 + $x2 - $width) / 2.0}] $bottom $fingers $dummy $tracks
                set y [expr {$top + 0.45 + [llength $above] * $::pitch}]
            }
            mims {
                lassign $item - units above
                set y [mim_row $x1 $x2 $y $units $above]
            }
            default {
                error "no stack item [lindex $item 0]"
            }
        }
    }
    if {$well ne ""} {
        rect nwell [expr {$x1 - 1.4}] [expr {$well - 0.2}] [expr {$x2 + 1.4}] [expr {$y + 0.5}]
    }
    return $y
}

# MIM units side by side, centred, each with an m3 tab from its bottom plate
# and an m4 tab from its top plate up to the tracks of their nets. The first
# track clears every capacitor by the 1.34 um that unrelated m3 needs.
proc mim_row {x1 x2 y units above} {
    set width [expr {-2.5}]
    foreach {name side top bottom} $units {
        set width [expr {$width + $side + 2.5}]
    }
    set highest 0
    foreach {name side top bottom} $units {
        set highest [expr {max($highest, $side)}]
    }
    set base [expr {$y + 0.3}]
    set first [expr {$base + $highest + 1.8}]
    set tracks [dict create]
    for {set index 0} {$index < [llength $above]} {incr index} {
        dict set tracks [lindex $above $index] [expr {$first + $index * $::pitch}]
    }
    set x [expr {($x1 + $x2 - $width) / 2.0}]
    foreach {name side top bottom} $units {
        mim $x $base $side $side
        set plate [expr {$base + $side}]
        set track [dict get $tracks $bottom]
        rect m3 [expr {$x + 0.5}] $plate [expr {$x + 1.0}] [expr {$track + 0.2}]
        via via2 [expr {$x + 0.75}] $track
        land $bottom $track [expr {$x + 0.75}]
        set track [dict get $tracks $top]
        set tab [expr {$x + $side - 0.75}]
        rect m4 [expr {$tab - 0.25}] [expr {$plate - 0.5}] [expr {$tab + 0.25}] $track
        vias $tab $track m4 m2
        land $top $track $tab
        set x [expr {$x + $side + 2.5}]
    }
    return [expr {$first + ([llength $above] - 0.5) * $::pitch}]
}

# ---------------------------------------------------------------- tracks and trunks
# The landings of a net at one height are joined by an m2 track, which runs
# on to the net's trunk where it has one. A trunk is an m3 line through its
# tracks, stretched to any heights that ports need. The landings are used up.

proc tracks {trunks reach} {
    set spans [dict create]
    set extents [dict create]
    dict for {net landings} $::landings {
        set heights [lsort -real -unique [lmap landing $landings {lindex $landing 0}]]
        if {[llength $heights] > 1 && ![dict exists $trunks $net]} {
            error "$net lies on [llength $heights] tracks and has no trunk"
        }
        foreach height $heights {
            set xs {}
            foreach landing $landings {
                if {[lindex $landing 0] == $height} {
                    lappend xs [lindex $landing 1]
                }
            }
            if {[dict exists $trunks $net]} {
                set trunk [dict get $trunks $net]
                lappend xs $trunk
                via via2 $trunk $height
                dict lappend spans $net $height
            }
            rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$height - 0.16}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$height + 0.16}]
        }
    }
    dict for {net x} $trunks {
        set heights [expr {[dict exists $spans $net] ? [dict get $spans $net] : {}}]
        if {[dict exists $reach $net]} {
            lappend heights {*}[dict get $reach $net]
        }
        if {[llength $heights] < 2} {
            error "trunk $net reaches [llength $heights] height"
        }
        set low [tcl::mathfunc::min {*}$heights]
        set high [tcl::mathfunc::max {*}$heights]
        rect m3 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
        dict set extents $net [list $x $low $high]
    }
    set ::landings [dict create]
    return $extents
}

# ---------------------------------------------------------------- interdigitation

proc fingers {device} {
    lassign [dict get $::connections $device] group drain gate source
    lassign [dict get $::groups $group] kind width length count units
    return [lrepeat $count [list $device $width $length $gate $drain $source]]
}

proc units {group} {
    return [lindex [dict get $::groups $group] 4]
}

# Units of one finger are interleaved in pairs, so that neighbours share
# their source region.
proc step {group} {
    return [expr {[lindex [dict get $::groups $group] 3] % 2 ? 2 : 1}]
}

proc kind {device} {
    return [lindex [dict get $::groups [lindex [dict get $::connections $device] 0]] 0]
}

# Two devices in a row that reads the same from both ends, so that their
# centroids meet in its middle. The first half alternates groups of step
# units, starting with first, and odd units and centre go in the middle.
proc palindrome {first first_count second second_count step centre} {
    set half {}
    set left [list [expr {$first_count / 2}] [expr {$second_count / 2}]]
    set turn 0
    while {[lindex $left 0] + [lindex $left 1] > 0} {
        set device [lindex [list $first $second] $turn]
        set take [expr {min($step, [lindex $left $turn])}]
        lappend half {*}[lrepeat $take $device]
        lset left $turn [expr {[lindex $left $turn] - $take}]
        set turn [expr {1 - $turn}]
    }
    set middle $centre
    if {$first_count % 2} { lappend middle $first }
    if {$second_count % 2} { lappend middle $second }
    return [concat $half $middle [lreverse $half]]
}

proc row_fingers {devices} {
    set result {}
    foreach device $devices {
        lappend result {*}[fingers $device]
    }
    return $result
}

# ---------------------------------------------------------------- tables

set groups [dict create]
foreach {group kind width length count units} $sizes {
    dict set groups $group [list $kind $width $length $count $units]
}
set connections [dict create]
foreach {device group drain gate source} $devices {
    dict set connections $device [list $group $drain $gate $source]
}


# Splits count into parts as evenly as possible, the larger parts in the
# middle.
proc shares {count parts} {
    set result [lrepeat $parts [expr {$count / $parts}]]
    set order [lsort -real -indices [lmap index [lsearch -all $result *] {expr {abs($index - ($parts - 1) / 2.0)}}]]
    foreach index [lrange $order 0 [expr {$count % $parts - 1}]] {
        lset result $index [expr {[lindex $result $index] + 1}]
    }
    return $result
}

# ---------------------------------------------------------------- OTA
# Rows from the bottom: the tail, the CMFB sinks, the input quad, the NMOS
# cascodes with the CMFB switches, the CMFB capacitors, then in the nwell
# the PMOS switches with the PMOS cascodes, and the folding sources. Each
# cascode shares a row with switches so that the output trunks stay short
# and two rows of dummies are saved.

load ota

set fold_rows 4
set fold [shares [units fold] $fold_rows]
set fold_reference [shares [units rfold] $fold_rows]
set fold_items {}
set fold_width 0

# The fold nets trade track places from row to row, so that each lies next
# to an n tap line as often as the other.
for {set index 0} {$index < $fold_rows} {incr index} {
    set count [lindex $fold $index]
    set centre [lrepeat [lindex $fold_reference $index] M87]
    if {$index % 2} {
        set units [palindrome M23 $count M7 $count [step fold] $centre]
        set below {vdd vbp}
        set above {foldp cmref_fold foldn}
    } else {
        set units [palindrome M7 $count M23 $count [step fold] $centre]
        set below {foldn cmref_fold foldp}
        set above {vdd vbp}
    }
    set fingers [row_fingers $units]
    set fold_width [expr {max($fold_width, [row_width 0.6 $fingers vdd])}]
    lappend fold_items [list row [kind M7] 0.6 $fingers vdd $below $above] {tap n}
}

# As few tail rows as keep within the width of the folding rows
set tail_rows 1
while {[row_width 0.6 [row_fingers [lrepeat [tcl::mathfunc::max {*}[shares [units tail] $tail_rows]] M39]] vss] > $fold_width} {
    incr tail_rows
}
set tail_items {}
foreach count [shares [units tail] $tail_rows] {
    lappend tail_items [list row [kind M39] 0.6 [row_fingers [lrepeat $count M39]] vss {vbn vss} {tail}] {tap p}
}

# The reference sink stands in the middle of the CMFB sinks that copy it.
set cmfb_row [row_fingers [palindrome M61 [units cmfb] M66 [units cmfb] [step cmfb] [lrepeat [units rcmfb] M91]]]

set a [lindex [fingers M1] 0]
set b [lindex [fingers M2] 0]

# In the cascode rows the switches of side n are mirrored by those of side
# p about the cascodes.
set ota_items [list \
    {tap p} \
    {*}$tail_items \
    [list row [kind M61] 0.6 $cmfb_row vss {vss cmfb cmref} {sinkn cmref_sink sinkp}] \
    {tap p} \
    [list row [kind M1] 0.6 [list $b $a $a $b] vss {foldn vss foldp} {inp tail inn}] \
    {tap p} \
    [list row [kind M1] 0.6 [list $a $b $b $a] vss {inp tail inn} {foldn vss foldp}] \
    {tap p} \
    [list row [kind M5] 0.7 [row_fingers {M77 M85 M75 M83 M5 M89 M6 M79 M71 M81 M73}] vss \
        {sinkn vss sinkp vcn cmref_sink c1 c2} {outp rpt vcm rnt outn cmfb rpb cmref rnb}] \
    [list mims $ota_mims {rpb rpt vss outp cmfb outn cmref rnt rnb}] \
    {space 0.6} {well} \
    [list row [kind M72] 0.6 [row_fingers {M78 M86 M76 M84 M3 M88 M4 M80 M72 M82 M74}] vdd \
        {outp rpt vcm rnt outn cmfb rpb cmref rnb vcp} {c1b c2b vdd foldn cmref_fold foldp}] \
    {tap n} \
    {*}$fold_items]

# width, and the order of the fingers of each row for the log
set ota_width 0
foreach item $ota_items {
    if {[lindex $item 0] eq "row"} {
        lassign $item - kind gap fingers dummy
        foreach finger $fingers {
            if {[kind [lindex $finger 0]] ne $kind} {
                error "[lindex $finger 0] of kind [kind [lindex $finger 0]] in a row of $kind"
            }
        }
        set ota_width [expr {max($ota_width, [row_width $gap $fingers $dummy])}]
        puts "ota row $kind: [lmap finger $fingers {format %s/%g [lindex $finger 0] [lindex $finger 2]}]"
    }
}
set ota_top [stack 0 $ota_width 2 $ota_items]

# Trunks in a channel on each side, the pairs of the two halves facing each
# other and quiet nets between the signals. The clocks run outermost, behind
# the supplies, because a clock trunk beside the CMFB node moved the output
# common mode by 18 mV. Ports leave at the top (signals) or at the bottom
# (the rest).
set left  {inp tail foldn vcn sinkn outn vbn rnt rnb vcm cmref_sink vss c1 c1b}
set right {inn cmfb foldp vcp sinkp outp vbp rpt rpb cmref cmref_fold vdd c2 c2b}
set ota_trunks [dict create]
set ota_reach [dict create]
set ota_pins [dict create]
foreach names [list $left $right] side {-1 1} {
    set index 0
    foreach net $names {
        set x [expr {$side < 0 ? -2.0 - $index * 1.2 : $ota_width + 2.0 + $index * 1.2}]
        dict set ota_trunks $net $x
        incr index
    }
}
foreach net {inp inn outp outn} {
    dict set ota_reach $net [expr {$ota_top + 1.0}]
    dict set ota_pins $net [list [dict get $ota_trunks $net] [expr {$ota_top + 0.8}]]
}
foreach net {vss vdd vbn vbp vcn vcp c1 c1b c2 c2b vcm} {
    dict set ota_reach $net 0
    dict set ota_pins $net [list [dict get $ota_trunks $net] 0.2]
}
foreach net {vss vdd vcm} {
    dict lappend ota_reach $net [expr {$ota_top + 1.0}]
}
set ota_extents [tracks $ota_trunks $ota_reach]
dict for {net place} $ota_pins {
    pin $net m3 {*}$place
}

# The CMFB node is probed by name, so it carries a label too.
lassign [dict get $ota_extents cmfb] x low high
pin cmfb m3 $x [expr {($low + $high) / 2.0}] 1

# ---------------------------------------------------------------- integrator
# The left half is drawn, then reflected about x = 0 with p and n swapped,
# so that both sides of every differential net are routed alike. Only the
# two twists below the array, where the nets change sides, are drawn once.
# The OTA is placed under the capacitor array, the switch banks beside it.

load integrator
getcell ota child 0 0 parent [grid [expr {-$ota_width / 2.0}]] 0um
identify x1
set ota_x [expr {-$ota_width / 2.0}]
proc ota_trunk {net} {
    return [expr {$::ota_x + [lindex [dict get $::ota_extents $net] 0]}]
}

# Names in the right half, where p and n trade places
set swapped {
    vinp vinn  vinn vinp  sum_p sum_n  sum_n sum_p  outp outn  outn outp
    la_p la_n  ra_p ra_n  lb_n lb_p  rb_n rb_p  dacap dacan  dacbn dacbp
}
proc name {net} {
    if {$::mirror ne "" && [dict exists $::swapped $net]} {
        return [dict get $::swapped $net]
    }
    return $net
}

# ---------------------------------------------------------------- floor plan
# Heights above the OTA, from the bottom: supply and reset lines, the reset
# switches, the twists of the output and summing nets, then the array.

set supply_lines [dict create vss [expr {$ota_top + 2.0}] vdd [expr {$ota_top + 2.7}] vcm [expr {$ota_top + 3.4}]]
set reset_lines  [dict create rst [expr {$ota_top + 4.1}] rstb [expr {$ota_top + 4.8}]]
set reset_base   [expr {$ota_top + 5.5}]
set out_twist    [list [expr {$ota_top + 21.0}] [expr {$ota_top + 19.0}]]
set sum_twist    [list [expr {$ota_top + 24.5}] [expr {$ota_top + 22.5}]]
set array_base   [expr {$ota_top + 27.0}]

set row_pitch   12.5
set core_inner  3.2
set core_outer  [expr {$core_inner + $unit_cap}]
set ring_inner  17.6
set ring_outer  [expr {$ring_inner + $unit_cap}]
set sum_buses   {sum_p -10.6 sum_n -5.6}
set out_buses   {outp -2.6 outn -1.2}
set core_units  {Csap Ci_p Ci_n Ci_p Ci_n Csbn}

proc row_y {row} {
    return [expr {$::array_base + (6 - $row) * $::row_pitch}]
}
set array_top [expr {[row_y -1] + $unit_cap}]
set top_lines [dict create vinp [expr {$array_top + 2.5}] vinn [expr {$array_top + 4.5}]]
set index 0
foreach net {p1 p1b p1d p1db p2 p2b p2d p2db} {
    dict set top_lines $net [expr {$array_top + 5.5 + $index * 0.7}]
    incr index
}
set sum_route [expr {$array_top + 11.0}]

# ---------------------------------------------------------------- array
# Two core columns of six units in a ring of dummies. From the top, the left
# column holds Csap, Cint p, Cint n, Cint p, Cint n and Csbn, and the right
# one is its mirror image, so every group has its centroid at the array
# centre.
# A Cint unit reaches its top-plate bus in m5 above it and its bottom-plate
# bus in m2 through a narrow tab on the inner side, so that its plate does
# not lie over the bus of the other side. A Cs unit reaches its switches
# through tabs into the channel outside it.

proc array_half {plates} {
    global unit_cap core_inner core_outer ring_inner ring_outer

    # dummies, joined in m3 into a ring, each with its plates shorted
    for {set row -1} {$row <= 6} {incr row} {
        set y [row_y $row]
        mim -$ring_outer $y $unit_cap $unit_cap
        rect m3 [expr {-$ring_outer - 0.8}] [expr {$y - 0.14}] -$ring_outer [expr {$y + $unit_cap + 0.14}]
        rect m4 [expr {-$ring_outer - 0.7}] [expr {$y + 5.0}] [expr {-$ring_outer + 0.5}] [expr {$y + 6.0}]
        via via3 [expr {-$ring_outer - 0.45}] [expr {$y + 5.5}]
        if {$row < 6} {
            rect m3 [expr {-$ring_outer + 5.0}] [expr {$y - 1.5}] [expr {-$ring_outer + 6.0}] $y
        }
    }
    foreach row {-1 6} {
        set y [row_y $row]
        mim -$core_outer $y $unit_cap $unit_cap
        rect m3 -$core_inner [expr {$y + 5.0}] 0 [expr {$y + 6.0}]
        rect m4 [expr {-$core_inner - 0.5}] [expr {$y + 5.0}] [expr {-$core_inner + 1.0}] [expr {$y + 6.0}]
        via via3 [expr {-$core_inner + 0.75}] [expr {$y + 5.5}]
        rect m3 -$ring_inner [expr {$y + 5.0}] -$core_outer [expr {$y + 6.0}]
    }
    set y [expr {[row_y 6] + 2.0}]
    vias [expr {-$ring_outer - 0.4}] $y m2 m3
    land vss $y [expr {-$ring_outer - 0.4}]

    # core units
    for {set row 0} {$row < 6} {incr row} {
        set y [row_y $row]
        set unit [lindex $::core_units $row]
        mim -$core_outer $y $unit_cap $unit_cap
        set middle [expr {$y + $unit_cap / 2.0}]
        if {[string match Ci_* $unit]} {
            set side [string index $unit end]
            set bus [dict get $::out_buses out$side]
            via via4 [dict get $::sum_buses sum_$side] $middle
            rect m3 -$core_inner [expr {$middle - 0.5}] [expr {$bus + 0.3}] [expr {$middle + 0.5}]
            vias $bus $middle m2 m3
            continue
        }
        if {$unit eq "Csap"} {
            lassign {la_p ra_p} bottom top
        } else {
            lassign {lb_n rb_n} bottom top
        }
        set x [expr {-$core_outer - 0.5}]
        set track [dict get $plates $bottom]
        rect m3 [expr {$x - 0.35}] [expr {$track - 0.5}] [expr {-$core_outer - 0.14}] [expr {$track + 0.5}]
        vias $x $track m2 m3
        land [name $bottom] $track $x
        pin [name $bottom] m3 [expr {$x + 0.2}] $track 1
        set x [expr {-$core_outer - 1.6}]
        set track [dict get $plates $top]
        rect m4 [expr {$x - 0.25}] [expr {$track - 0.25}] [expr {-$core_outer + 0.5}] [expr {$track + 0.25}]
        vias $x $track m2 m4
        land [name $top] $track $x
        pin [name $top] m4 [expr {$x + 0.5}] $track 1
    }

    # buses, down to the twists below the array
    lassign $::sum_twist high low
    wire [name sum_p] m5 1.6 [dict get $::sum_buses sum_p] $::sum_route [dict get $::sum_buses sum_p] $high
    wire [name sum_n] m5 1.6 [dict get $::sum_buses sum_n] [expr {[row_y 2] + 5.5}] [dict get $::sum_buses sum_n] $low
    lassign $::out_twist high low
    wire [name outp] m2 0.4 [dict get $::out_buses outp] [expr {[row_y 1] + 5.5}] [dict get $::out_buses outp] $high
    wire [name outn] m2 0.4 [dict get $::out_buses outn] [expr {[row_y 2] + 5.5}] [dict get $::out_buses outn] $low
}

# ---------------------------------------------------------------- switch banks
# Beside each Cs unit, its four transmission gates: an NMOS row, and above
# it a PMOS row in an nwell, with the plate nets on tracks between the two.

set bank_x {-38.0 -33.2}

proc bank {y unit} {
    if {$unit eq "Csap"} {
        lassign {vinp dacap la_p ra_p sum_p} input reference bottom top sum
    } else {
        lassign {vinn dacbn lb_n rb_n sum_n} input reference bottom top sum
    }
    foreach net {input reference bottom top sum} {
        set $net [name [set $net]]
    }
    set plates [list $input $bottom $reference vcm $top $sum]
    lassign $::nswitch nkind nwidth nlength
    lassign $::pswitch pkind pwidth plength
    set nmos {}
    set pmos {}
    foreach {gate first second} [list p1d $input $bottom p2d $reference $bottom p1 vcm $top p2 $top $sum] {
        lappend nmos [list n $nwidth $nlength $gate $first $second]
        lappend pmos [list p $pwidth $plength ${gate}b $first $second]
    }
    lassign $::bank_x x1 x2
    stack $x1 $x2 $y [list {tap p} \
        [list row $nkind 0.5 $nmos "" {p2 p1 p2d p1d} $plates] \
        {space 0.6} {well} \
        [list row $pkind 0.5 $pmos "" $plates {p1db p2db p1b p2b}] \
        {tap n}]
}

# ---------------------------------------------------------------- reset switches
# One transmission gate per side between the summing node and the output,
# on the side where the twists leave both nets.

set reset_x {-26.0 -24.6}

proc reset_gate {} {
    set sum [name sum_n]
    set out [name outn]
    lassign $::nswitch nkind nwidth nlength
    lassign $::pswitch pkind pwidth plength
    lassign $::reset_x x1 x2
    stack $x1 $x2 $::reset_base [list {tap p} \
        [list row $nkind 0.5 [list [list n $nwidth $nlength rst $sum $out]] "" {rst} [list $sum $out]] \
        {space 0.6} {well} \
        [list row $pkind 0.5 [list [list p $pwidth $plength rstb $sum $out]] "" [list $sum $out] {rstb}] \
        {tap n}]
}

# ---------------------------------------------------------------- one half

proc half {} {
    global bank_x reset_x
    bank [expr {[row_y 0] + 5.5 - 10.0}] Csap
    bank [expr {[row_y 5] + 5.5 - 10.0}] Csbn

    # each Cs unit meets its switches on the lowest track of each plate net
    set plates [dict create]
    foreach net {la_p ra_p lb_n rb_n} {
        set heights [lmap landing [dict get $::landings [name $net]] {lindex $landing 0}]
        dict set plates $net [lindex [lsort -real $heights] 0]
    }
    array_half $plates

    # trunks of the banks, the port nets on the outer side
    set trunks [dict create]
    set reach [dict create]
    set x [expr {[lindex $bank_x 0] - 2.0}]
    foreach net {vss vdd vcm sum_n sum_p vinp vinn dacap dacbn p1 p1b p1d p1db p2 p2b p2d p2db} {
        dict set trunks [name $net] $x
        set x [expr {$x - 0.8}]
    }
    foreach net {la_p lb_n} {
        dict set trunks [name $net] [expr {[lindex $bank_x 1] + 2.8}]
    }
    foreach net {ra_p rb_n} {
        dict set trunks [name $net] [expr {[lindex $bank_x 1] + 2.0}]
    }
    dict for {net y} $::supply_lines {
        dict set reach $net $y
    }
    dict for {net y} $::top_lines {
        dict set reach [name $net] $y
    }
    dict set reach [name sum_p] $::sum_route
    dict set reach [name sum_n] [lindex $::sum_twist 1]
    set extents [tracks $trunks $reach]

    # the reset gate with trunks of its own
    reset_gate
    set trunks [dict create]
    set reach [dict create]
    lassign $reset_x x1 x2
    foreach net {rst rstb vss vdd} x [list [expr {$x1 - 2.0}] [expr {$x1 - 2.8}] [expr {$x1 - 3.6}] [expr {$x1 - 4.4}]] {
        dict set trunks $net $x
    }
    dict set trunks [name sum_n] [expr {$x2 + 2.0}]
    dict set trunks [name outn] [expr {$x2 + 2.8}]
    dict for {net y} [dict merge $::supply_lines $::reset_lines] {
        dict set reach $net $y
    }
    dict set reach [name sum_n] [lindex $::sum_twist 1]
    dict set reach [name outn] [lindex $::out_twist 1]
    set reset_extents [tracks $trunks $reach]
    foreach net [list [name sum_n] [name outn]] {
        lassign [dict get $reset_extents $net] x low high
        vias $x $high m3 m4
    }

    # the summing net of the upper Cs unit comes over the top in m5
    set x [lindex [dict get $extents [name sum_p]] 0]
    wire [name sum_p] m5 1.6 [dict get $::sum_buses sum_p] $::sum_route $x $::sum_route
    vias $x $::sum_route m3 m5
    lassign [dict get $extents [name sum_n]] x low high
    vias $x $low m3 m4
    foreach net {dacap dacbn} {
        lassign [dict get $extents [name $net]] x low high
        pin [name $net] m3 $x $high
    }
    return [list $extents $reset_extents]
}

# Nets a and b swap sides at x = 0 with equal lengths. Net a runs at y1
# from -left to 0, jogs to y2 and runs on to +right. Net b runs at y2 from
# -right, climbs in a Z around the jog of a and runs at y1 on to +left.
proc twist {a b layer jog left right y1 y2} {
    set middle [expr {($y1 + $y2) / 2.0}]
    wire $a $layer 0.4 -$left $y1 0 $y1
    wire $a $jog 0.4 0 $y1 0 $y2
    wire $a $layer 0.4 0 $y2 $right $y2
    wire $b $layer 0.4 -$right $y2 -1 $y2
    wire $b $jog 0.4 -1 $y2 -1 $middle
    wire $b $layer 0.4 -1 $middle 1 $middle
    wire $b $jog 0.4 1 $middle 1 $y1
    wire $b $layer 0.4 1 $y1 $left $y1
    foreach {x y} [list 0 $y1 0 $y2 -1 $y2 -1 $middle 1 $middle 1 $y1] {
        vias $x $y $layer $jog
    }
}

# ---------------------------------------------------------------- both halves

set left_extents [half]
set mirror 0
set right_extents [half]
set mirror ""

# The trunks of the banks and reset gates keep their places whatever the
# OTA's width, while the risers from the OTA's trunks move with it. A riser
# that lands on such a trunk shorts two nets, so it stops the script.
lassign $left_extents bank_trunks reset_trunks
proc riser {net layer x low high} {
    foreach extents [list $::bank_trunks $::reset_trunks] {
        dict for {trunk place} $extents {
            lassign $place trunk_x trunk_low trunk_high
            if {$x > 0} {
                set trunk_x [expr {-$trunk_x}]
                if {[dict exists $::swapped $trunk]} {
                    set trunk [dict get $::swapped $trunk]
                }
            }
            if {$trunk ne $net && abs($x - $trunk_x) < 0.8 && $low < $trunk_high + 0.5 && $high > $trunk_low - 0.5} {
                error "riser of $net at x = $x um meets the trunk of $trunk"
            }
        }
    }
    wire $net $layer 0.4 $x $low $x $high
}

# Twists of the summing and output nets. The summing twist runs on to the
# OTA's input trunk or the bank's summing trunk, whichever lies further out.
set reach [expr {max([ota_trunk inn], -[lindex [dict get $bank_trunks sum_n] 0])}]
lassign $sum_twist high low
set outer [expr {-[dict get $sum_buses sum_p]}]
set inner [expr {-[dict get $sum_buses sum_n]}]
twist sum_p sum_n m4 m3 $outer $reach $high $low
foreach x [list -$outer $outer] {
    via via4 $x $high
}
foreach x [list -$inner $inner] {
    via via4 $x $low
}
lassign $out_twist high low
set outer [expr {-[dict get $out_buses outp]}]
set inner [expr {-[dict get $out_buses outn]}]
twist outp outn m4 m3 $outer [ota_trunk outp] $high $low
foreach x [list -$outer $outer] {
    vias $x $high m2 m4
}
foreach x [list -$inner $inner] {
    vias $x $low m2 m4
}
foreach {port net y} [list inp sum_n [lindex $sum_twist 1] inn sum_p [lindex $sum_twist 1] \
                           outp outp [lindex $out_twist 1] outn outn [lindex $out_twist 1]] {
    set x [ota_trunk $port]
    riser $net m3 $x [expr {$ota_top + 1.0}] $y
    vias $x $y m3 m4
}

# ---------------------------------------------------------------- lines across
# Supply, reset and clock lines in m2 join the trunks of both halves and the
# OTA's. The inputs cross over at the top as the summing nets do below.

set span [expr {[tcl::mathfunc::max {*}[lmap net [dict keys $supply_lines] {expr {abs([ota_trunk $net])}}]] + 0.6}]
dict for {net y} $supply_lines {
    wire $net m2 0.4 -$span $y $span $y
    foreach trunks [list $bank_trunks $reset_trunks] {
        if {[dict exists $trunks $net]} {
            set x [lindex [dict get $trunks $net] 0]
            via via2 $x $y
            via via2 [expr {-$x}] $y
        }
    }
    set x [ota_trunk $net]
    riser $net m3 $x [expr {$ota_top + 1.0}] $y
    via via2 $x $y
    pin $net m2 [expr {-$span + 0.2}] $y
}
dict for {net y} $reset_lines {
    set x [lindex [dict get $reset_trunks $net] 0]
    wire $net m2 0.4 $x $y [expr {-$x}] $y
    via via2 $x $y
    via via2 [expr {-$x}] $y
    pin $net m2 $x $y
}
foreach net {p1 p1b p1d p1db p2 p2b p2d p2db} {
    set x [lindex [dict get $bank_trunks $net] 0]
    set y [dict get $top_lines $net]
    wire $net m2 0.4 $x $y [expr {-$x}] $y
    via via2 $x $y
    via via2 [expr {-$x}] $y
    pin $net m2 $x $y
}
set upper [lindex [dict get $bank_trunks vinn] 0]
set lower [lindex [dict get $bank_trunks vinp] 0]
twist vinn vinp m2 m3 [expr {-$upper}] [expr {-$lower}] [dict get $top_lines vinn] [dict get $top_lines vinp]
foreach {net x} [list vinn $upper vinp $lower] {
    via via2 $x [dict get $top_lines $net]
    via via2 [expr {-$x}] [dict get $top_lines $net]
    pin $net m2 $x [dict get $top_lines $net]
}

# outputs, and the OTA's bias and clock ports below it
pin outp m4 [ota_trunk outp] [lindex $out_twist 1]
pin outn m4 [ota_trunk outn] [lindex $out_twist 1]
foreach net {vbn vbp vcn vcp c1 c1b c2 c2b} {
    set x [ota_trunk $net]
    wire $net m3 0.4 $x 0.2 $x -1.0
    pin $net m3 $x -0.8
}
pin sum_p m5 [dict get $sum_buses sum_p] [expr {[row_y 1] + 5.5}] 1
pin sum_n m5 [dict get $sum_buses sum_n] [expr {[row_y 2] + 5.5}] 1

# ---------------------------------------------------------------- equal lengths
# Every differential pair must have come out with wires of equal length.

foreach {p n} {sum_p sum_n outp outn vinp vinn} {
    set difference [expr {[dict get $lengths $p] - [dict get $lengths $n]}]
    puts [format "wire length %-6s %8.2f um, %-6s %8.2f um" $p [dict get $lengths $p] $n [dict get $lengths $n]]
    if {abs($difference) > 0.01} {
        error "$p and $n differ in length by $difference um"
    }
}

# ---------------------------------------------------------------- output

foreach cell {ota integrator} {
    load $cell
    gds write [file join $output $cell.gds]
}
quit -noprompt
