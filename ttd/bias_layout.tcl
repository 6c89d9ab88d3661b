# TTD bias layout

namespace eval ttd {
    # routing width, equal to a via stack's pad
    variable wire 0.4
}

# Draw an rppd through the kit's KLayout PCell and read it into Magic
# Magic's own rppd has no EXTBlock, so the PCell's GDS is read readonly and
# written back unchanged.
proc ttd::rppd_device {cell width length} {
    if {$cell in [cellname list allcells]} {
        error "ttd_bias: cell $cell exists already, so it would be drawn over"
    }
    danlay::kit_pcell ttd_bias $cell rppd 128/0 [list w=${width}u l=${length}u b=0]
}

# Map a point of a placed cell into the parent
# A transform is {orientation x y}, with Magic's orientations 0, 90, 180, v and h.
proc ttd::at {transform x y} {
    lassign $transform orientation origin_x origin_y
    switch -- $orientation {
        0 {list [expr {$origin_x + $x}] [expr {$origin_y + $y}]}
        90 {list [expr {$origin_x + $y}] [expr {$origin_y - $x}]}
        180 {list [expr {$origin_x - $x}] [expr {$origin_y - $y}]}
        v {list [expr {$origin_x + $x}] [expr {$origin_y - $y}]}
        h {list [expr {$origin_x - $x}] [expr {$origin_y + $y}]}
    }
}

# Map a box of a placed cell into the parent
proc ttd::span {transform box} {
    lassign $box x1 y1 x2 y2
    lassign [ttd::at $transform $x1 $y1] a1 b1
    lassign [ttd::at $transform $x2 $y2] a2 b2
    list [expr {min($a1, $a2)}] [expr {min($b1, $b2)}] [expr {max($a1, $a2)}] [expr {max($b1, $b2)}]
}

# Place a cell with its origin at a point and return its transform
proc ttd::put {cell instance orientation x y} {
    set x [danlay::snap $x]
    set y [danlay::snap $y]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orientation child 0 0 parent ${x}um ${y}um
    identify $instance
    select clear
    return [list $orientation $x $y]
}

# Place a cell of a known box centred on x with its top edge at y, and return its transform
proc ttd::hang {cell box instance orientation x y} {
    lassign [ttd::span [list $orientation 0 0] $box] x1 - x2 y2
    ttd::put $cell $instance $orientation [expr {$x - ($x1 + $x2) / 2.0}] [expr {$y - $y2}]
}

# Find where a lead of a placed block ends, as {x y}
# A lead ends at the outer edge of its label, on the cell edge it leaves by.
proc ttd::lead {labels box transform name} {
    lassign [dict get $labels $name] x1 y1 x2 y2
    set end [expr {$y1 + $y2 < [lindex $box 1] + [lindex $box 3] ? $y1 : $y2}]
    ttd::at $transform [expr {($x1 + $x2) / 2.0}] $end
}

# Paint a wire between two points on one axis, of the routing width unless given
proc ttd::wire {layer x1 y1 x2 y2 {width ""}} {
    variable wire
    if {$width eq ""} {
        set width $wire
    }
    set half [expr {$width / 2.0}]
    danlay::rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# Extend a Metal3 lead straight up or down to a height
proc ttd::extend {point y} {
    lassign $point x end
    ttd::wire m3 $x $end $x $y
}

# Run a net along Metal4 and drop a via onto each vertical that it joins
# Each vertical is {x layer}: a Metal3 lead takes Via3, a Metal5 trunk Via4,
# and a Metal4 riser none.
proc ttd::bus {y args} {
    set xs {}
    foreach vertical $args {
        lassign $vertical x layer
        lappend xs $x
        switch -- $layer {
            m3 {danlay::via_stack $x $y 3 4}
            m5 {danlay::via_stack $x $y 4 5}
        }
    }
    ttd::wire m4 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
}

# Draw the bias cell and return its bounding box and ports
# The npn array sits on the left, so that the right edge, which carries pb,
# faces the signal path. The supplies are Metal4 rails along the bottom (vss)
# and the top (vdd); the nets run on Metal4 buses and Metal5 trunks.
proc ttd::bias {cell} {
    variable wire
    if {$cell in [cellname list allcells]} {
        error "ttd_bias: cell $cell exists already, so it would be drawn over"
    }

    # draw the blocks
    # XM1, XM2 and XM9 are split over two rows of three 4u/4u units each. The
    # upper row is turned by 180 degrees, so that every device has its
    # centroid at the centre of the two rows.
    danlay::npnarray ${cell}_npn -ratio 8
    set resistor [ttd::rppd_device ${cell}_rppd 1 32.9]
    foreach row {low high} {
        danlay::mirror ${cell}_pm_$row -device pmos -w 4 -l 4 -ratios {3 3 3} -diode 0
    }
    danlay::ccpair ${cell}_load -device pmos -w 6 -l 4 -units 2 -wiring mirror
    danlay::ccpair ${cell}_pair -device nmos -w 8 -l 4 -units 2 -wiring diff
    danlay::mirror ${cell}_tail -device nmos -w 4 -l 2 -ratios {4 2 1} -pattern cc
    set start_p [danlay::device ttd_bias sg13_lv_pmos {w 0.15 l 20 nf 1 topc 1 botc 0
        guard 0 viasrc 0 viadrn 0 viagate 0}]
    set start_n [danlay::device ttd_bias sg13_lv_nmos {w 4 l 0.5 nf 2 topc 1 botc 0
        guard 0 viasrc 0 viadrn 0 viagate 0}]
    foreach block {npn pm_low pm_high load pair tail} {
        set labels($block) [danlay::labels ${cell}_$block]
        set box($block) [danlay::bounds ${cell}_$block]
    }
    foreach block [list $start_p $start_n] {
        set labels($block) [danlay::labels $block]
        set box($block) [danlay::bounds $block]
    }
    set width 0
    foreach block {load pair tail} {
        lassign $box($block) x1 - x2 -
        set width [expr {max($width, $x2 - $x1)}]
    }

    # start from an empty cell, never from a stale .mag of the same name
    cellname create $cell
    load $cell -quiet
    box values 0 0 0 0

    # put the npn array over the ground rail and the resistor above it
    set rail 1.6
    set npn [ttd::put ${cell}_npn npn 0 0 1.0]
    lassign [ttd::span $npn $box(npn)] - - npn_right npn_top
    set r_y [expr {$npn_top + 1.7}]
    set resistor_at [ttd::put $resistor r 90 0.61 [expr {$r_y + 0.5}]]
    # the PCell's contact heads are centred 0.28 um beyond its 32.9 um body
    set r_left [lindex [ttd::at $resistor_at 0.5 -0.28] 0]
    set r_right [lindex [ttd::at $resistor_at 0.5 33.18] 0]

    # stack the right column: pair, XM10, load, XM12, tail
    # XM10's n-well abuts the load's, and 0.8 um keeps it off the pair's ptap.
    set centre [expr {$npn_right + 1.5 + $width / 2.0}]
    set right [expr {$centre + $width / 2.0}]
    set pair [ttd::hang ${cell}_pair $box(pair) pair 0 $centre $npn_top]
    lassign [ttd::span $pair $box(pair)] - pair_bottom
    set start_p_at [ttd::hang $start_p $box($start_p) xm10 h [expr {$centre + 4}] [expr {$pair_bottom - 0.8}]]
    lassign [ttd::span $start_p_at $box($start_p)] - start_p_bottom
    set load [ttd::hang ${cell}_load $box(load) load 180 $centre $start_p_bottom]
    lassign [ttd::span $load $box(load)] - load_bottom
    set start_n_at [ttd::hang $start_n $box($start_n) xm12 0 [expr {$centre + 6}] [expr {$load_bottom - 0.6}]]
    lassign [ttd::span $start_n_at $box($start_n)] - start_n_bottom
    set tail [ttd::hang ${cell}_tail $box(tail) tail 0 $centre [expr {$start_n_bottom - 0.6}]]

    # put the PMOS rows above three buses, and the supply rail above them
    set bus_a [expr {$r_y + 1.35}]
    set bus_b [expr {$bus_a + 0.8}]
    set bus_nt [expr {$bus_b + 0.8}]
    lassign $box(pm_low) - row_low row_x2 row_high
    set rows_x [expr {$right - $row_x2}]
    set low [ttd::put ${cell}_pm_low pm_low 0 $rows_x [expr {$bus_nt + 0.6 - $row_low}]]
    set high_y [expr {[lindex $low 2] + $row_high + 1.6 + $row_high}]
    set high [ttd::put ${cell}_pm_high pm_high 180 $rows_x $high_y]
    set y_middle [expr {[lindex $low 2] + $row_high + 0.8}]

    # find every lead end and tap
    foreach {block transform} [list pm_low $low pm_high $high pair $pair load $load tail $tail] {
        foreach name [dict keys $labels($block)] {
            if {$name ne "b"} {
                set end($block.$name) [ttd::lead $labels($block) $box($block) $transform $name]
                set x($block.$name) [lindex $end($block.$name) 0]
            }
        }
        lassign [dict get $labels($block) b] x1 y1 x2 y2
        set tap($block) [lindex [ttd::at $transform 0 [expr {($y1 + $y2) / 2.0}]] 1]
    }
    foreach name {c1 cn e} {
        lassign [dict get $labels(npn) $name] x1 y1 x2 y2
        lassign [ttd::at $npn [expr {($x1 + $x2) / 2.0}] $y1] x(npn.$name) y(npn.$name)
    }
    foreach name {G S D} {
        lassign [dict get $labels($start_p) $name] x1 y1
        lassign [ttd::at $start_p_at $x1 $y1] x(xm10.$name) y(xm10.$name)
    }
    foreach name {D0 S1 G0 G1} {
        lassign [dict get $labels($start_n) $name] x1 y1
        lassign [ttd::at $start_n_at $x1 $y1] x(xm12.$name) y(xm12.$name)
    }
    # XM12's second drain column mirrors the first about its source
    set x(xm12.D2) [expr {2 * $x(xm12.S1) - $x(xm12.D0)}]

    # choose the heights of the joins and the places of the Metal5 trunks
    set pads_top [expr {[lindex $end(pm_high.s) 1] + 0.3}]
    set top_rail [expr {$pads_top + 0.7}]
    set top [expr {$top_rail + $rail}]
    set y_vdd [expr {$top_rail + 0.8}]
    set y_vss 0.8
    set y_escape [expr {[lindex $end(pair.s) 1] - 0.35}]
    set y_landing [expr {$y_escape - 0.8}]
    set y_gate [expr {[lindex $end(tail.g) 1] + 0.4}]
    set y_drain12 [expr {$y(xm12.S1) - 1.4}]
    set y_source12 [expr {$y(xm12.S1) + 0.4}]
    set y_gate12 [expr {$y(xm12.G0) + 0.12}]
    set y_low [expr {[lindex $end(tail.d1) 1] - 0.68}]
    set y_drain10 [expr {$y(xm10.D) - 0.25}]
    set x_vss [expr {$centre - 12}]
    set x_vdd [expr {$centre - 8}]
    set x_tail [expr {$centre - 6}]
    set x_nt [expr {$centre - 3}]
    set x_pb $x(pair.da)
    set x_a $x(xm12.S1)
    set x_s [expr {$x(xm10.D) + 0.53}]
    if {$y_low - $wire < $rail + 0.3} {
        error "ttd_bias: the right column reaches down to the ground rail, so its bottom joins have no room"
    }

    # ground rail, with the npn ring, its emitters and the tail mirror's source
    danlay::rect m4 0 0 $right $rail
    foreach ring_x {2 12 20 30} {
        danlay::via_stack $ring_x 1.3 1 4
    }
    ttd::wire m4 $x(npn.e) $y_vss $x(npn.e) $y(npn.e)
    ttd::extend $end(tail.s) $y_vss
    danlay::via_stack $x(tail.s) $y_vss 3 4
    danlay::via_stack $x(tail.s) $tap(tail) 1 3

    # ground trunk up to the pair's tap, which XM10's gate joins
    # XM10's gate line is Metal1 along its whole length.
    danlay::via_stack $x_vss $y_vss 4 5
    ttd::wire m5 $x_vss $y_vss $x_vss $tap(pair)
    danlay::via_stack $x_vss $tap(pair) 1 5
    danlay::rect m1 [expr {$x(xm10.G) - 0.15}] [expr {$y(xm10.G) - 0.08}] \
        [expr {$x(xm10.G) + 0.15}] [expr {$tap(pair) + 0.15}]

    # supply rail, with the upper row's source and tap on it
    danlay::rect m4 0 $top_rail $right $top
    ttd::extend $end(pm_high.s) $y_vdd
    danlay::via_stack $x(pm_high.s) $y_vdd 3 4
    danlay::via_stack $x(pm_high.s) $tap(pm_high) 1 3
    foreach offset {-15 15} {
        set tap_x [expr {$rows_x + $offset}]
        danlay::via_stack $tap_x $tap(pm_high) 1 4
        ttd::wire m4 $tap_x $tap(pm_high) $tap_x $y_vdd
    }

    # supply trunk down to the lower row's tap and the load's tap
    danlay::via_stack $x_vdd $y_vdd 4 5
    ttd::wire m5 $x_vdd $y_vdd $x_vdd $tap(load)
    danlay::via_stack $x_vdd $tap(pm_low) 1 5
    danlay::via_stack $x_vdd $tap(load) 1 5
    danlay::via_stack $x(pm_low.s) $tap(pm_low) 1 3
    danlay::via_stack $x(load.s) $tap(load) 1 3

    # XM10's source down to the load's tap, and its n-well into the load's
    danlay::rect m1 [expr {$x(xm10.S) - 0.13}] [expr {$tap(load) - 0.15}] \
        [expr {$x(xm10.S) + 0.13}] [expr {$y(xm10.S) + 0.08}]
    danlay::rect nwell [expr {$x(xm10.G) - 10.68}] [expr {$start_p_bottom - 0.3}] \
        [expr {$x(xm10.G) + 10.68}] [expr {$start_p_bottom + 0.3}]

    # upper row drains down to the buses: XM1 (d0), XM2 (d1), XM9 (d2)
    foreach name {d0 d1 d2} bus [list $bus_a $bus_b $bus_nt] {
        ttd::extend $end(pm_high.$name) $pads_top
        danlay::via_stack $x(pm_high.$name) $pads_top 3 5
        ttd::wire m5 $x(pm_high.$name) $pads_top $x(pm_high.$name) $bus
    }

    # lower row drains and the pair's gates onto the buses
    foreach name {d0 d1 d2} bus [list $bus_a $bus_b $bus_nt] {
        ttd::extend $end(pm_low.$name) $bus
    }
    foreach name {ga gb} bus [list $bus_a $bus_b] {
        ttd::extend $end(pair.$name) $bus
    }

    # net a: Q1, XM1, XM3's gate, XM12's source
    ttd::wire m4 $x(npn.c1) $y(npn.c1) $x(npn.c1) $bus_a
    ttd::bus $bus_a [list $x(npn.c1) m4] [list $x(pm_low.d0) m3] [list $x(pm_high.d0) m5] \
        [list $x(pair.ga) m3] [list $x_a m5]
    ttd::wire m5 $x_a $bus_a $x_a $y_source12
    danlay::via_stack $x_a $y_source12 1 5

    # net b: the resistor, XM2, XM4's gate
    danlay::via_stack $r_right $r_y 1 3
    ttd::wire m3 $r_right $r_y $r_right $bus_b
    ttd::bus $bus_b [list $r_right m3] [list $x(pm_low.d1) m3] [list $x(pm_high.d1) m5] \
        [list $x(pair.gb) m3]

    # net q8: the eight-device collector to the resistor's other end
    ttd::wire m4 $x(npn.cn) $y(npn.cn) $x(npn.cn) $r_y
    ttd::wire m4 $r_left $r_y $x(npn.cn) $r_y
    danlay::via_stack $r_left $r_y 1 4

    # net nt: XM9, and down to the tail mirror's gate
    ttd::bus $bus_nt [list $x(pm_low.d2) m3] [list $x(pm_high.d2) m5] [list $x_nt m5]
    ttd::wire m5 $x_nt $bus_nt $x_nt $y_gate
    ttd::extend $end(tail.g) $y_gate
    ttd::bus $y_gate [list $x_nt m5] [list $x(tail.g) m3]

    # net pb: the two gate leads meet between the rows and leave at the right edge
    set half [expr {$wire / 2.0}]
    ttd::wire m3 {*}$end(pm_low.g) {*}$end(pm_high.g)
    ttd::bus $y_middle [list $x(pm_low.g) m3] [list $x_pb m5] [list [expr {$right - $half}] m4]
    ttd::wire m5 $x_pb $y_middle $x_pb $y_drain12

    # net pb below: the pair's drain A, the load's drain B and both drains of XM12
    ttd::wire m3 {*}$end(pair.da) {*}$end(load.db)
    danlay::via_stack $x_pb $y_landing 3 5
    ttd::bus $y_drain12 [list $x_pb m5] [list $x(xm12.D0) m3]
    danlay::via_stack $x(xm12.D0) $y_drain12 1 3
    danlay::via_stack $x(xm12.D2) $y_drain12 1 2
    ttd::wire m2 $x(xm12.D0) $y_drain12 $x(xm12.D2) $y_drain12

    # net nd: the pair's drain B to the load's diode
    ttd::wire m3 {*}$end(pair.db) {*}$end(load.da)

    # net tail: the pair's sources to the tail mirror's first output
    ttd::extend $end(pair.s) $y_escape
    ttd::bus $y_escape [list $x(pair.s) m3] [list $x_tail m5]
    ttd::wire m5 $x_tail $y_escape $x_tail $y_low
    ttd::extend $end(tail.d1) $y_low
    ttd::bus $y_low [list $x(tail.d1) m3] [list $x_tail m5]

    # net s: XM10's drain, the tail mirror's second output and XM12's gates
    # XM10's drain contact is too small for a via, so it is led out on Metal1
    # away from the gate line, and XM12's two gate contacts are joined.
    danlay::rect m1 [expr {$x(xm10.D) - 0.13}] [expr {$y(xm10.D) - 0.08}] \
        [expr {$x_s + 0.2}] [expr {$y(xm10.D) + 0.08}]
    danlay::via_stack $x_s $y_drain10 1 5
    ttd::wire m5 $x_s $y_drain10 $x_s $y_low
    ttd::extend $end(tail.d2) $y_low
    ttd::bus $y_low [list $x(tail.d2) m3] [list $x_s m5]
    danlay::rect m1 [expr {$x(xm12.G0) - 0.23}] [expr {$y(xm12.G0) - 0.08}] \
        [expr {$x(xm12.G1) + 0.23}] [expr {$y(xm12.G0) + 0.32}]
    danlay::via_stack $x(xm12.S1) $y_gate12 1 3
    ttd::bus $y_gate12 [list $x(xm12.S1) m3] [list $x_s m5]

    # join the n-wells of the two PMOS rows, from the middle of one to the other's
    lassign [ttd::span $low $box(pm_low)] well_x1 - well_x2 -
    set row_middle [expr {($row_low + $row_high) / 2.0}]
    danlay::rect nwell $well_x1 [expr {[lindex $low 2] + $row_middle}] $well_x2 [expr {$high_y - $row_middle}]

    # label the ports
    danlay::pin vdd m4 0 $top_rail $right $top 1
    danlay::pin vss m4 0 0 $right $rail 2
    danlay::pin pb m4 [expr {$right - 0.6}] [expr {$y_middle - $half}] $right [expr {$y_middle + $half}] 3

    select top cell
    set bbox [box values]
    save $cell
    return [dict create cell $cell bbox $bbox ports {vdd vss pb}]
}
