# Tap guard ring

namespace eval danlay {
    # contact rows: cut, cut space, diffusion enclosure (Cnt.a, Cnt.b, Cnt.c)
    variable ring_cut 0.16
    variable ring_cut_space 0.18
    variable ring_cut_enclosure 0.07
    # via1 rows: space between via areas, metal enclosure (V1.b, V1.c1, M2.c1)
    variable ring_via_space 0.22
    variable ring_via_enclosure 0.05
    # n-well past the ntap diffusion (NW.e)
    variable ring_well_margin 0.24
    # inner rectangle and coordinate limits
    # A side row of vias needs an inner side of 0.54 um, rounded up here to 0.6 um.
    variable ring_inner_min 0.6
    variable ring_inner_max 1000
    variable ring_coordinate_max 10000
    variable ring_width_max 10
    # diffusion and contact types of each ring type
    variable ring_layers {
        ptap {diffusion psd contact psc}
        ntap {diffusion nsd contact nsc}
    }
}

# Smallest tap width that holds one contact row
proc danlay::guardring_width_min {} {
    variable ring_cut
    variable ring_cut_enclosure
    return [danlay::snap [expr {$ring_cut + 2 * $ring_cut_enclosure}]]
}

# Check options and derived values, and return the ring plan
proc danlay::guardring_plan {arguments} {
    variable ring_inner_min
    variable ring_inner_max
    variable ring_coordinate_max
    variable ring_width_max
    variable ring_well_margin
    set spec {
        type   ptap {any}
        inner  {}   {any}
        width  {}   {any}
        metal  1    {int 1 2}
        net    {}   {any}
    }
    set plan [danlay::options guardring $spec $arguments]
    dict with plan {}

    # ring type and net
    if {$type ni {ptap ntap}} {
        error "guardring: -type must be ptap or ntap, got '$type'"
    }
    if {$net eq ""} {
        set net [expr {$type eq "ptap" ? "vss" : "vdd"}]
    }
    danlay::check_value guardring net $net name
    dict set plan net $net

    # inner rectangle
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    if {[catch {llength $inner} count] || $count != 4
            || [llength [lmap value $inner {if {[regexp $number $value]} continue; set value}]]} {
        error "guardring: -inner must be four numbers {x1 y1 x2 y2} in um, got '$inner'"
    }
    foreach value $inner {
        if {abs($value) > $ring_coordinate_max} {
            error "guardring: -inner corners must lie from -$ring_coordinate_max to $ring_coordinate_max um, got $value"
        }
        danlay::check_grid guardring "-inner" $value
    }
    lassign $inner x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "guardring: -inner must run from the lower left corner to the upper right one, got '$inner'"
    }
    foreach {side size} [list width [expr {$x2 - $x1}] height [expr {$y2 - $y1}]] {
        if {$size < $ring_inner_min - 1e-9 || $size > $ring_inner_max + 1e-9} {
            error "guardring: the -inner $side must be from $ring_inner_min to $ring_inner_max um, got [danlay::snap $size] um"
        }
    }
    dict set plan inner [lmap value $inner {expr {double($value)}}]

    # tap width
    set width_min [danlay::guardring_width_min]
    if {$width eq ""} {
        set width $width_min
    } elseif {![regexp $number $width] || $width < $width_min - 1e-9 || $width > $ring_width_max} {
        error "guardring: -width must be a number from $width_min to $ring_width_max um, got '$width'"
    }
    danlay::check_grid guardring "-width" $width
    dict set plan width [danlay::snap $width]

    # outer edge of the tap, and of the well for an ntap ring
    set outer [list [expr {$x1 - $width}] [expr {$y1 - $width}] [expr {$x2 + $width}] [expr {$y2 + $width}]]
    dict set plan outer [lmap value $outer {danlay::snap $value}]
    set margin [expr {$type eq "ntap" ? $width + $ring_well_margin : $width}]
    dict set plan extent [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
        [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
    return $plan
}

# Paint a frame of one width around a rectangle
proc danlay::guardring_frame {layer x1 y1 x2 y2 width} {
    danlay::rect $layer [expr {$x1 - $width}] [expr {$y1 - $width}] [expr {$x2 + $width}] $y1
    danlay::rect $layer [expr {$x1 - $width}] $y2 [expr {$x2 + $width}] [expr {$y2 + $width}]
    danlay::rect $layer [expr {$x1 - $width}] $y1 $x1 $y2
    danlay::rect $layer $x2 $y1 [expr {$x2 + $width}] $y2
}

# Paint a row of cuts along each side of a frame
# The top and bottom rows run through the corners, and the side rows stop one
# cut space short of them, so that no two rows place cuts too close.
proc danlay::guardring_rows {layer x1 y1 x2 y2 width inset space} {
    set left [expr {$x1 - $width + $inset}]
    set right [expr {$x2 + $width - $inset}]
    danlay::rect $layer $left [expr {$y1 - $width + $inset}] $right [expr {$y1 - $inset}]
    danlay::rect $layer $left [expr {$y2 + $inset}] $right [expr {$y2 + $width - $inset}]
    set low [expr {$y1 - $inset + $space}]
    set high [expr {$y2 + $inset - $space}]
    danlay::rect $layer $left $low [expr {$x1 - $inset}] $high
    danlay::rect $layer [expr {$x2 + $inset}] $low $right $high
}

# Draw the ring into a new cell and return its edges and port
proc danlay::guardring {cell args} {
    variable ring_cut_enclosure
    variable ring_cut_space
    variable ring_via_enclosure
    variable ring_via_space
    variable ring_layers
    set plan [danlay::guardring_plan $args]
    dict with plan {}
    lassign $inner x1 y1 x2 y2

    danlay::new_cell $cell guardring

    # well under the ring and the inner rectangle
    if {$type eq "ntap"} {
        danlay::rect nwell {*}$extent
    }

    # tap diffusion with a contact row on every side
    set diffusion [dict get $ring_layers $type diffusion]
    set contact [dict get $ring_layers $type contact]
    danlay::guardring_frame $diffusion $x1 $y1 $x2 $y2 $width
    danlay::guardring_rows $contact $x1 $y1 $x2 $y2 $width $ring_cut_enclosure $ring_cut_space
    danlay::guardring_frame m1 $x1 $y1 $x2 $y2 $width

    # metal2 strap on via1 rows
    if {$metal == 2} {
        danlay::guardring_frame m2 $x1 $y1 $x2 $y2 $width
        danlay::guardring_rows via1 $x1 $y1 $x2 $y2 $width $ring_via_enclosure $ring_via_space
    }

    # port in the lower left corner of the strap
    lassign $outer left bottom
    danlay::pin $net m1 $left $bottom [expr {$left + $width}] [expr {$bottom + $width}] 1

    select top cell
    set bbox [box values]
    select clear
    save $cell
    return [dict create cell $cell bbox $bbox ports [list $net] inner $inner outer $outer \
        type $type width $width metal $metal]
}
