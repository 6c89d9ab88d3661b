# Guard-ring proof for one instance
#
# usage: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#            checks/guard_ring.tcl CELL INSTANCE ?-gap UM? ?-dir FOLDER? </dev/null
# Magic hands the words after the script's name to it in argv. Exit 0: the ring
# holds; exit 1: the proof failed, on a line that starts "guard ring:"; exit 2:
# the input could not be read or a Tcl error stopped the check.

namespace eval guard_ring {
    variable usage "usage: magic -dnull -noconsole -rcfile RCFILE checks/guard_ring.tcl CELL INSTANCE ?-gap UM? ?-dir FOLDER? </dev/null"
    variable gap_default 2.0
    variable gap_max 50.0
    variable raster_max 4000000

    # Magic's long type names, as a .mag file writes them
    variable taps {
        ptap {
            diffusion {psubdiff psubdiffcont ptapdiff ptapdiffcont}
            contact {psubdiffcont ptapdiffcont}
        }
        ntap {
            diffusion {nsubdiff nsubdiffcont ntapdiff ntapdiffcont}
            contact {nsubdiffcont ntapdiffcont}
        }
    }
    variable devices {nmos ptap hvnmos ptap pmos ntap hvpmos ntap}
    variable kinds {ptap NMOS ntap PMOS}
    variable sides {left bottom right top}
}

# Stop with an input error, which the command line turns into exit 2
proc guard_ring::refuse {message} {
    return -code error -errorcode {GUARD_RING INPUT} $message
}

# Save a cell in a folder without changing the working folder
proc guard_ring::save_in {folder cell} {
    set here [pwd]
    cd $folder
    try {
        save $cell
    } finally {
        cd $here
    }
}

# Read the rectangles of a .mag file as a dict of type and boxes, scaled by a factor
proc guard_ring::read_mag {path scale} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set factor 1.0
    set type ""
    set shapes [dict create]
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set factor [expr {double($numerator) / $denominator}]
        } elseif {[regexp {^<< (\S+) >>$} $line -> type]} {
            continue
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            if {$type eq ""} {
                guard_ring::refuse "a rectangle comes before any layer in $path"
            }
            dict lappend shapes $type [lmap value [list $x1 $y1 $x2 $y2] {
                expr {$value * $factor * $scale}
            }]
        }
    }
    return $shapes
}

# Flatten a cell into a scratch .mag file and read its shapes in um
proc guard_ring::flat_shapes {scratch source name scale} {
    load $source
    flatten -nolabels $name
    load $name
    guard_ring::save_in $scratch $name
    load $source
    cellname delete $name
    return [guard_ring::read_mag [file join $scratch $name.mag] $scale]
}

# Find the length of one lambda in um from a saved square of known size
# The .mag scale is read from Magic itself, so that no constant of the kit
# is built in here.
proc guard_ring::lambda_um {scratch cell} {
    load guard_ring_scale -quiet
    box values 0 0 1um 1um
    paint m1
    guard_ring::save_in $scratch guard_ring_scale
    load $cell
    cellname delete guard_ring_scale
    set shapes [guard_ring::read_mag [file join $scratch guard_ring_scale.mag] 1.0]
    lassign [lindex [dict get $shapes metal1] 0] x1 y1 x2 y2
    return [expr {1.0 / ($x2 - $x1)}]
}

# Round a length to 0.1 nm, so that edges from different boxes meet
proc guard_ring::round {value} {
    return [expr {round($value * 10000.0) / 10000.0}]
}

# Clip a box to a window
proc guard_ring::clip {box window} {
    lassign $box x1 y1 x2 y2
    lassign $window wx1 wy1 wx2 wy2
    return [list [expr {max($x1, $wx1)}] [expr {max($y1, $wy1)}] \
        [expr {min($x2, $wx2)}] [expr {min($y2, $wy2)}]]
}

# Grow a box on every side
proc guard_ring::grow {box margin} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
}

# Build the compressed raster of a window: the sorted x and y edges of every box in it
proc guard_ring::edges {window box_lists} {
    lassign $window wx1 wy1 wx2 wy2
    set xs [list $wx1 $wx2]
    set ys [list $wy1 $wy2]
    foreach boxes $box_lists {
        foreach box $boxes {
            lassign [guard_ring::clip $box $window] x1 y1 x2 y2
            if {$x1 >= $x2 || $y1 >= $y2} continue
            lappend xs $x1 $x2
            lappend ys $y1 $y2
        }
    }
    set xs [lsort -real -unique [lmap x $xs {guard_ring::round $x}]]
    set ys [lsort -real -unique [lmap y $ys {guard_ring::round $y}]]
    return [list $xs $ys]
}

# Mark the raster cells that a list of boxes covers, as a dict of index and 1
proc guard_ring::cover {raster boxes} {
    lassign $raster xs ys
    set nx [expr {[llength $xs] - 1}]
    set window [list [lindex $xs 0] [lindex $ys 0] [lindex $xs end] [lindex $ys end]]
    set covered [dict create]
    foreach box $boxes {
        lassign [guard_ring::clip $box $window] x1 y1 x2 y2
        if {$x1 >= $x2 || $y1 >= $y2} continue
        set i1 [lsearch -sorted -real -exact $xs [guard_ring::round $x1]]
        set i2 [lsearch -sorted -real -exact $xs [guard_ring::round $x2]]
        set j1 [lsearch -sorted -real -exact $ys [guard_ring::round $y1]]
        set j2 [lsearch -sorted -real -exact $ys [guard_ring::round $y2]]
        if {-1 in [list $i1 $i2 $j1 $j2]} {
            error "a box edge is missing from the raster: $box"
        }
        for {set j $j1} {$j < $j2} {incr j} {
            for {set i $i1} {$i < $i2} {incr i} {
                dict set covered [expr {$j * $nx + $i}] 1
            }
        }
    }
    return $covered
}

# List the 4-neighbours of a raster cell
proc guard_ring::neighbours {index nx ny} {
    set i [expr {$index % $nx}]
    set j [expr {$index / $nx}]
    set result {}
    if {$i > 0} {lappend result [expr {$index - 1}]}
    if {$i < $nx - 1} {lappend result [expr {$index + 1}]}
    if {$j > 0} {lappend result [expr {$index - $nx}]}
    if {$j < $ny - 1} {lappend result [expr {$index + $nx}]}
    return $result
}

# Flood from some cells, within an allowed set or around a blocked one, and
# return each reached cell with the cell it was reached from
proc guard_ring::flood {starts nx ny allowed blocked} {
    set parent [dict create]
    set queue {}
    foreach index $starts {
        dict set parent $index -1
        lappend queue $index
    }
    set head 0
    while {$head < [llength $queue]} {
        set index [lindex $queue $head]
        incr head
        foreach next [guard_ring::neighbours $index $nx $ny] {
            if {[dict exists $parent $next]} continue
            if {$allowed ne "" && ![dict exists $allowed $next]} continue
            if {$blocked ne "" && [dict exists $blocked $next]} continue
            dict set parent $next $index
            lappend queue $next
        }
    }
    return $parent
}

# Centre of a raster cell
proc guard_ring::centre {index raster} {
    lassign $raster xs ys
    set nx [expr {[llength $xs] - 1}]
    set i [expr {$index % $nx}]
    set j [expr {$index / $nx}]
    return [list [expr {([lindex $xs $i] + [lindex $xs [expr {$i + 1}]]) / 2.0}] \
        [expr {([lindex $ys $j] + [lindex $ys [expr {$j + 1}]]) / 2.0}]]
}

# Name the side of a box that a point lies furthest beyond
proc guard_ring::side_of {x y box} {
    lassign $box x1 y1 x2 y2
    set reach [dict create left [expr {$x1 - $x}] bottom [expr {$y1 - $y}] \
        right [expr {$x - $x2}] top [expr {$y - $y2}]]
    set best left
    dict for {side distance} $reach {
        if {$distance > [dict get $reach $best]} {
            set best $side
        }
    }
    return $best
}

# Sort the flattened shapes into tap, contact, well and PMOS boxes
proc guard_ring::gather {shapes} {
    variable taps
    set layers [dict create nwell {} pmos {}]
    foreach {kind names} $taps {
        foreach part {diffusion contact} key [list $kind $kind.contact] {
            dict set layers $key {}
            foreach type [dict get $names $part] {
                if {[dict exists $shapes $type]} {
                    dict lappend layers $key {*}[dict get $shapes $type]
                }
            }
        }
    }
    foreach {type key} {nwell nwell pmos pmos hvpmos pmos} {
        if {[dict exists $shapes $type]} {
            dict lappend layers $key {*}[dict get $shapes $type]
        }
    }
    return $layers
}

# Rasterise a window around the box, with the tap of each kind as a barrier
# An ntap counts only where n-well lies under it, and no tap inside the box
# counts, so that the instance's own ties are no part of the ring.
proc guard_ring::survey {window box layers} {
    variable raster_max
    set raster [guard_ring::edges $window [list [list $box] {*}[dict values $layers]]]
    lassign $raster xs ys
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    if {$nx * $ny > $raster_max} {
        guard_ring::refuse "the window around the instance holds too many tap and well edges to rasterise ($nx by $ny)"
    }
    lassign $box bx1 by1 bx2 by2
    set inside [dict create]
    for {set j 0} {$j < $ny} {incr j} {
        if {[lindex $ys $j] < $by1 || [lindex $ys [expr {$j + 1}]] > $by2} continue
        for {set i 0} {$i < $nx} {incr i} {
            if {[lindex $xs $i] < $bx1 || [lindex $xs [expr {$i + 1}]] > $bx2} continue
            dict set inside [expr {$j * $nx + $i}] 1
        }
    }
    set well [guard_ring::cover $raster [dict get $layers nwell]]
    set tap [dict create ptap [guard_ring::cover $raster [dict get $layers ptap]]]
    dict set tap ntap [dict filter [guard_ring::cover $raster [dict get $layers ntap]] script {index one} {
        dict exists $well $index
    }]
    set barrier [dict create]
    foreach kind {ptap ntap} {
        dict set barrier $kind [dict remove [dict get $tap $kind] {*}[dict keys $inside]]
    }
    return [dict create raster $raster nx $nx ny $ny box $box inside $inside well $well \
        tap $tap barrier $barrier]
}

# Flood the clear region from the box, and find where it meets the window's edge
proc guard_ring::enclose {survey kind} {
    dict with survey {}
    set reached [guard_ring::flood [dict keys $inside] $nx $ny "" [dict get $barrier $kind]]
    set escape ""
    dict for {index parent} $reached {
        set i [expr {$index % $nx}]
        set j [expr {$index / $nx}]
        if {$i == 0 || $j == 0 || $i == $nx - 1 || $j == $ny - 1} {
            set escape $index
            break
        }
    }
    return [dict create reached $reached escape $escape]
}

# Name the side on which the escape path first leaves the allowed gap
proc guard_ring::leak_side {survey proof gap} {
    set raster [dict get $survey raster]
    set box [dict get $survey box]
    lassign $box bx1 by1 bx2 by2
    set reached [dict get $proof reached]
    set trail {}
    for {set step [dict get $proof escape]} {$step != -1} {set step [dict get $reached $step]} {
        lappend trail $step
    }
    foreach step [lreverse $trail] {
        lassign [guard_ring::centre $step $raster] x y
        if {$x < $bx1 - $gap || $x > $bx2 + $gap || $y < $by1 - $gap || $y > $by2 + $gap} {
            return [guard_ring::side_of $x $y $box]
        }
    }
    return [guard_ring::side_of {*}[guard_ring::centre [dict get $proof escape] $raster] $box]
}

# Distances from the box to the far edges of the clear region, left bottom right top
proc guard_ring::gaps {survey proof} {
    lassign [dict get $survey raster] xs ys
    set nx [dict get $survey nx]
    lassign [dict get $survey box] bx1 by1 bx2 by2
    lassign [dict get $survey box] low_x low_y high_x high_y
    dict for {index parent} [dict get $proof reached] {
        set i [expr {$index % $nx}]
        set j [expr {$index / $nx}]
        set low_x [expr {min($low_x, [lindex $xs $i])}]
        set high_x [expr {max($high_x, [lindex $xs [expr {$i + 1}]])}]
        set low_y [expr {min($low_y, [lindex $ys $j])}]
        set high_y [expr {max($high_y, [lindex $ys [expr {$j + 1}]])}]
    }
    return [lmap value [list [expr {$bx1 - $low_x}] [expr {$by1 - $low_y}] \
        [expr {$high_x - $bx2}] [expr {$high_y - $by2}]] {format %.3f $value}]
}

# Judge the ring around the box, and return the failure (or "") and the gaps
proc guard_ring::judge {layers box needed kind_name where gap} {
    variable sides
    set other [expr {$needed eq "ptap" ? "ntap" : "ptap"}]

    # closed ring of the needed kind near the box
    set survey [guard_ring::survey [guard_ring::grow $box [expr {2.0 * $gap + 2.0}]] $box $layers]
    set proof [guard_ring::enclose $survey $needed]
    if {[dict get $proof escape] ne ""} {
        if {[dict get [guard_ring::enclose $survey $other] escape] eq ""} {
            set article [expr {$needed eq "ntap" ? "an" : "a"}]
            return [list "guard ring: $where holds $kind_name devices, which need $article $needed ring, but the ring around it is $other" {}]
        }
        if {[dict size [dict get $survey barrier $needed]] == 0} {
            return [list "guard ring: no $needed ring around $where" {}]
        }

        # a ring that closes only further out lies too far
        # The wider window is bounded, because a raster over every tap of a
        # whole block would grow with the square of its shape count.
        set limit [guard_ring::grow $box [expr {max(20.0, 5.0 * $gap)}]]
        set extent $box
        foreach tap_box [dict get $layers $needed] {
            lassign [guard_ring::clip $tap_box $limit] tx1 ty1 tx2 ty2
            if {$tx1 >= $tx2 || $ty1 >= $ty2} continue
            lassign $extent x1 y1 x2 y2
            set extent [list [expr {min($x1, $tx1)}] [expr {min($y1, $ty1)}] \
                [expr {max($x2, $tx2)}] [expr {max($y2, $ty2)}]]
        }
        set wide [guard_ring::survey [guard_ring::grow $extent 1.0] $box $layers]
        set wide_proof [guard_ring::enclose $wide $needed]
        if {[dict get $wide_proof escape] ne ""} {
            return [list "guard ring: the $needed ring is open on the [guard_ring::leak_side $survey $proof $gap] side of $where" {}]
        }
        set survey $wide
        set proof $wide_proof
    }

    # clear region within the gap on every side
    set gaps [guard_ring::gaps $survey $proof]
    set far {}
    foreach side $sides value $gaps {
        if {$value > $gap + 1e-6} {
            lappend far "$value um on the $side side"
        }
    }
    if {[llength $far]} {
        return [list "guard ring: the $needed ring's inner edge lies [join $far {, }] of $where, more than the [format %g $gap] um allowed" $gaps]
    }

    # ring: the tap that borders the clear region, and all tap joined to it
    dict with survey {}
    set kind_barrier [dict get $barrier $needed]
    set edge {}
    dict for {index parent} [dict get $proof reached] {
        foreach next [guard_ring::neighbours $index $nx $ny] {
            if {[dict exists $kind_barrier $next]} {
                lappend edge $next
            }
        }
    }
    set ring [guard_ring::flood [lsort -unique $edge] $nx $ny $kind_barrier ""]

    # the ring stays out of the instance's box
    set kind_tap [dict get $tap $needed]
    dict for {index parent} $ring {
        foreach next [guard_ring::neighbours $index $nx $ny] {
            if {[dict exists $inside $next] && [dict exists $kind_tap $next]} {
                return [list "guard ring: the $needed ring reaches into the box of $where" $gaps]
            }
        }
    }

    # contacts on each side of the ring
    set contacted [dict create]
    dict for {index one} [guard_ring::cover $raster [dict get $layers $needed.contact]] {
        if {[dict exists $ring $index]} {
            dict set contacted [guard_ring::side_of {*}[guard_ring::centre $index $raster] $box] 1
        }
    }
    set bare {}
    foreach side $sides {
        if {![dict exists $contacted $side]} {
            lappend bare $side
        }
    }
    if {[llength $bare]} {
        return [list "guard ring: no contacts on the [join $bare { and }] side of the $needed ring around $where" $gaps]
    }

    # an ntap ring ties the well of the devices
    if {$needed eq "ntap"} {
        set tied [guard_ring::flood [dict keys $ring] $nx $ny $well ""]
        dict for {index one} [guard_ring::cover $raster [dict get $layers pmos]] {
            if {[dict exists $inside $index] && ![dict exists $tied $index]} {
                return [list "guard ring: the n-well under the ntap ring does not reach the PMOS devices of $where" $gaps]
            }
        }
    }
    return [list "" $gaps]
}

# Stop if a .mag file is cut short or holds a rectangle Magic would skip
# Magic reads on past a format error with only a message, so the file is
# checked here before its shapes are trusted.
proc guard_ring::check_file {path} {
    set channel [open $path]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "magic"} {
        guard_ring::refuse "$path is no Magic layout: its first line is '[lindex $lines 0]'"
    }
    if {[lindex $lines end] ne "<< end >>"} {
        guard_ring::refuse "$path is cut short: it does not end with '<< end >>'"
    }
    set number 0
    foreach line $lines {
        incr number
        if {[string match "rect *" $line] && ![regexp {^rect -?\d+ -?\d+ -?\d+ -?\d+$} $line]} {
            guard_ring::refuse "$path is garbled on line $number: '$line'"
        }
        if {[string match "<<*" $line] && ![regexp {^<< \S+ >>$} $line]} {
            guard_ring::refuse "$path is garbled on line $number: '$line'"
        }
    }
}

# Stop if Magic could not read a cell that a flattening asked for, or read a
# garbled file from the folder
proc guard_ring::check_read {cell folder} {
    set missing {}
    foreach name [cellname list allcells] {
        if {"not-found" in [cellname flags $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        guard_ring::refuse "cells below $cell could not be read from $folder: [join $missing {, }]"
    }
    foreach name [cellname list allcells] {
        set path [file join $folder $name.mag]
        if {[file isfile $path]} {
            guard_ring::check_file $path
        }
    }
}

# Prove that a closed tap ring with contacts surrounds an instance
# Returns a dict of passed (0 or 1), message, type and gaps (left bottom right
# top, um). An input that cannot be read raises an error with the code
# {GUARD_RING INPUT}. Cells already in memory are used as they are.
proc guard_ring::prove {cell instance args} {
    variable gap_default
    variable gap_max
    variable taps
    variable devices
    variable kinds

    # options
    set gap $gap_default
    set folder [file join build mag]
    if {[llength $args] % 2} {
        guard_ring::refuse "options come in pairs, got '[lindex $args end]' without a value"
    }
    foreach {option value} $args {
        switch -- $option {
            -gap {
                if {![string is double -strict $value] || $value <= 0 || $value > $gap_max} {
                    guard_ring::refuse "-gap must be a number above 0 and at most [format %g $gap_max] um, got '$value'"
                }
                set gap [expr {double($value)}]
            }
            -dir {
                set folder $value
            }
            default {
                guard_ring::refuse "unknown option '$option' (known: -gap, -dir)"
            }
        }
    }
    if {![regexp {^[A-Za-z0-9_$.-]+$} $cell]} {
        guard_ring::refuse "the cell must be one name of letters, digits, _ . - and \$, got '$cell'"
    }
    if {![regexp {^[A-Za-z0-9_$.\[\]-]+(/[A-Za-z0-9_$.\[\]-]+)*$} $instance]} {
        guard_ring::refuse "the instance must be a path of instance names joined by /, got '$instance'"
    }
    set path [file join $folder $cell.mag]
    if {![file isfile $path]} {
        guard_ring::refuse "no layout $path"
    }
    guard_ring::check_file $path
    set types [concat nwell [dict keys $devices] {*}[lmap {kind names} $taps {dict get $names diffusion}]]
    foreach type $types {
        if {[tech layers $type] eq ""} {
            guard_ring::refuse "the technology has no layer $type"
        }
    }

    # top cell, with its folder searched for the cells below it
    addpath $folder
    set here [pwd]
    cd $folder
    try {
        load $cell -quiet
    } finally {
        cd $here
    }

    # the instance and its bounding box
    select clear
    select cell $instance
    set definition [instance list celldef]
    if {$definition eq ""} {
        guard_ring::refuse "$cell has no instance $instance"
    }
    set box [select bbox]
    select clear

    set scratch [file join [pwd] build guard_ring [pid]]
    file mkdir $scratch
    try {
        set scale [guard_ring::lambda_um $scratch $cell]

        # shapes of the whole hierarchy, which reads every cell below the top
        set shapes [guard_ring::flat_shapes $scratch $cell guard_ring_flat $scale]
        guard_ring::check_read $cell $folder

        # kind of MOS device inside the instance
        set device_shapes [guard_ring::flat_shapes $scratch $definition guard_ring_devices $scale]
        set found [dict create]
        dict for {type kind} $devices {
            if {[dict exists $device_shapes $type]} {
                dict set found $kind 1
            }
        }
        if {[dict size $found] == 0} {
            guard_ring::refuse "$instance in $cell holds no MOS device"
        }
        if {[dict size $found] > 1} {
            guard_ring::refuse "$instance in $cell holds both NMOS and PMOS devices, so no one tap type fits"
        }
        set needed [lindex [dict keys $found] 0]
    } finally {
        file delete -force $scratch
    }

    # judge the ring
    set where "$instance in $cell"
    lassign [guard_ring::judge [guard_ring::gather $shapes] $box $needed [dict get $kinds $needed] \
        $where $gap] failure gaps
    if {$failure ne ""} {
        return [dict create passed 0 type $needed gaps $gaps message $failure]
    }
    return [dict create passed 1 type $needed gaps $gaps message \
        "ring check: $where is inside a closed $needed ring with contacts on all four sides, inner edge [join $gaps { }] um from it (left bottom right top, at most [format %g $gap] um)"]
}

# Run the proof from Magic's command line and return the exit code
proc guard_ring::main {words} {
    variable usage
    if {[llength $words] < 2} {
        guard_ring::refuse "expected a cell and an instance; $usage"
    }
    set result [guard_ring::prove {*}$words]
    puts [dict get $result message]
    return [expr {[dict get $result passed] ? 0 : 1}]
}

# command line: the words after this script's name
# Every error leaves with code 2 and a message without the two words that
# mark a failed proof, so that no broken run reads as a caught fault.
set guard_ring::position [lsearch -exact $argv [info script]]
if {$guard_ring::position >= 0} {
    if {[catch {guard_ring::main [lrange $argv [expr {$guard_ring::position + 1}] end]} \
            guard_ring::code guard_ring::options]} {
        set guard_ring::text [regsub -all -nocase {guard(\s+)ring} $guard_ring::code {guard_ring}]
        if {[lindex [dict get $guard_ring::options -errorcode] 0] ne "GUARD_RING"} {
            set guard_ring::text "Tcl error: $guard_ring::text"
        }
        puts "ring check error: $guard_ring::text"
        exit 2
    }
    exit $guard_ring::code
}
