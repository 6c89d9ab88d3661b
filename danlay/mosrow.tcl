# MOS rows: placement and wiring

namespace eval danlay {
    # diffusion gap between neighbouring devices (Act.b)
    variable mos_gap 0.21
    # Metal2 and Metal3 space, taken at the wide-metal value (Mn.e)
    variable mos_space 0.24
    # Gate tracks carry no DC current, so they stay narrow.
    variable mos_gate_track 0.4
    # Source and drain tracks are fitted over the contact columns, between these widths.
    variable mos_track_min 0.4
    variable mos_track_max 1.2
    # Metal3 verticals hold two Via2 cuts side by side.
    variable mos_slot_pitch 1.0
    variable mos_vertical_width 0.61
    variable mos_side_bar 0.4
    variable mos_row_gap 0.5
    variable mos_ring_margin 0.4
    variable mos_ring_width 0.5
}

# Check the finger width and return it on the grid
proc danlay::mos_finger {generator device width count} {
    set finger [expr {$width / double($count)}]
    if {$finger < 0.15 - 1e-9} {
        error "$generator: the finger width W/$count must be at least 0.15 um, got [format %.6g $finger] um"
    }
    # A finger or gate length that is an odd multiple of 5 nm can come out of the kit
    # generator 5 nm larger than the netlist asks for.
    set nm [expr {$finger * 1000.0}]
    if {abs($nm - round($nm / 10.0) * 10.0) > 1e-6} {
        error "$generator: the finger width W/$count must lie on the 10 nm grid, got [format %.6g $finger] um"
    }
    # The lv PMOS model loses current on fingers wider than 4 um.
    set widest [expr {$device eq "pmos" ? 4.0 : 30.0}]
    if {$finger > $widest + 1e-9} {
        error "$generator: a $device finger (W/$count) must be at most $widest um, got [format %.6g $finger] um"
    }
    return [expr {round($nm / 10.0) * 10.0 / 1000.0}]
}

# Check a value against a list of words
proc danlay::mos_choice {generator name value choices} {
    if {$value ni $choices} {
        error "$generator: -$name must be one of [join $choices {, }], got '$value'"
    }
}

# Check the ring type against the device
proc danlay::mos_ring_check {generator device ring} {
    if {$ring eq "none"} {
        return
    }
    set body [expr {$device eq "nmos" ? "ptap" : "ntap"}]
    if {$ring ne $body} {
        error "$generator: -ring must be none or $body for $device, got '$ring'"
    }
}

# Plan, lay out and draw one row generator's cell, and return its bounding box and ports
proc danlay::mos_generate {generator cell arguments} {
    set options [danlay::${generator}_plan $arguments]
    set ring [dict get $options ring]
    danlay::mos_free $generator $cell $ring
    set layout [danlay::${generator}_layout $options]
    set result [danlay::mos_cell $generator $cell [dict get $layout plan] $ring [dict get $layout ports]]
    dict set result finger [dict get $options finger]
    dict set result sequence [dict get $layout sequence]
    return $result
}

# Check that the cell name, and those of a ringed cell's subcells, are free
proc danlay::mos_free {generator cell ring} {
    set names [list $cell]
    if {$ring ne "none"} {
        lappend names ${cell}_pair ${cell}_ring
    }
    danlay::check_free $generator {*}$names
}

# Draw one kit device and measure it
# Offsets are in um from the device origin. The kit centres the cell on its
# bounding box, so with the poly contact on one side only the gate sits off centre.
proc danlay::mos_device {generator kind finger length fingers side} {
    set parameters [list w $finger l $length nf $fingers guard 0 doports 0 \
        viasrc 0 viadrn 0 viagate 0 \
        topc [expr {$side eq "up"}] botc [expr {$side eq "down"}]]
    set cell [danlay::device $generator sg13_lv_$kind $parameters]
    set diffusion [string index $kind 0]diff
    load $cell -quiet
    select top cell
    set bbox [box values]
    set measured [dict create cell $cell bbox $bbox fingers $fingers side $side]
    foreach {name layer} [list contact ${diffusion}c gate $kind polycont polycont \
            diffusion $diffusion poly poly] {
        box values {*}$bbox
        select area $layer
        dict set measured $name [select bbox]
        select clear
    }
    lassign [dict get $measured contact] x1 - x2 -
    set first [expr {$x1 + 0.08}]
    dict set measured first $first
    dict set measured pitch [expr {($x2 - 0.08 - $first) / $fingers}]
    return $measured
}

# Draw every device of a plan, or none
proc danlay::mos_devices {generator kind devices} {
    set before [cellname list allcells]
    set drawn [dict create]
    try {
        dict for {key spec} $devices {
            dict with spec {
                set measured [danlay::mos_device $generator $kind $finger $length $fingers $side]
            }
            dict set drawn $key $measured
        }
    } on error message {
        danlay::mos_discard $before
        error $message
    }
    return $drawn
}

# Remove the cells that a failed call added to those in memory before it
# The kit hands back an existing cell for parameters it has drawn before, so
# only cells new to this call may go.
proc danlay::mos_discard {before} {
    foreach cell [lreverse [cellname list allcells]] {
        if {$cell ni $before && $cell ne "danlay_scratch"} {
            catch {cellname delete $cell}
        }
    }
}

# Paint a via area centred on a snapped point, as danlay::via_stack does
proc danlay::mos_via {layer x y width height} {
    set x [danlay::snap $x]
    set y [danlay::snap $y]
    danlay::rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Size the via area that a track of this width holds
proc danlay::mos_via_height {track} {
    set cuts [expr {max(1, int(($track - 0.01 + 0.22 + 1e-9) / 0.41))}]
    return [expr {$cuts * 0.19 + ($cuts - 1) * 0.22 + 0.01}]
}

# Fit the source and drain track widths into the contact columns
proc danlay::mos_track_widths {count column_height} {
    variable mos_space
    variable mos_track_min
    variable mos_track_max
    set width [expr {($column_height - 0.09 - ($count - 1) * $mos_space) / $count}]
    set width [expr {floor($width * 100.0 + 1e-6) / 100.0}]
    return [expr {min($mos_track_max, max($mos_track_min, $width))}]
}

# Lay out the rows vertically and horizontally
# Heights are taken from the placed device origins, not from the requested row
# centres, so that every offset measured in the kit cell stays on the grid.
proc danlay::mos_layout {plan measured} {
    variable mos_gap
    variable mos_space
    variable mos_gate_track
    variable mos_row_gap
    set rows {}
    set top ""
    foreach row [dict get $plan rows] {
        set side [dict get $row side]
        set sign [expr {$side eq "up" ? 1 : -1}]
        set unit [dict get $measured [dict get $row reference]]

        # measure offsets from the gate centre, positive toward the poly contacts
        lassign [dict get $unit gate] - gy1 - gy2
        set centre [expr {($gy1 + $gy2) / 2.0}]
        set local [dict create]
        foreach name {contact polycont diffusion poly} {
            lassign [dict get $unit $name] - y1 - y2
            set a [expr {$sign * ($y1 - $centre)}]
            set b [expr {$sign * ($y2 - $centre)}]
            dict set local $name [list [expr {min($a, $b)}] [expr {max($a, $b)}]]
        }
        lassign [dict get $local contact] c1 c2
        lassign [dict get $local polycont] q1 q2
        lassign [dict get $local poly] p1 p2
        lassign [dict get $local diffusion] d1 d2

        # stack gate tracks above the poly contacts
        set gate {}
        set edge $q2
        foreach net [dict get $row gate_tracks] {
            set width $mos_gate_track
            lappend gate [list $net [expr {$edge + $width / 2.0}] $width]
            set edge [expr {$edge + $width + $mos_space}]
        }
        lassign [lindex $gate end] - last width
        set riser_top [expr {$last + [danlay::mos_via_height $width] / 2.0 + 0.05}]
        set upper [expr {max($riser_top, $last + $width / 2.0, $p2)}]

        # stack source and drain tracks down from the top of the contact columns
        set nets [dict get $row sd_tracks]
        set width [danlay::mos_track_widths [llength $nets] [expr {$c2 - $c1}]]
        set sd {}
        set edge [expr {$c2 - 0.045}]
        foreach net $nets {
            lappend sd [list $net [expr {$edge - $width / 2.0}] $width]
            set edge [expr {$edge - $width - $mos_space}]
        }
        lassign [lindex $sd end] - last width
        set column_end [expr {min($c1, $last - [danlay::mos_via_height $width] / 2.0 - 0.05)}]
        set lower [expr {min($column_end, $p1, $d1)}]

        # stack on the row below
        if {$sign > 0} {
            set low $lower
            set high $upper
        } else {
            set low [expr {-$upper}]
            set high [expr {-$lower}]
        }
        set y [expr {$top eq "" ? -$low : $top + $mos_row_gap - $low}]
        set origin_y [danlay::snap [expr {$y - $centre}]]
        set y [expr {$origin_y + $centre}]
        set top [expr {$y + $high}]

        # convert to absolute heights
        set to_abs [list apply {{y sign value} {expr {$y + $sign * $value}}} $y $sign]
        set gate_abs {}
        foreach track $gate {
            lassign $track net centre_local width
            lappend gate_abs [list $net [{*}$to_abs $centre_local] $width]
        }
        set sd_abs {}
        foreach track $sd {
            lassign $track net centre_local width
            lappend sd_abs [list $net [{*}$to_abs $centre_local] $width]
        }
        set entry [dict merge $row [dict create y $y origin_y $origin_y sign $sign \
            gate_abs $gate_abs sd_abs $sd_abs \
            strap [list [{*}$to_abs $q1] [{*}$to_abs $q2]] \
            riser_top [{*}$to_abs $riser_top] \
            column_start [{*}$to_abs $c2] column_end [{*}$to_abs $column_end] \
            contact [list [{*}$to_abs $c1] [{*}$to_abs $c2]] \
            low [expr {$y + $low}] high [expr {$y + $high}] \
            diffusion [list [{*}$to_abs $d1] [{*}$to_abs $d2]]]]

        # place the slots, centred on x = 0
        set widths {}
        set total 0.0
        foreach slot [dict get $row slots] {
            set device [dict get $measured [dict get $slot device]]
            lassign [dict get $device diffusion] x1 - x2 -
            lappend widths [expr {$x2 - $x1}]
            set total [expr {$total + $x2 - $x1}]
        }
        set total [expr {$total + $mos_gap * ([llength $widths] - 1)}]
        set lefts [danlay::mos_lefts $row $widths $rows $total]
        set placed {}
        foreach slot [dict get $row slots] width $widths left $lefts {
            set device [dict get $measured [dict get $slot device]]
            lassign [dict get $device diffusion] x1 - - -
            set origin_x [expr {$left - $x1}]
            set first [expr {$origin_x + [dict get $device first]}]
            set pitch [dict get $device pitch]
            set fingers [dict get $device fingers]
            set columns {}
            for {set k 0} {$k <= $fingers} {incr k} {
                lappend columns [expr {$first + $k * $pitch}]
            }
            lassign [dict get $device polycont] px1 - px2 -
            dict set slot origin_x $origin_x
            dict set slot columns_x $columns
            dict set slot polycont_x [list [expr {$origin_x + $px1}] [expr {$origin_x + $px2}]]
            dict set slot centre_x [expr {([lindex $columns 0] + [lindex $columns end]) / 2.0}]
            dict set slot span [list $left [expr {$left + $width}]]
            lappend placed $slot
        }
        dict set entry placed $placed
        dict set entry left [lindex [dict get [lindex $placed 0] columns_x] 0]
        dict set entry right [lindex [dict get [lindex $placed end] columns_x] end]
        set active [lsearch -all -inline -index 1 -exact \
            [lmap slot $placed {list [dict get $slot columns_x] [dict get $slot dummy]}] 0]
        dict set entry active_left [lindex $active 0 0 0]
        dict set entry active_right [lindex $active end 0 end]
        lappend rows $entry
    }
    return $rows
}

# Find the left diffusion edge of every slot in a row
# A row with an align entry centres each unit over the unit of that row below it,
# where every unit fits; otherwise the units are packed from the left.
proc danlay::mos_lefts {row widths rows total} {
    variable mos_gap
    set slots [dict get $row slots]
    set units [lsearch -all -index 1 [lmap slot $slots {list [dict get $slot device] [dict get $slot dummy]}] 0]
    if {[dict exists $row align]} {
        set below [lsearch -all -inline -index 1 \
            [lmap slot [dict get [lindex $rows [dict get $row align]] placed] {list [dict get $slot span] [dict get $slot dummy]}] 0]
        set fits [expr {[llength $below] == [llength $units]}]
        foreach index $units under $below {
            lassign [lindex $under 0] a b
            if {$fits && [lindex $widths $index] > $b - $a + 1e-9} {
                set fits 0
            }
        }
        if {$fits} {
            set lefts [lrepeat [llength $slots] 0.0]
            foreach index $units under $below {
                lassign [lindex $under 0] a b
                lset lefts $index [danlay::snap [expr {($a + $b - [lindex $widths $index]) / 2.0}]]
            }
            set first [lindex $units 0]
            set last [lindex $units end]
            for {set index [expr {$first - 1}]} {$index >= 0} {incr index -1} {
                lset lefts $index [expr {[lindex $lefts [expr {$index + 1}]] - $mos_gap - [lindex $widths $index]}]
            }
            for {set index [expr {$last + 1}]} {$index < [llength $slots]} {incr index} {
                set previous [expr {$index - 1}]
                lset lefts $index [expr {[lindex $lefts $previous] + [lindex $widths $previous] + $mos_gap}]
            }
            return $lefts
        }
    }
    set left [danlay::snap [expr {-$total / 2.0}]]
    set lefts {}
    foreach width $widths {
        lappend lefts $left
        set left [expr {$left + $width + $mos_gap}]
    }
    return $lefts
}

# Assign Metal3 verticals to slots
# A pair takes the slots -k and +k, so that its two nets see mirrored wiring;
# a single takes the first free slot from the centre out.
proc danlay::mos_slots {groups} {
    set taken {}
    set result {}
    foreach group $groups number [danlay::range [llength $groups]] {
        lassign $group kind verticals
        set spans {}
        foreach vertical $verticals {
            lappend spans [dict get $vertical span]
        }
        if {$kind eq "pair"} {
            set candidates {}
            for {set k 1} {$k < 64} {incr k} {
                lappend candidates [list [expr {-$k}] $k]
            }
        } else {
            set candidates {0}
            for {set k 1} {$k < 64} {incr k} {
                lappend candidates [expr {-$k}] $k
            }
        }
        foreach candidate $candidates {
            set free 1
            foreach slot $candidate span $spans {
                foreach used $taken {
                    lassign $used other low high
                    if {$other == $slot && [lindex $span 0] < $high + 0.5 && [lindex $span 1] > $low - 0.5} {
                        set free 0
                    }
                }
            }
            if {$free} break
        }
        foreach slot $candidate vertical $verticals span $spans {
            lappend taken [list $slot {*}$span]
            dict set vertical slot $slot
            dict set vertical group $number
            lappend result $vertical
        }
    }
    return $result
}

# Look up a track given as {row zone index}
proc danlay::mos_track {rows point} {
    lassign $point row zone index
    set key [expr {$zone eq "gate" ? "gate_abs" : "sd_abs"}]
    return [lindex [dict get [lindex $rows $row] $key] $index]
}

# Draw the rows of a plan into the current cell and return its geometry
proc danlay::mos_draw {plan measured} {
    variable mos_slot_pitch
    variable mos_vertical_width
    variable mos_side_bar
    set kind [dict get $plan kind]
    set rows [danlay::mos_layout $plan $measured]
    set dummies [expr {[dict get $plan dummies] > 0}]

    # find the vertical extent of the rows
    set low [dict get [lindex $rows 0] low]
    set high [dict get [lindex $rows end] high]
    set diffusion_low [lindex [dict get [lindex $rows 0] diffusion] 0]

    # give the Metal3 verticals their slots
    set groups {}
    foreach group [dict get $plan verticals] {
        lassign $group kind_of verticals
        set spanned {}
        foreach vertical $verticals {
            set ends {}
            foreach point [dict get $vertical tracks] {
                lassign [danlay::mos_track $rows $point] - y width
                lappend ends $y
            }
            switch -- [dict get $vertical edge] {
                top {lappend ends $high}
                bottom {lappend ends $low}
            }
            dict set vertical span [list [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]]
            lappend spanned $vertical
        }
        if {$kind_of eq "pair"} {
            set ends [concat {*}[lmap vertical $spanned {dict get $vertical span}]]
            set union [list [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]]
            set spanned [lmap vertical $spanned {dict set vertical span $union}]
        }
        lappend groups [list $kind_of $spanned]
    }
    set verticals [danlay::mos_slots $groups]

    # span each zone's tracks over its units and verticals
    set half_via [expr {$mos_vertical_width / 2.0}]
    set spans [dict create]
    foreach row $rows index [danlay::range [llength $rows]] {
        set x1 [expr {[dict get $row active_left] - 0.15}]
        set x2 [expr {[dict get $row active_right] + 0.15}]
        foreach zone {gate sd} {
            dict set spans $index,$zone [list $x1 $x2]
        }
    }
    foreach vertical $verticals {
        set x [expr {[dict get $vertical slot] * $mos_slot_pitch}]
        foreach point [dict get $vertical tracks] {
            lassign $point row zone
            lassign [dict get $spans $row,$zone] x1 x2
            dict set spans $row,$zone [list [expr {min($x1, $x - $half_via - 0.05)}] \
                [expr {max($x2, $x + $half_via + 0.05)}]]
        }
    }

    # put the dummies' side bars outside every row
    set outer_left 0.0
    set outer_right 0.0
    foreach row $rows {
        set outer_left [expr {min($outer_left, [dict get $row left] - 0.13)}]
        set outer_right [expr {max($outer_right, [dict get $row right] + 0.13)}]
    }
    set bar_left [list [expr {$outer_left - $mos_side_bar}] $outer_left]
    set bar_right [list $outer_right [expr {$outer_right + $mos_side_bar}]]

    # put the substrate or well tap under the rows
    set tap ""
    if {[dict get $plan tap]} {
        set tap_top [expr {min($low - 0.3, $diffusion_low - 0.7)}]
        set tap [list [expr {$outer_left - $mos_side_bar}] [expr {$tap_top - 0.42}] \
            [expr {$outer_right + $mos_side_bar}] $tap_top]
        set low [lindex $tap 1]
    }

    # draw devices, straps, columns and vias
    foreach row $rows index [danlay::range [llength $rows]] {
        danlay::mos_draw_row $row $index $measured $bar_left $bar_right
    }

    # draw tracks
    foreach row $rows index [danlay::range [llength $rows]] {
        foreach zone {gate sd} key {gate_abs sd_abs} {
            lassign [dict get $spans $index,$zone] x1 x2
            foreach track [dict get $row $key] {
                lassign $track net y width
                danlay::rect m2 $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
            }
        }
    }

    # draw side bars
    if {$dummies} {
        set bar_low [expr {$tap eq "" ? [dict get [lindex $rows 0] low] : [lindex $tap 1] + 0.06}]
        set bar_high [dict get [lindex $rows end] high]
        foreach bar [list $bar_left $bar_right] {
            danlay::rect m1 [lindex $bar 0] $bar_low [lindex $bar 1] $bar_high
        }
    }

    # draw the tap strip
    if {$tap ne ""} {
        lassign $tap x1 y1 x2 y2
        set diffusion [expr {$kind eq "nmos" ? "psubdiff" : "nsubdiff"}]
        danlay::rect $diffusion $x1 $y1 $x2 $y2
        danlay::rect ${diffusion}cont [expr {$x1 + 0.13}] [expr {$y1 + 0.13}] \
            [expr {$x2 - 0.13}] [expr {$y2 - 0.13}]
        danlay::rect m1 [expr {$x1 + 0.08}] [expr {$y1 + 0.06}] [expr {$x2 - 0.08}] [expr {$y2 - 0.06}]
    }

    # find the extent of every Metal3 vertical
    # Both of a pair get the extent of the longer one, so that A and B see equal
    # Metal3 lengths; each keeps its vias on its own tracks.
    set extents [dict create]
    foreach vertical $verticals {
        set ends {}
        foreach point [dict get $vertical tracks] {
            lassign [danlay::mos_track $rows $point] - y width
            set height [danlay::mos_via_height $width]
            lappend ends [expr {$y - $height / 2.0 - 0.05}] [expr {$y + $height / 2.0 + 0.05}]
        }
        switch -- [dict get $vertical edge] {
            top {lappend ends $high}
            bottom {lappend ends $low}
        }
        set group [dict get $vertical group]
        if {[dict exists $extents $group]} {
            lappend ends {*}[dict get $extents $group]
        }
        dict set extents $group [list [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]]
    }

    # draw Metal3 verticals
    set leads {}
    foreach vertical $verticals {
        set x [expr {[dict get $vertical slot] * $mos_slot_pitch}]
        foreach point [dict get $vertical tracks] {
            lassign [danlay::mos_track $rows $point] - y width
            danlay::mos_via via2 $x $y $mos_vertical_width [danlay::mos_via_height $width]
        }
        lassign [dict get $extents [dict get $vertical group]] y1 y2
        danlay::rect m3 [expr {$x - $half_via}] $y1 [expr {$x + $half_via}] $y2
        if {[dict get $vertical edge] ne "none"} {
            lappend leads [dict create net [dict get $vertical net] edge [dict get $vertical edge] \
                x $x label [dict get $vertical label]]
        }
    }

    # cover PMOS rows and their tap with n-well
    set left [expr {$outer_left - $mos_side_bar}]
    set right [expr {$outer_right + $mos_side_bar}]
    if {$kind eq "pmos"} {
        set well_low [expr {$tap eq "" ? $diffusion_low : [lindex $tap 1]}]
        set well_high [lindex [dict get [lindex $rows end] diffusion] 1]
        foreach row $rows {
            set well_high [expr {max($well_high, [lindex [dict get $row diffusion] 1])}]
        }
        danlay::rect nwell [expr {$left - 0.31}] [expr {$well_low - 0.31}] \
            [expr {$right + 0.31}] [expr {$well_high + 0.31}]
    }

    return [dict create rows $rows leads $leads tap $tap low $low high $high \
        left $left right $right bars [list $bar_left $bar_right] dummies $dummies]
}

# Draw one row with its straps, risers, columns and dummy ties
proc danlay::mos_draw_row {row index measured bar_left bar_right} {
    set sign [dict get $row sign]
    lassign [dict get $row strap] strap1 strap2
    set strap_low [expr {min($strap1, $strap2)}]
    set strap_high [expr {max($strap1, $strap2)}]
    set column_start [dict get $row column_start]
    set column_end [dict get $row column_end]
    set column_low [expr {min($column_start, $column_end)}]
    set column_high [expr {max($column_start, $column_end)}]
    set riser_top [dict get $row riser_top]
    set riser_low [expr {min($riser_top, $sign > 0 ? $strap_low : $strap_high)}]
    set riser_high [expr {max($riser_top, $sign > 0 ? $strap_low : $strap_high)}]
    set gate_tracks [dict get $row gate_abs]
    set sd_tracks [dict get $row sd_abs]
    set origin_y [dict get $row origin_y]

    foreach slot [dict get $row placed] number [danlay::range [llength [dict get $row placed]]] {
        set device [dict get $measured [dict get $slot device]]
        danlay::place [dict get $device cell] r${index}_$number [dict get $slot origin_x] $origin_y
        lassign [dict get $slot polycont_x] px1 px2
        set columns [dict get $slot columns_x]

        # join the poly contacts, out to the side bar for a dummy
        set x1 [expr {$px1 - 0.05}]
        set x2 [expr {$px2 + 0.05}]
        if {[dict get $slot dummy]} {
            if {[dict get $slot centre_x] < 0} {
                set x1 [expr {[lindex $bar_left 1] - 0.05}]
            } else {
                set x2 [expr {[lindex $bar_right 0] + 0.05}]
            }
        }
        danlay::rect m1 $x1 $strap_low $x2 $strap_high

        # extend the columns into the track zone
        foreach x $columns {
            danlay::rect m1 [expr {$x - 0.13}] $column_low [expr {$x + 0.13}] $column_high
        }

        if {[dict get $slot dummy]} {
            # tie the dummy's columns to the side bar at their far end
            set bar_y1 [expr {$sign > 0 ? $column_low : $column_high - 0.26}]
            if {[dict get $slot centre_x] < 0} {
                set x1 [expr {[lindex $bar_left 1] - 0.05}]
                set x2 [expr {[lindex $columns end] + 0.13}]
            } else {
                set x1 [expr {[lindex $columns 0] - 0.13}]
                set x2 [expr {[lindex $bar_right 0] + 0.05}]
            }
            danlay::rect m1 $x1 $bar_y1 $x2 [expr {$bar_y1 + 0.26}]
            continue
        }

        # raise the gate to its own track at the unit centre
        set x [dict get $slot centre_x]
        danlay::rect m1 [expr {$x - 0.13}] $riser_low [expr {$x + 0.13}] $riser_high
        foreach track $gate_tracks {
            lassign $track net y width
            if {$net eq [dict get $slot gate]} {
                danlay::mos_via via1 $x $y 0.2 [danlay::mos_via_height $width]
            }
        }

        # drop each column onto its own track
        foreach x $columns net [dict get $slot columns] {
            foreach track $sd_tracks {
                lassign $track track_net y width
                if {$track_net eq $net} {
                    danlay::mos_via via1 $x $y 0.2 [danlay::mos_via_height $width]
                }
            }
        }
    }
}

# List the integers from 0 below a count
proc danlay::range {count} {
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        lappend values $k
    }
    return $values
}

# Assign source and drain to the columns of a unit
# An even finger count puts sources at both ends; an odd one starts from the
# left, or from the right when flipped, so that neighbours mirror each other.
proc danlay::mos_columns {fingers source drain flipped} {
    set nets {}
    for {set k 0} {$k <= $fingers} {incr k} {
        set even [expr {$k % 2 == 0}]
        if {$fingers % 2 == 1 && $flipped} {
            set even [expr {!$even}]
        }
        lappend nets [expr {$even ? $source : $drain}]
    }
    return $nets
}

# Draw a plan as CELL, with or without a guard ring, and label its ports
# ports is a list of {name kind} in port order, where kind is lead or body.
# A failure after the kit devices are drawn removes every cell of the call.
proc danlay::mos_cell {generator cell plan ring ports} {
    set before [cellname list allcells]
    set measured [danlay::mos_devices $generator [dict get $plan kind] [dict get $plan devices]]
    try {
        if {$ring eq "none"} {
            set bbox [danlay::mos_bare $generator $cell $plan $measured $ports]
        } else {
            set bbox [danlay::mos_ringed $generator $cell $plan $measured $ring $ports]
        }
    } on error message {
        danlay::mos_discard $before
        foreach name [list $cell ${cell}_pair ${cell}_ring] {
            file delete [file join [pwd] $name.mag]
        }
        if {![string match "$generator: *" $message]} {
            set message "$generator: $message"
        }
        error $message
    }

    # keep the kit devices beside the cell, so that the folder holds its whole hierarchy
    foreach device [dict values $measured] {
        writeall force [dict get $device cell]
    }
    return [dict create cell $cell bbox $bbox ports [lmap port $ports {lindex $port 0}]]
}

# Draw the rows with their own tap and label the ports
proc danlay::mos_bare {generator cell plan measured ports} {
    dict set plan tap 1
    danlay::new_cell $cell $generator
    set drawn [danlay::mos_draw $plan $measured]

    # label leads at their ends and the body on the tap
    set index 1
    foreach port $ports {
        lassign $port name what
        if {$what eq "body"} {
            lassign [dict get $drawn tap] x1 y1 x2 y2
            set x [expr {($x1 + $x2) / 2.0}]
            danlay::pin $name m1 [expr {$x - 0.15}] [expr {$y1 + 0.06}] [expr {$x + 0.15}] [expr {$y2 - 0.06}] $index
        } else {
            danlay::mos_lead_pin $drawn $name [dict get $drawn low] [dict get $drawn high] $index
        }
        incr index
    }
    select top cell
    set bbox [box values]
    save $cell
    return $bbox
}

# Draw the rows as instance pair inside a guard ring, and label the ports in CELL
proc danlay::mos_ringed {generator cell plan measured ring ports} {
    variable mos_ring_margin
    variable mos_ring_width

    # draw the rows without a tap
    dict set plan tap 0
    set pair ${cell}_pair
    danlay::new_cell $pair $generator
    set drawn [danlay::mos_draw $plan $measured]
    select top cell
    lassign [box values] x1 y1 x2 y2
    save $pair

    # draw the ring around them
    set body [lindex [lsearch -inline -index 1 $ports body] 0]
    set inner [lmap value [list [expr {$x1 - $mos_ring_margin}] [expr {$y1 - $mos_ring_margin}] \
        [expr {$x2 + $mos_ring_margin}] [expr {$y2 + $mos_ring_margin}]] {danlay::snap $value}]
    set ring_cell ${cell}_ring
    set outer [dict get [danlay::guardring $ring_cell -type $ring -inner $inner \
        -width $mos_ring_width -metal 1 -net $body] outer]
    lassign $inner ix1 iy1 ix2 iy2
    lassign $outer ox1 oy1 ox2 oy2

    # place both
    danlay::new_cell $cell $generator
    danlay::place $pair pair 0 0
    danlay::place $ring_cell ring 0 0

    # join the dummies' side bars to the ring
    if {[dict get $drawn dummies]} {
        set bar_low [dict get [lindex [dict get $drawn rows] 0] low]
        set bar_high [dict get [lindex [dict get $drawn rows] end] high]
        lassign [dict get $drawn bars] left right
        danlay::rect m1 [expr {$ix1 - 0.1}] $bar_low [lindex $left 1] $bar_high
        danlay::rect m1 [lindex $right 0] $bar_low [expr {$ix2 + 0.1}] $bar_high
    }

    # take the leads out through the ring on Metal3 and label the body on the ring
    set index 1
    foreach port $ports {
        lassign $port name what
        if {$what eq "body"} {
            set x [expr {($ix1 + $ox1) / 2.0}]
            set y [expr {($iy1 + $iy2) / 2.0}]
            danlay::rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
            danlay::pin $name m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] $index
        } else {
            danlay::mos_lead_pin $drawn $name [expr {$oy1 - 0.5}] [expr {$oy2 + 0.5}] $index 1
        }
        incr index
    }
    select top cell
    set bbox [box values]
    save $cell
    return $bbox
}

# Label a port at the end of its lead, extending the lead first if asked
proc danlay::mos_lead_pin {drawn name low high index {extend 0}} {
    variable mos_vertical_width
    set half [expr {$mos_vertical_width / 2.0}]
    foreach lead [dict get $drawn leads] {
        if {[dict get $lead net] ne $name || ![dict get $lead label]} continue
        set x [dict get $lead x]
        if {[dict get $lead edge] eq "top"} {
            set from [dict get $drawn high]
            set y $high
            set pin [list [expr {$y - 0.3}] $y]
        } else {
            set from [dict get $drawn low]
            set y $low
            set pin [list $y [expr {$y + 0.3}]]
        }
        if {$extend} {
            danlay::rect m3 [expr {$x - $half}] [expr {min($from, $y)}] [expr {$x + $half}] [expr {max($from, $y)}]
        }
        danlay::pin $name m3 [expr {$x - $half}] [lindex $pin 0] [expr {$x + $half}] [lindex $pin 1] $index
        return
    }
    error "no lead for port $name"
}
