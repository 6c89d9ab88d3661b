# TTD bias mirrors layout

# Draw a kit device and measure it, with its poly contacts up or down
proc ttd::kit {kind width length fingers side} {
    danlay::mos_device ttd_mirrors $kind $width $length $fingers $side
}

# Place a measured kit device unturned and return its geometry in the parent
# The dict holds the column centres (x), the column ends and the poly contact
# row (y pairs), and the poly contact span (x pair).
proc ttd::place_kit {device instance x y} {
    set x [danlay::snap $x]
    set y [danlay::snap $y]
    ttd::put [dict get $device cell] $instance 0 $x $y
    lassign [dict get $device contact] - c1 - c2
    lassign [dict get $device polycont] p1 q1 p2 q2
    set columns {}
    for {set k 0} {$k <= [dict get $device fingers]} {incr k} {
        lappend columns [expr {$x + [dict get $device first] + $k * [dict get $device pitch]}]
    }
    dict create columns $columns ends [list [expr {$y + $c1}] [expr {$y + $c2}]] \
        gate [list [expr {$y + $q1}] [expr {$y + $q2}]] \
        gate_x [list [expr {$x + $p1}] [expr {$x + $p2}]]
}

# Map the contact columns of a kit device turned by 90 degrees into the parent
# Returns the heights of the columns, which run across, and their two x ends.
proc ttd::columns_turned {device transform} {
    lassign [dict get $device contact] - y1 - y2
    set heights {}
    for {set k 0} {$k <= [dict get $device fingers]} {incr k} {
        set x [expr {[dict get $device first] + $k * [dict get $device pitch]}]
        lassign [ttd::at $transform $x $y1] x1 height
        lassign [ttd::at $transform $x $y2] x2 -
        lappend heights $height
    }
    list $heights [lsort -real [list $x1 $x2]]
}

# Find the Metal3 of a block's lead as {x low high} in the block
# Only the part of the lead between the heights y1 and y2 is searched, so
# that two leads in one slot can be told apart.
proc ttd::lead_extent {cell labels name y1 y2} {
    lassign [dict get $labels $name] x1 - x2 -
    set x [expr {($x1 + $x2) / 2.0}]
    load $cell
    box values [expr {$x - 0.01}]um ${y1}um [expr {$x + 0.01}]um ${y2}um
    select area m3
    set found [select bbox]
    select clear
    if {[llength $found] != 4} {
        error "ttd_mirrors: lead $name of $cell has no Metal3 between $y1 and $y2 um"
    }
    lassign $found - low - high
    list $x $low $high
}

# Map a lead extent of a placed block into the parent
proc ttd::lead_span {extent transform} {
    lassign $extent x low high
    lassign [ttd::at $transform $x $low] px a
    lassign [ttd::at $transform $x $high] - b
    list $px [expr {min($a, $b)}] [expr {max($a, $b)}]
}

# Join the contact columns of one net of a kit device on Metal1 below its diffusion
proc ttd::strap_below {columns low} {
    foreach x $columns {
        danlay::rect m1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] [expr {$low + 0.65}]
    }
    danlay::rect m1 [expr {[tcl::mathfunc::min {*}$columns] - 0.13}] $low \
        [expr {[tcl::mathfunc::max {*}$columns] + 0.13}] [expr {$low + 0.4}]
}

# Join the contact columns of one net on Metal2 across the diffusion
proc ttd::strap_across {columns y {x1 ""} {x2 ""}} {
    foreach x $columns {
        danlay::via_stack $x $y 1 2
    }
    if {$x1 eq ""} {
        set x1 [tcl::mathfunc::min {*}$columns]
    }
    if {$x2 eq ""} {
        set x2 [tcl::mathfunc::max {*}$columns]
    }
    danlay::rect m2 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
}

# Join the poly contacts of kit devices on Metal1, widened away from the columns
proc ttd::strap_gates {gate x1 x2 side} {
    lassign $gate y1 y2
    if {$side eq "up"} {
        danlay::rect m1 $x1 $y1 $x2 [expr {$y2 + 0.1}]
    } else {
        danlay::rect m1 $x1 [expr {$y1 - 0.1}] $x2 $y2
    }
}

# Run a Metal4 wire from the left edge of the cell to a point
proc ttd::stub {y x} {
    variable wire
    set half [expr {$wire / 2.0}]
    danlay::rect m4 0 [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Draw the mirrors cell and return its bounding box and ports
# The two columns of XCPC take the right side. The NMOS mirror and its cascodes
# sit at the bottom left and the PMOS mirrors above them. The supplies are
# Metal4 rails along the bottom (vss) and the top (vdd), and the nets run on
# Metal4 across and Metal5 along.
proc ttd::mirrors {cell} {
    variable wire
    if {$cell in [cellname list allcells]} {
        error "ttd_mirrors: cell $cell exists already, so it would be drawn over"
    }

    # draw the blocks
    # XM9 and XM13 are split over three rows of two units each, and XM10, XM11
    # and XM16 over two rows, so that the cell stays 50 um wide next to XCPC.
    danlay::mirror ${cell}_pb -device pmos -w 4 -l 4 -ratios {2 2} -pattern cc -dummies 0 -diode 0
    danlay::mirror ${cell}_nb1 -device nmos -w 4 -l 2 -ratios {2 6 1} -dummies 0 -diode 0
    danlay::mirror ${cell}_nb2 -device nmos -w 4 -l 2 -ratios {1 5 2} -dummies 0 -diode 0
    danlay::mirror ${cell}_pm -device pmos -w 4 -l 1 -ratios {4 2} -pattern cc -diode 0
    foreach block {pb nb1 nb2 pm} {
        set labels($block) [danlay::labels ${cell}_$block]
        set box($block) [danlay::bounds ${cell}_$block]
        lassign $box($block) - y1 - y2
        foreach name [dict keys $labels($block)] {
            if {$name eq "b"} continue
            set window [expr {$name eq "g" ? [list [expr {$y2 - 1.0}] $y2] : [list $y1 [expr {$y2 - 1.0}]]}]
            set extent($block.$name) [ttd::lead_extent ${cell}_$block $labels($block) $name {*}$window]
        }
    }
    set kit(cap_a) [ttd::kit pmos 10 10 4 down]
    set kit(cap_b) [ttd::kit pmos 10 10 4 up]
    set kit(m10c) [ttd::kit nmos 2 0.5 3 up]
    set kit(m11c) [ttd::kit nmos 2 0.5 12 up]
    set kit(m14) [ttd::kit nmos 2 4 1 up]
    set kit(m1r) [ttd::kit nmos 4 0.3 1 up]
    set kit(m12c) [ttd::kit pmos 1.6 0.5 2 down]
    set kit(m5r) [ttd::kit pmos 1.6 0.5 1 down]
    set kit(m15) [ttd::kit pmos 0.7 2 1 down]

    # start from an empty cell, never from a stale .mag of the same name
    cellname create $cell
    load $cell -quiet
    box values 0 0 0 0

    # set the spacings: to the cell edge, from the NMOS rows to XCPC's well, and
    # from XCPC's diffusion to its well tap
    set margin 0.5
    set well_gap 0.5
    set tap_gap 0.4
    set rail 1.6
    set half [expr {$wire / 2.0}]
    lassign $box(nb1) nb_x1 nb_y1 nb_x2 nb_y2
    lassign $box(pb) pb_x1 pb_y1 pb_x2 pb_y2
    lassign $box(pm) pm_x1 pm_y1 pm_x2 pm_y2
    set centre_n [expr {$margin - $nb_x1}]
    set right_n [expr {$centre_n + $nb_x2}]
    set centre_p [expr {$margin - $pb_x1}]

    # put the columns of XCPC on the right, poly contacts facing out
    lassign [dict get $kit(cap_a) bbox] cap_x1 cap_y1 cap_x2 -
    set top [expr {2 * $margin + $cap_x2 - $cap_x1}]
    set cap_y [expr {$top / 2.0}]
    set cap_a_x [expr {$right_n + $well_gap - $cap_y1}]
    set cap_a [ttd::put [dict get $kit(cap_a) cell] xcpc_a 90 $cap_a_x $cap_y]
    lassign [dict get $kit(cap_a) diffusion] - - - diff_a
    lassign [dict get $kit(cap_b) diffusion] - diff_b - -
    set tap_x1 [expr {$cap_a_x + $diff_a + $tap_gap}]
    set tap_x2 [expr {$tap_x1 + 0.5}]
    set cap_b_x [expr {$tap_x2 + $tap_gap - $diff_b}]
    set cap_b [ttd::put [dict get $kit(cap_b) cell] xcpc_b 90 $cap_b_x $cap_y]
    lassign [ttd::span $cap_b [dict get $kit(cap_b) bbox]] - - cap_right -
    set right [expr {$cap_right + $margin}]

    # put the cascodes and diodes in a band over the ground rail, each source
    # strap on a bar under its diffusion
    # XM10c sits with a drain column under the d10 lead, so that the lead drops
    # between its two source columns onto their bar.
    set bar 0.45
    set low_y [expr {$bar + 0.6 - [lindex [dict get $kit(m1r) contact] 1]}]
    set small_y [expr {$bar + 0.6 - [lindex [dict get $kit(m11c) contact] 1]}]
    lassign [dict get $kit(m1r) bbox] m1r_x1 - m1r_x2 m1r_y2
    set m1r_x [expr {$margin + 0.2 - $m1r_x1}]
    set m1r [ttd::place_kit $kit(m1r) xm1r $m1r_x $low_y]
    set m14_x [expr {$m1r_x + $m1r_x2 + 0.4 - [lindex [dict get $kit(m14) bbox] 0]}]
    set m14 [ttd::place_kit $kit(m14) xm14 $m14_x $small_y]
    set lead_d10 [expr {$centre_n + [lindex $extent(nb1.d0) 0]}]
    set m10c_x [expr {$lead_d10 - [dict get $kit(m10c) pitch] / 2.0}]
    set m10c [ttd::place_kit $kit(m10c) xm10c $m10c_x $small_y]
    set m11c_x [expr {$m10c_x + [lindex [dict get $kit(m10c) bbox] 2] + 0.4 - [lindex [dict get $kit(m11c) bbox] 0]}]
    set m11c [ttd::place_kit $kit(m11c) xm11c $m11c_x $small_y]
    set band_top [expr {$low_y + $m1r_y2}]

    # stack the NMOS rows, the second one upside down so that their gate leads meet
    # The gate leads are bridged across a small split, because the gate straps
    # of two rows that touch are too close.
    set split 0.3
    set nb1 [ttd::put ${cell}_nb1 nb1 0 $centre_n [expr {$band_top + 0.4 - $nb_y1}]]
    set nb2 [ttd::put ${cell}_nb2 nb2 v $centre_n [expr {[lindex $nb1 2] + 2 * $nb_y2 + $split}]]
    lassign [ttd::span $nb2 $box(nb2)] - - - nb_top

    # put the output-level mirror above the well edge, and the three rows of XM9
    # and XM13 under the supply rail
    # The rows alternate upside down, so that the first and second meet at
    # their drain leads and the second and third at their gate leads.
    set pm [ttd::put ${cell}_pm pm 0 $centre_p [expr {$nb_top + 0.4 - $pm_y1}]]
    set lead_end [lindex [dict get $labels(pb) s] 1]
    set row3_y [expr {$top - $margin - 0.1 + $pb_y1}]
    set row3 [ttd::put ${cell}_pb pb3 v $centre_p $row3_y]
    set row2 [ttd::put ${cell}_pb pb2 0 $centre_p [expr {$row3_y - 2 * $pb_y2 - $split}]]
    set row1 [ttd::put ${cell}_pb pb1 v $centre_p [expr {[lindex $row2 2] + 2 * $lead_end}]]
    lassign [ttd::span $pm $box(pm)] - pm_bottom - pm_top
    lassign [ttd::span $row1 $box(pb)] - row1_bottom - -
    if {$row1_bottom - $pm_top < 0.5} {
        error "ttd_mirrors: the PMOS rows overlap the output-level mirror, so its gate lead has no room"
    }

    # put XM12c and XM5r beside the output-level mirror, and XM15 above them
    # XM15's source sits over XM5r's drain, so that the vdd and vcm trunks
    # share one Metal5 track, the one above the other.
    set pm_right [expr {$centre_p + $pm_x2}]
    set row_y [expr {[lindex $pm 2] + 0.4}]
    lassign [dict get $kit(m12c) bbox] m12c_x1 - m12c_x2 -
    lassign [dict get $kit(m5r) bbox] m5r_x1 - - -
    set m12c_x [expr {$pm_right + 0.55 - $m12c_x1}]
    set m12c [ttd::place_kit $kit(m12c) xm12c $m12c_x $row_y]
    set m5r [ttd::place_kit $kit(m5r) xm5r [expr {$m12c_x + $m12c_x2 + 0.3 - $m5r_x1}] $row_y]
    set drain12_y [expr {[lindex [dict get $m12c ends] 1] + 0.4}]
    set m15_y [expr {$drain12_y + 0.55 - [lindex [dict get $kit(m15) polycont] 1]}]
    set m15_x [expr {[lindex [dict get $m5r columns] 0] - [dict get $kit(m15) first] - [dict get $kit(m15) pitch]}]
    set m15 [ttd::place_kit $kit(m15) xm15 $m15_x $m15_y]

    # find the lead spans and taps of every block
    foreach {block kind transform} [list nb1 nb1 $nb1 nb2 nb2 $nb2 pm pm $pm pb1 pb $row1 pb2 pb $row2 pb3 pb $row3] {
        foreach name [dict keys $labels($kind)] {
            if {$name eq "b"} continue
            lassign [ttd::lead_span $extent($kind.$name) $transform] x($block.$name) low($block.$name) high($block.$name)
        }
        lassign [dict get $labels($kind) b] - b1 - b2
        set tap($block) [lindex [ttd::at $transform 0 [expr {($b1 + $b2) / 2.0}]] 1]
    }

    # bridge the gate leads of the rows that face each other
    foreach {lower upper} {nb1 nb2 pb2 pb3} {
        danlay::rect m3 [expr {$x($lower.g) - 0.305}] $high($lower.g) [expr {$x($upper.g) + 0.305}] $low($upper.g)
    }

    # choose the heights of the buses and the places of the Metal5 trunks
    # The pb trunk runs two slots left of the PMOS rows' leads, and the nc trunk
    # lands on XM14's gate, clear of the Metal5 keep-out at the left edge.
    set y_vss [expr {$rail / 2.0}]
    set y_vdd [expr {$top - $rail / 2.0}]
    set y_strap [expr {[lindex [dict get $m14 gate] 0] + 0.13}]
    set y_vcm [expr {$y_strap + 0.75}]
    set y_drains [expr {$rail + 0.5}]
    set y_pc [expr {$high(nb2.d2) - 0.4}]
    set y_ground [expr {$y_pc - 0.8}]
    set y_pm [expr {$high(pm.g) - 0.2}]
    set y_source12 [expr {[lindex [dict get $m12c ends] 1] - 0.36}]
    set y_source_r [expr {$y_source12 - 0.8}]
    set y_source_pm [expr {($y_source12 + $y_pm) / 2.0}]
    set y_gate1 [expr {$low(pb1.g) + 0.2}]
    set y_join [expr {($tap(pb1) + $tap(pb2)) / 2.0}]
    set y_pb [expr {$high(pb2.g) + $split / 2.0}]
    set y_gates [expr {$high(nb1.g) + $split / 2.0}]
    set y_rows [expr {$top - $rail - 0.8}]
    set x_nc [expr {[tcl::mathop::+ {*}[dict get $m14 gate_x]] / 2.0}]
    set x_pb [expr {$x(pb1.g) - 3.0}]
    set x_pm [lindex [dict get $m12c columns] end]
    set x_vcm [lindex [dict get $m5r columns] 0]
    set x_pc [expr {[lindex [dict get $m12c columns] 0] - 0.57}]

    # rails
    # Metal5 trunks land on Metal4 pads just off the rails, because a Via4 in a
    # rail makes Magic shrink the rail's port label to the part left of the via.
    danlay::rect m4 0 0 $right $rail
    danlay::rect m4 0 [expr {$top - $rail}] $right $top
    set y_vss_drop [expr {$rail + 0.2}]
    set y_vdd_drop [expr {$top - $rail - 0.2}]

    # ground: both NMOS rows, their taps and the diodes' sources
    danlay::via_stack $x(nb1.s) $tap(nb1) 1 3
    ttd::wire m3 $x(nb1.s) $low(nb1.s) $x(nb1.s) $y_vss
    danlay::via_stack $x(nb1.s) $y_vss 3 4
    danlay::via_stack $x(nb2.s) $tap(nb2) 1 3
    danlay::via_stack $x(nb2.s) $y_ground 3 5
    ttd::wire m5 $x(nb2.s) $y_ground $x(nb2.s) $y_vss_drop
    danlay::via_stack $x(nb2.s) $y_vss_drop 4 5
    foreach device [list $m14 $m1r] {
        set source [lindex [dict get $device columns] 1]
        danlay::rect m1 [expr {$source - 0.13}] [expr {$y_vss - 0.2}] [expr {$source + 0.13}] \
            [lindex [dict get $device ends] 0]
        danlay::via_stack $source $y_vss 1 4
    }

    # supply: the PMOS rows' sources and taps, and XM15
    danlay::via_stack $x(pb3.s) $tap(pb3) 1 4
    lassign $box(pb) tap_left - tap_right -
    danlay::rect nsubdiff [expr {$centre_p + $tap_left + 0.31}] [expr {$tap(pb1) - 0.21}] \
        [expr {$centre_p + $tap_right - 0.31}] [expr {$tap(pb2) + 0.21}]
    danlay::rect m1 [expr {$centre_p + $tap_left + 0.39}] [expr {$tap(pb1) - 0.15}] \
        [expr {$centre_p + $tap_right - 0.39}] [expr {$tap(pb2) + 0.15}]
    danlay::via_stack $x(pb1.s) $y_join 1 3
    danlay::via_stack $x(pb2.s) [expr {$y_join + 3.0}] 3 5
    danlay::via_stack $x(pm.s) $tap(pm) 1 3
    danlay::via_stack $x(pm.s) $y_source_pm 3 5
    ttd::wire m5 $x(pm.s) $y_source_pm $x(pm.s) $y_vdd_drop
    danlay::via_stack $x(pm.s) $y_vdd_drop 4 5
    set vdd15 [lindex [dict get $m15 columns] 1]
    set y_vdd15 [expr {[tcl::mathop::+ {*}[dict get $m15 ends]] / 2.0}]
    danlay::via_stack $vdd15 $y_vdd15 1 5
    ttd::wire m5 $vdd15 $y_vdd15 $vdd15 $y_vdd_drop
    danlay::via_stack $vdd15 $y_vdd_drop 4 5

    # net pb: the gates of the three rows, out at the left edge
    danlay::via_stack $x(pb2.g) $y_pb 3 4
    ttd::stub $y_pb $x(pb2.g)
    danlay::via_stack $x(pb1.g) $y_gate1 3 4
    ttd::bus $y_gate1 [list $x(pb1.g) m3] [list $x_pb m5]
    ttd::wire m5 $x_pb $y_gate1 $x_pb $y_pb
    danlay::via_stack $x_pb $y_pb 4 5

    # net nb: XM9's drains, the NMOS rows' gates and XM10c's drain
    danlay::via_stack $x(pb3.d0) $y_rows 3 5
    danlay::via_stack $x(pb2.d0) [expr {$y_join + 1.5}] 3 5
    danlay::via_stack $x(nb1.g) $y_gates 3 4
    ttd::bus $y_gates [list $x(nb1.g) m3] [list $x(pb2.d0) m5]
    ttd::wire m5 $x(pb2.d0) $y_drains $x(pb2.d0) $y_rows
    lassign [dict get $m10c columns] c0 c1 c2 c3
    ttd::strap_across [list $c0 $c2] $y_drains [expr {min($c0, $x(pb2.d0))}] [expr {max($c2, $x(pb2.d0))}]
    danlay::via_stack $x(pb2.d0) $y_drains 2 5

    # net nc: XM13's drains, XM14 and the cascodes' gates
    danlay::via_stack $x(pb3.d1) $y_rows 3 5
    set y_nc [expr {$y_join - 1.5}]
    danlay::via_stack $x(pb1.d1) $y_nc 3 5
    ttd::wire m5 $x(pb1.d1) $y_nc $x(pb1.d1) $y_rows
    ttd::bus $y_nc [list $x_nc m5] [list $x(pb1.d1) m5]
    ttd::wire m5 $x_nc $y_strap $x_nc $y_nc
    danlay::via_stack $x_nc $y_strap 1 5
    set drain14 [lindex [dict get $m14 columns] 0]
    ttd::strap_gates [dict get $m14 gate] [expr {$drain14 - 0.13}] [expr {[lindex [dict get $m11c gate_x] 1] + 0.05}] up
    danlay::rect m1 [expr {$drain14 - 0.13}] [lindex [dict get $m14 ends] 1] [expr {$drain14 + 0.13}] \
        [lindex [dict get $m14 gate] 1]

    # nets d10 and d11: the NMOS rows' first two outputs to the cascodes' sources
    set y_sources [expr {$bar + 0.2}]
    ttd::strap_below [list $c1 $c3] $bar
    ttd::wire m3 $x(nb1.d0) $y_sources $x(nb1.d0) [expr {$low(nb2.d0) + 0.3}]
    danlay::via_stack $x(nb1.d0) $y_sources 1 3
    set odd [lmap {- column} [dict get $m11c columns] {set column}]
    ttd::strap_below [lrange $odd 0 end-1] $bar
    danlay::rect m1 [expr {$x(nb1.d1) - 0.2}] $bar [lindex $odd 0] [expr {$bar + 0.4}]
    ttd::wire m3 $x(nb1.d1) $y_sources $x(nb1.d1) [expr {$low(nb2.d1) + 0.3}]
    danlay::via_stack $x(nb1.d1) $y_sources 1 3

    # net pm: XM11c's and XM12c's drains, and the gates of the output-level mirror
    set even [lmap {column -} [dict get $m11c columns] {set column}]
    ttd::strap_across $even $y_drains
    danlay::via_stack $x_pm $y_drains 2 5
    lassign [dict get $m12c columns] d12a s12 d12b
    set y_drain12 [expr {[lindex [dict get $m12c ends] 1] + 0.4}]
    foreach column [list $d12a $d12b] {
        danlay::rect m1 [expr {$column - 0.13}] [lindex [dict get $m12c ends] 1] [expr {$column + 0.13}] $y_drain12
    }
    danlay::rect m1 [expr {$d12a - 0.13}] [expr {$y_drain12 - 0.15}] [expr {$d12b + 0.13}] [expr {$y_drain12 + 0.15}]
    danlay::via_stack $x_pm $y_drain12 1 5
    ttd::wire m5 $x_pm $y_drains $x_pm $y_pm
    danlay::via_stack $x(pm.g) $y_pm 3 4
    ttd::stub $y_pm $x_pm
    danlay::via_stack $x_pm $y_pm 4 5

    # nets s12 and sr: the output-level mirror's drains to the PMOS cascodes
    danlay::via_stack $x(pm.d0) $y_source12 3 4
    danlay::via_stack $s12 $y_source12 1 4
    ttd::wire m4 $x(pm.d0) $y_source12 $s12 $y_source12
    set source_r [lindex [dict get $m5r columns] 1]
    danlay::via_stack $x(pm.d1) $y_source_r 3 4
    danlay::via_stack $source_r $y_source_r 1 4
    ttd::wire m4 $x(pm.d1) $y_source_r $source_r $y_source_r

    # net pc: the third NMOS output, the PMOS diode and cascode gates, and XCPC
    ttd::wire m3 $x(nb1.d2) [expr {$high(nb1.d2) - 0.3}] $x(nb1.d2) [expr {$low(nb2.d2) + 0.3}]
    danlay::via_stack $x(nb2.d2) $y_pc 3 4
    set gate_x1 [expr {$x_pc - 0.2}]
    ttd::strap_gates [dict get $m12c gate] $gate_x1 [expr {[lindex [dict get $m5r gate_x] 1] + 0.05}] down
    set y_gate_row [expr {[lindex [dict get $m12c gate] 0] + 0.03}]
    danlay::via_stack $x_pc $y_gate_row 1 3
    lassign [dict get $m15 columns] drain15 -
    ttd::strap_gates [dict get $m15 gate] $gate_x1 [expr {[lindex [dict get $m15 gate_x] 1] + 0.05}] down
    danlay::rect m1 [expr {$drain15 - 0.13}] [lindex [dict get $m15 gate] 1] [expr {$drain15 + 0.13}] \
        [lindex [dict get $m15 ends] 0]
    set y_gate15 [expr {[lindex [dict get $m15 gate] 0] + 0.03}]
    danlay::via_stack $x_pc $y_gate15 1 3
    ttd::wire m3 $x_pc $y_pc $x_pc $y_gate15
    danlay::via_stack $x_pc $y_pc 3 4

    # net vcm: XM5r's drain and the diode XM1r
    danlay::via_stack $x_vcm $y_source12 1 5
    ttd::wire m5 $x_vcm $y_vcm $x_vcm $y_source12
    danlay::via_stack $x_vcm $y_vcm 4 5
    lassign [dict get $m1r columns] drain1r -
    danlay::via_stack $drain1r $y_vcm 1 4
    ttd::stub $y_vcm $x_vcm
    lassign [dict get $m1r gate] g1 g2
    lassign [dict get $m1r gate_x] gx1 gx2
    danlay::rect m1 [expr {$drain1r - 0.13}] [lindex [dict get $m1r ends] 1] [expr {$drain1r + 0.13}] [expr {$g2 + 0.05}]
    danlay::rect m1 [expr {$drain1r - 0.13}] $g1 [expr {$gx2 + 0.05}] [expr {$g2 + 0.05}]

    # net pc on XCPC's gate straps at the outer edges, and vdd on a Metal1 bar
    # over the well tap between the two columns
    foreach transform [list $cap_a $cap_b] device [list $kit(cap_a) $kit(cap_b)] side {left right} {
        lassign [ttd::span $transform [dict get $device polycont]] x1 y1 x2 y2
        if {$side eq "left"} {
            danlay::rect m1 [expr {$x1 - 0.1}] $y1 $x2 $y2
            set strap [expr {$x1 + 0.06}]
        } else {
            danlay::rect m1 $x1 $y1 [expr {$x2 + 0.1}] $y2
            set strap [expr {$x2 - 0.06}]
        }
        danlay::via_stack $strap $y_pc 1 4
        set pc_end $strap
        lassign [ttd::columns_turned $device $transform] heights ends
        lassign $ends e1 e2
        foreach y $heights {
            if {$side eq "left"} {
                danlay::rect m1 $e2 [expr {$y - 0.13}] [expr {$tap_x1 + 0.1}] [expr {$y + 0.13}]
            } else {
                danlay::rect m1 [expr {$tap_x2 - 0.1}] [expr {$y - 0.13}] $e1 [expr {$y + 0.13}]
            }
        }
    }
    ttd::stub $y_pc $pc_end
    lassign [ttd::span $cap_a [dict get $kit(cap_a) diffusion]] - d1 - d2
    danlay::rect nsubdiff $tap_x1 $d1 $tap_x2 $d2
    danlay::rect nsubdiffcont [expr {$tap_x1 + 0.13}] [expr {$d1 + 0.13}] [expr {$tap_x2 - 0.13}] [expr {$d2 - 0.13}]
    danlay::rect m1 $tap_x1 [expr {$d1 + 0.06}] $tap_x2 [expr {$y_vdd + 0.2}]
    danlay::via_stack [expr {($tap_x1 + $tap_x2) / 2.0}] $y_vdd 1 4

    # one n-well over every PMOS device
    lassign [ttd::span $cap_a [dict get $kit(cap_a) bbox]] well_x1 well_y1 - well_y2
    danlay::rect nwell [expr {$centre_p + $pb_x1}] $pm_bottom [expr {$well_x1 + 0.5}] [expr {$top - $margin}]
    danlay::rect nwell $well_x1 $well_y1 $cap_right $well_y2

    # label the ports
    foreach name {pb pm pc vcm} y [list $y_pb $y_pm $y_pc $y_vcm] index {1 2 3 4} {
        danlay::pin $name m4 0 [expr {$y - $half}] 0.6 [expr {$y + $half}] $index
    }
    danlay::pin vdd m4 0 [expr {$top - $rail}] $right $top 5
    danlay::pin vss m4 0 0 $right $rail 6

    select top cell
    set bbox [box values]
    save $cell
    return [dict create cell $cell bbox $bbox ports {pb pm pc vcm vdd vss}]
}
