# Unit cap_cmim array

namespace eval danlay {
    # cap_cmim model card at the typical corner (capacitors_mod.lib, cornerCAP.lib)
    variable cmim_area_ff 1.5
    variable cmim_perimeter_ff 0.04
    # smallest and largest side the kit's Magic generator draws
    variable cmim_side_min 2.0
    variable cmim_side_max 30.0
}

# Side of a square cap_cmim unit for a value in fF, on the 10 nm grid
proc danlay::cmim_side {unit_ff} {
    variable cmim_area_ff
    variable cmim_perimeter_ff
    set a $cmim_area_ff
    set b [expr {4.0 * $cmim_perimeter_ff}]
    set side [expr {(-$b + sqrt($b * $b + 4.0 * $a * $unit_ff)) / (2.0 * $a)}]
    return [expr {round($side * 100.0) / 100.0}]
}

# Check options and derived values, and return the layout plan
proc danlay::caparray_plan {arguments} {
    variable cmim_side_min
    variable cmim_side_max
    set spec {
        unit_ff   50   {number 6.32 1351}
        side      0    {number 0 30}
        n         1    {int 1 64}
        cols      0    {int 0 64}
        dummies   1    {bool}
        switch    0    {number 0 8}
        common    com  {name}
    }
    set plan [danlay::options caparray $spec $arguments]
    dict with plan {}

    # unit side
    if {$side == 0} {
        set side [danlay::cmim_side $unit_ff]
    } else {
        danlay::check_grid caparray "-side" $side 10
    }
    if {$side < $cmim_side_min || $side > $cmim_side_max} {
        error "caparray: the unit side must be from $cmim_side_min to $cmim_side_max um, got $side um"
    }
    dict set plan side $side

    # switch finger, two fingers on a shared drain
    # The gate via must clear the drain stack above the finger, which needs
    # 0.6 um fingers, more than the kit's 0.15 um.
    if {$switch != 0} {
        set finger [expr {$switch / 2.0}]
        if {$finger < 0.6} {
            error "caparray: -switch must be at least 1.2 um, two fingers of at least 0.6 um, got $switch um"
        }
        danlay::check_grid caparray "the switch finger width (-switch / 2)" $finger 5
        dict set plan finger $finger
    }

    # arrangement
    if {$cols == 0} {
        set cols [expr {int(ceil(sqrt($n)))}]
    }
    if {$cols > $n} {
        error "caparray: -cols must be from 1 to -n ($n), got $cols"
    }
    set rows [expr {($n + $cols - 1) / $cols}]
    dict set plan cols $cols
    dict set plan rows $rows

    # tile pitch on the 10 nm grid, with room for one gate track a row beside the switch
    # The finger and track counts take the same 1e-6 tolerance, because a limit that
    # lands exactly on a whole count comes out of the floating-point sum just below it.
    set pitch [expr {ceil(($side + 3.28) * 100.0 - 1e-6) / 100.0}]
    if {$switch != 0} {
        set finger_max [expr {floor(($pitch - 1.645) * 200.0 + 1e-6) / 200.0}]
        if {$finger > $finger_max} {
            error "caparray: a [format %.2f $side] um unit leaves room for switch fingers up to $finger_max um, so -switch must be at most [expr {2 * $finger_max}] um, got $switch um"
        }
        set tracks [expr {int(floor(($pitch / 2.0 - 0.9) / 0.48 + 1e-6))}]
        if {$rows > $tracks} {
            error "caparray: $rows rows of switches need $rows gate tracks a column, but a [format %.2f $side] um unit leaves room for $tracks; raise -cols"
        }
    }
    dict set plan pitch $pitch
    return $plan
}

# Paint a bar from a tile centre toward one side, between two distances from the centre
proc danlay::caparray_bar {layer x y right up near far half_width} {
    if {$right} {
        set x1 [expr {$x + $right * $near}]
        set x2 [expr {$x + $right * $far}]
        danlay::rect $layer [expr {min($x1, $x2)}] [expr {$y - $half_width}] \
            [expr {max($x1, $x2)}] [expr {$y + $half_width}]
    } else {
        set y1 [expr {$y + $up * $near}]
        set y2 [expr {$y + $up * $far}]
        danlay::rect $layer [expr {$x - $half_width}] [expr {min($y1, $y2)}] \
            [expr {$x + $half_width}] [expr {max($y1, $y2)}]
    }
}

# Draw the array into a new cell and return its bounding box and ports
proc danlay::caparray {cell args} {
    set plan [danlay::caparray_plan $args]
    dict with plan {}
    set ring [expr {$dummies ? 1 : 0}]
    set columns [expr {$cols + 2 * $ring}]
    set lines [expr {$rows + 2 * $ring}]

    danlay::check_free caparray $cell

    # draw the kit devices first, so a failure leaves no cell behind
    set unit [danlay::device caparray cap_cmim [list w $side l $side doports 0]]
    if {$switch != 0} {
        set device [danlay::device caparray sg13_lv_nmos \
            [list w $finger l 0.13 nf 2 guard 0 doports 0 viasrc 0 viadrn 0 viagate 0]]
    }
    danlay::new_cell $cell caparray

    # tile roles
    set active [dict create]
    for {set k 0} {$k < $n} {incr k} {
        set column [expr {$k % $cols + $ring}]
        set line [expr {$k / $cols + $ring}]
        dict set active $column,$line $k
    }
    set half [expr {$pitch / 2.0}]
    set plate [expr {$side / 2.0 + 0.6}]
    set top [expr {$side / 2.0 - 0.2}]
    set width [expr {$columns * $pitch}]
    set height [expr {$lines * $pitch}]

    # units, and dummies where there is a ring
    # Without dummies an empty tile holds nothing, because there is no ring net to
    # tie its plates to and a floating unit would be one device too many in LVS.
    for {set column 0} {$column < $columns} {incr column} {
        for {set line 0} {$line < $lines} {incr line} {
            if {!$ring && ![dict exists $active $column,$line]} continue
            set x [expr {($column + 0.5) * $pitch}]
            set y [expr {($line + 0.5) * $pitch}]
            danlay::place $unit c${column}_$line $x $y
        }
    }

    # common top plates on TopMetal1
    # The top plate is the common one because it is smaller and further from the substrate
    # than the Metal5 plate, whose parasitic then only adds to the open residue in series.
    set ports [list $common]
    set near [expr {$top - 0.1}]

    # straps to active neighbours, stubs toward every other side, so that the
    # common plate covers the margin of each unit plate alike
    dict for {place k} $active {
        lassign [split $place ,] column line
        set x [expr {($column + 0.5) * $pitch}]
        set y [expr {($line + 0.5) * $pitch}]
        foreach {right up} {1 0 -1 0 0 1 0 -1} {
            if {![dict exists $active [expr {$column + $right}],[expr {$line + $up}]]} {
                danlay::caparray_bar m6 $x $y $right $up $near [expr {$plate + 0.1}] 0.82
            } elseif {$right + $up > 0} {
                danlay::caparray_bar m6 $x $y $right $up $near [expr {$pitch - $near}] 0.82
            }
        }
    }
    set x [expr {($ring + 0.5) * $pitch}]
    set y [expr {($ring + 0.5) * $pitch}]
    danlay::pin $common m6 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}] 1

    # dummy ring, both plates tied
    if {$ring} {
        for {set column 0} {$column < $columns} {incr column} {
            for {set line 0} {$line < $lines} {incr line} {
                if {[dict exists $active $column,$line]} continue
                set x [expr {($column + 0.5) * $pitch}]
                set y [expr {($line + 0.5) * $pitch}]
                foreach {right up} {1 0 0 1} {
                    set neighbour [expr {$column + $right}],[expr {$line + $up}]
                    if {[dict exists $active $neighbour]} continue
                    if {$column + $right >= $columns || $line + $up >= $lines} continue
                    set middle_x [expr {$x + $right * $half}]
                    set middle_y [expr {$y + $up * $half}]
                    danlay::caparray_bar m5 $x $y $right $up [expr {$plate - 0.1}] \
                        [expr {$pitch - $plate + 0.1}] $plate
                    danlay::caparray_bar m6 $x $y $right $up $near [expr {$pitch - $near}] 0.82
                    danlay::rect via5 [expr {$middle_x - 0.31}] [expr {$middle_y - 0.31}] \
                        [expr {$middle_x + 0.31}] [expr {$middle_y + 0.31}]
                }
            }
        }
    }

    # grounded metal5 shield on every tile boundary inside the ring, so that
    # no unit plate couples to its neighbours or sees the ring edge
    if {$ring} {
        for {set column 1} {$column < $columns} {incr column} {
            set x [expr {$column * $pitch}]
            danlay::rect m5 [expr {$x - 0.1}] [expr {$pitch / 2.0}] [expr {$x + 0.1}] [expr {$height - $pitch / 2.0}]
        }
        for {set line 1} {$line < $lines} {incr line} {
            set y [expr {$line * $pitch}]
            danlay::rect m5 [expr {$pitch / 2.0}] [expr {$y - 0.1}] [expr {$width - $pitch / 2.0}] [expr {$y + 0.1}]
        }
    }

    # unit plates as ports when there is no switch
    if {$switch == 0} {
        dict for {place k} $active {
            lassign [split $place ,] column line
            set x [expr {($column + 0.5) * $pitch - $plate}]
            set y [expr {($line + 0.5) * $pitch - $plate}]
            danlay::pin c$k m5 [expr {$x + 0.1}] [expr {$y + 0.1}] [expr {$x + 0.4}] [expr {$y + 0.4}] [expr {$k + 2}]
            lappend ports c$k
        }
        if {$ring} {
            set corner [expr {0.5 * $pitch - $plate}]
            danlay::pin vss m5 [expr {$corner + 0.1}] [expr {$corner + 0.1}] \
                [expr {$corner + 0.4}] [expr {$corner + 0.4}] [expr {$n + 2}]
            lappend ports vss
        }
    } else {
        danlay::caparray_switches $plan $device $active $ring $columns $lines
        for {set k 0} {$k < $n} {incr k} {
            lappend ports b$k
        }
        lappend ports vss
    }

    select top cell
    set bbox [box values]
    save $cell
    return [dict create cell $cell bbox $bbox ports $ports side $side pitch $pitch]
}

# Switches under the units, gate tracks and substrate rails
proc danlay::caparray_switches {plan device active ring columns lines} {
    dict with plan {}
    set width [expr {$columns * $pitch}]
    set finger_top [expr {$finger / 2.0}]
    set rail_high [expr {-($finger / 2.0 + 0.65)}]
    set rail_low [expr {$rail_high - 0.3}]
    set edge 0.66

    # switch, drain stack, gate pad and source ties in each active tile
    dict for {place k} $active {
        lassign [split $place ,] column line
        set x [expr {($column + 0.5) * $pitch}]
        set y [expr {($line + 0.5) * $pitch}]
        danlay::place $device sw$k $x $y
        danlay::via_stack $x $y

        # join the gate contacts and take them up to metal2
        set pad_low [expr {$y + $finger_top + 0.115}]
        danlay::rect m1 [expr {$x - 0.47}] $pad_low [expr {$x + 0.47}] [expr {$pad_low + 0.4}]
        danlay::rect m1 [expr {$x - 0.47}] [expr {$y - $finger_top - 0.325}] \
            [expr {$x + 0.47}] [expr {$y - $finger_top - 0.115}]
        # Snap the gate line once, because a finger that is an odd multiple of 5 nm puts
        # it on 2.5 nm, and snapping each edge alone can leave the bar and via 5 nm short.
        set gate_y [danlay::snap [expr {$pad_low + 0.2}]]
        danlay::rect m2 [expr {$x - 0.2}] [expr {$gate_y - 0.2}] [expr {$x + 0.2}] [expr {$gate_y + 0.2}]
        danlay::rect via1 [expr {$x - 0.1}] [expr {$gate_y - 0.1}] [expr {$x + 0.1}] [expr {$gate_y + 0.1}]

        # gate track down the column to the bottom edge
        set row [expr {$line - $ring}]
        set track [expr {$x - 0.6 - $row * 0.48}]
        danlay::rect m2 [expr {$track - 0.1}] [expr {$gate_y - 0.1}] $x [expr {$gate_y + 0.1}]
        danlay::rect m2 [expr {$track - 0.1}] 0 [expr {$track + 0.1}] [expr {$gate_y + 0.1}]
        danlay::pin b$k m2 [expr {$track - 0.1}] 0 [expr {$track + 0.1}] 0.2 [expr {$k + 2}]

        # substrate ties beside the switch, joined to the sources and the rail
        foreach side_sign {-1 1} {
            set inner [expr {$x + $side_sign * ($edge + 0.45)}]
            set outer [expr {$x + $side_sign * ($edge + 0.81)}]
            set left [expr {min($inner, $outer)}]
            set right [expr {max($inner, $outer)}]
            danlay::rect psubdiff $left [expr {$y - $finger_top}] $right [expr {$y + $finger_top}]
            danlay::rect psubdiffcont [expr {$left + 0.1}] [expr {$y - $finger_top + 0.1}] \
                [expr {$right - 0.1}] [expr {$y + $finger_top - 0.1}]
            danlay::rect m1 [expr {$left + 0.05}] [expr {$y + $rail_low}] \
                [expr {$right - 0.05}] [expr {$y + $finger_top - 0.05}]
            set source [expr {$x + $side_sign * 0.51}]
            set reach [expr {$inner + $side_sign * 0.15}]
            danlay::rect m1 [expr {min($source, $reach)}] [expr {$y - 0.1}] \
                [expr {max($source, $reach)}] [expr {$y + 0.1}]
        }
    }

    # rails along every row of switches, joined at both ends
    for {set line $ring} {$line < $rows + $ring} {incr line} {
        set y [expr {($line + 0.5) * $pitch}]
        danlay::rect m1 0.1 [expr {$y + $rail_low}] [expr {$width - 0.1}] [expr {$y + $rail_high}]
        if {$ring} {
            danlay::via_stack [expr {0.5 * $pitch}] [expr {$y + ($rail_low + $rail_high) / 2.0}]
            danlay::via_stack [expr {$width - 0.5 * $pitch}] [expr {$y + ($rail_low + $rail_high) / 2.0}]
        }
    }
    set first [expr {($ring + 0.5) * $pitch + $rail_low}]
    set last [expr {($rows + $ring - 0.5) * $pitch + $rail_high}]
    danlay::rect m1 0.1 $first 0.4 $last
    danlay::rect m1 [expr {$width - 0.4}] $first [expr {$width - 0.1}] $last
    danlay::pin vss m1 0.1 $first 0.4 [expr {$first + 0.3}] [expr {$n + 2}]

    # metal5 shield on the tile boundaries when there is no ring, tied to the rails
    # Each open unit plate floats, so without it a unit's step grows with the number
    # of its active neighbours. Each row boundary is tied at the right-hand rail, and
    # the column lines cross it. A single row ties its column lines on the row rail,
    # because under a wide finger that rail runs too close to a row boundary for a via.
    if {!$ring} {
        set height [expr {$lines * $pitch}]
        for {set column 1} {$column < $columns} {incr column} {
            set x [expr {$column * $pitch}]
            danlay::rect m5 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $height
            if {$lines == 1} {
                danlay::via_stack $x [expr {0.5 * $pitch + ($rail_low + $rail_high) / 2.0}]
            }
        }
        for {set line 1} {$line < $lines} {incr line} {
            set y [expr {$line * $pitch}]
            danlay::rect m5 0 [expr {$y - 0.1}] $width [expr {$y + 0.1}]
            danlay::via_stack [expr {$width - 0.25}] $y
        }
    }
}
