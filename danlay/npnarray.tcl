# npn13G2 1:N array

namespace eval danlay {
    # npn13G2 PCell outline, from its centre: p+ ring edges and ring width
    variable npn_ring_x 3.15
    variable npn_ring_low 3.13
    variable npn_ring_high 3.58
    variable npn_ring_width 0.5
    variable npn_cell danlay_npn13G2
}

# Odd divisors of a count, smallest first
proc danlay::odd_divisors {count} {
    set divisors {}
    for {set k 1} {$k <= $count} {incr k 2} {
        if {$count % $k == 0} {
            lappend divisors $k
        }
    }
    return $divisors
}

# Check options and derived values, and return the layout plan
proc danlay::npnarray_plan {arguments} {
    set spec {
        ratio    8   {int 2 80}
        nx       0   {int 0 81}
        dummies  1   {bool}
        ring     1   {bool}
    }
    set plan [danlay::options npnarray $spec $arguments]
    dict with plan {}
    scan $ratio %d ratio
    scan $nx %d nx
    set devices [expr {$ratio + 1}]

    # fit an odd-by-odd block around the single device
    if {$devices % 2 == 0} {
        error "npnarray: -ratio $ratio needs $devices devices, which no odd-by-odd block holds, so -ratio must be even from 2 to 80"
    }
    set divisors [danlay::odd_divisors $devices]
    if {$nx == 0} {
        foreach divisor $divisors {
            if {$divisor * $divisor >= $devices} {
                set nx $divisor
                break
            }
        }
    } elseif {$devices % $nx} {
        error "npnarray: -nx must be 0 or an odd divisor of the $devices devices of -ratio $ratio ([join $divisors {, }]), got $nx"
    }
    dict set plan ratio $ratio
    dict set plan nx $nx
    dict set plan ny [expr {$devices / $nx}]
    return $plan
}

# Draw the kit's npn13G2, with the default emitter of the netlist's npn13G2
proc danlay::npn_device {} {
    variable npn_cell
    danlay::kit_pcell npnarray $npn_cell npn13G2 33/0 {Nx=1 le=0.9u we=0.07u}
}

# Paint a substrate tap strip, its contacts 0.1 um inside, and Metal1 on top
proc danlay::npn_tap {x1 y1 x2 y2} {
    danlay::rect psubdiff $x1 $y1 $x2 $y2
    danlay::rect psubdiffcont [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    danlay::rect m1 $x1 $y1 $x2 $y2
}

# Draw the array into a new cell and return its bounding box and ports
proc danlay::npnarray {cell args} {
    variable npn_ring_x
    variable npn_ring_low
    variable npn_ring_high
    variable npn_ring_width
    set plan [danlay::npnarray_plan $args]
    dict with plan {}

    danlay::check_free npnarray $cell

    # draw the kit device first, so a failure leaves no cell behind
    set device [danlay::npn_device]

    danlay::new_cell $cell npnarray

    # set the pitch so that neighbouring p+ rings coincide
    set pitch_x [expr {2 * $npn_ring_x - $npn_ring_width}]
    set pitch_y [expr {$npn_ring_low + $npn_ring_high - $npn_ring_width}]
    set edge [expr {$dummies ? 1 : 0}]
    set columns [expr {$nx + 2 * $edge}]
    set rows [expr {$ny + 2 * $edge}]

    # keep the ptap ring 0.8 um clear of the device rings
    set gap 0.8
    set band 0.6
    set margin [expr {$ring ? $gap + $band : 0.2}]
    set left [expr {$margin + $npn_ring_x}]
    set bottom [expr {$margin + $npn_ring_low}]
    set array_right [expr {$left + ($columns - 1) * $pitch_x + $npn_ring_x}]
    set array_top [expr {$bottom + ($rows - 1) * $pitch_y + $npn_ring_high}]

    # place the devices, the single one at the centre and dummies around
    set centre_column [expr {$edge + $nx / 2}]
    set centre_row [expr {$edge + $ny / 2}]
    set roles [dict create]
    for {set column 0} {$column < $columns} {incr column} {
        for {set row 0} {$row < $rows} {incr row} {
            if {$column < $edge || $row < $edge || $column >= $edge + $nx || $row >= $edge + $ny} {
                set role dummy
            } elseif {$column == $centre_column && $row == $centre_row} {
                set role single
            } else {
                set role group
            }
            dict set roles $column,$row $role
            set x [expr {$left + $column * $pitch_x}]
            set y [expr {$bottom + $row * $pitch_y}]
            danlay::place $device q${column}_$row $x $y
        }
    }

    # contact every shared p+ ring, with Metal1 on to the ptap ring
    set half [expr {$npn_ring_width / 2.0}]
    set reach_x [expr {$ring ? $array_right + $gap + $band : $array_right}]
    set reach_y [expr {$ring ? $array_top + $gap + $band : $array_top}]
    set start [expr {$ring ? 0 : $margin}]
    for {set column 0} {$column <= $columns} {incr column} {
        set x [expr {$left - $npn_ring_x + $half + $column * $pitch_x}]
        danlay::npn_tap [expr {$x - $half}] $margin [expr {$x + $half}] $array_top
        danlay::rect m1 [expr {$x - $half}] $start [expr {$x + $half}] $reach_y
    }
    for {set row 0} {$row <= $rows} {incr row} {
        set y [expr {$bottom - $npn_ring_low + $half + $row * $pitch_y}]
        danlay::npn_tap $margin [expr {$y - $half}] $array_right [expr {$y + $half}]
        danlay::rect m1 $start [expr {$y - $half}] $reach_x [expr {$y + $half}]
    }

    # join collector to base, and a dummy's emitter to its ring
    # The PCell's collector bar lies 1.01 to 1.25 um above its centre, the base bar
    # 1.02 to 1.26 um below, and the emitter's Metal2 from -0.785 to 0.77 um.
    dict for {place role} $roles {
        lassign [split $place ,] column row
        set x [expr {$left + $column * $pitch_x}]
        set y [expr {$bottom + $row * $pitch_y}]
        danlay::rect m1 [expr {$x + 0.9}] [expr {$y + 1.01}] [expr {$x + 1.475}] [expr {$y + 1.25}]
        danlay::rect m1 [expr {$x + 0.95}] [expr {$y - 1.26}] [expr {$x + 1.475}] [expr {$y - 1.02}]
        danlay::rect m1 [expr {$x + 1.075}] [expr {$y - 1.26}] [expr {$x + 1.475}] [expr {$y + 1.7}]
        if {$role eq "dummy"} {
            danlay::rect m1 [expr {$x + 0.3}] [expr {$y - 0.15}] [expr {$x + $npn_ring_x - 0.2}] [expr {$y + 0.15}]
        }
    }

    # pick up the diode nodes, the single one on Metal4
    set first_column $edge
    set last_column [expr {$edge + $nx - 1}]
    set first_row $edge
    set last_row [expr {$edge + $ny - 1}]
    set first_x [expr {$left + $first_column * $pitch_x}]
    set last_x [expr {$left + $last_column * $pitch_x}]
    set bus_cn [expr {$first_x - $npn_ring_x + $half}]
    set bus_e [expr {$last_x + $npn_ring_x - $half}]
    set top_y [expr {$bottom + $last_row * $pitch_y + $npn_ring_high - $half}]
    set low_y [expr {$bottom + $first_row * $pitch_y - $npn_ring_low + $half}]
    dict for {place role} $roles {
        if {$role eq "dummy"} continue
        lassign [split $place ,] column row
        set x [expr {$left + $column * $pitch_x + 1.275}]
        set y [expr {$bottom + $row * $pitch_y + 1.5}]
        if {$role eq "single"} {
            danlay::via_stack $x $y 1 4
            danlay::rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] $top_y
            set single_x $x
        } else {
            danlay::via_stack $x $y 1 3
            danlay::rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 1.0}]
        }
    }

    # run the group node along each row to the left bus
    for {set row $first_row} {$row <= $last_row} {incr row} {
        set line_end ""
        for {set column $first_column} {$column <= $last_column} {incr column} {
            if {[dict get $roles $column,$row] eq "group"} {
                set line_end [expr {$left + $column * $pitch_x + 1.475}]
            }
        }
        if {$line_end eq ""} continue
        set y [expr {$bottom + $row * $pitch_y + 2.3}]
        danlay::rect m3 [expr {$bus_cn - 0.2}] [expr {$y - 0.2}] $line_end [expr {$y + 0.2}]
        danlay::via_stack $bus_cn $y 3 4
    }
    danlay::rect m4 [expr {$bus_cn - 0.2}] $low_y [expr {$bus_cn + 0.2}] $top_y

    # run the emitters along each row to the right bus
    for {set row $first_row} {$row <= $last_row} {incr row} {
        set y [expr {$bottom + $row * $pitch_y}]
        danlay::rect m2 [expr {$first_x - 0.925}] [expr {$y - 0.785}] [expr {$bus_e + 0.2}] [expr {$y + 0.77}]
        danlay::via_stack $bus_e $y 2 4
    }
    danlay::rect m4 [expr {$bus_e - 0.2}] $low_y [expr {$bus_e + 0.2}] $top_y

    # draw the ptap ring
    if {$ring} {
        danlay::npn_tap 0 0 $reach_x $band
        danlay::npn_tap 0 [expr {$reach_y - $band}] $reach_x $reach_y
        danlay::npn_tap 0 0 $band $reach_y
        danlay::npn_tap [expr {$reach_x - $band}] 0 $reach_x $reach_y
    }

    # label the ports at the top of the block
    danlay::pin c1 m4 [expr {$single_x - 0.2}] [expr {$top_y - 0.4}] [expr {$single_x + 0.2}] $top_y 1
    danlay::pin cn m4 [expr {$bus_cn - 0.2}] [expr {$top_y - 0.4}] [expr {$bus_cn + 0.2}] $top_y 2
    danlay::pin e m4 [expr {$bus_e - 0.2}] [expr {$top_y - 0.4}] [expr {$bus_e + 0.2}] $top_y 3
    danlay::pin sub m1 $margin $margin [expr {$margin + 0.5}] [expr {$margin + 0.5}] 4

    select top cell
    set bbox [box values]
    save $cell
    return [dict create cell $cell bbox $bbox ports {c1 cn e sub} nx $nx ny $ny \
        pitch [list $pitch_x $pitch_y]]
}
