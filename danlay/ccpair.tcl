# Common-centroid MOS pair

# Check options and derived values, and return them
proc danlay::ccpair_plan {arguments} {
    set spec {
        device   nmos     {any}
        w        8        {number 0.3 1000}
        l        0.13     {number 0.13 20}
        nf       1        {int 1 64}
        units    2        {int 2 32}
        pattern  abba     {any}
        dummies  1        {int 0 8}
        wiring   mirror   {any}
        ring     none     {any}
        extra    0        {int 0 16}
    }
    set options [danlay::options ccpair $spec $arguments]
    dict with options {}
    danlay::mos_choice ccpair device $device {nmos pmos}
    danlay::mos_choice ccpair pattern $pattern {abba abba2}
    danlay::mos_choice ccpair wiring $wiring {mirror diff source cascode}
    danlay::mos_choice ccpair ring $ring {none ptap ntap}
    danlay::check_grid ccpair "-l" $l 10
    danlay::mos_ring_check ccpair $device $ring

    # Both patterns are built of mirrored A-B pairs, so each device needs an even unit count.
    if {$units % 2} {
        error "ccpair: -units must be even for -pattern $pattern, which is built of A-B pairs, got $units"
    }
    # Two rows take half of the extra fingers each, at their centres.
    if {$pattern eq "abba2" && $extra % 2} {
        error "ccpair: -extra must be even, from 0 to 16, for -pattern abba2, which puts half of it at the centre of each row, got $extra"
    }
    set finger [danlay::mos_finger ccpair $device $w [expr {$units * $nf}]]
    dict set options finger $finger
    return $options
}

# List the slots of one row, left to right, with their column nets
proc danlay::ccpair_row {sequence options side} {
    dict with options {}
    set extra [danlay::ccpair_extra $pattern $extra]
    set nets [danlay::ccpair_nets $wiring]
    set slots {}
    if {$dummies} {
        lappend slots [dict create device dummy_$side dummy 1]
    }
    set position 0
    foreach name $sequence {
        if {$name eq "X"} {
            set columns [danlay::mos_columns $extra [dict get $nets source_b] [dict get $nets drain_b] 0]
            lappend slots [dict create device extra_$side dummy 0 \
                gate [dict get $nets gate_b] columns $columns]
            continue
        }
        set side_nets [expr {$name eq "A" ? "a" : "b"}]
        set columns [danlay::mos_columns $nf [dict get $nets source_$side_nets] \
            [dict get $nets drain_$side_nets] [expr {$position % 2}]]
        lappend slots [dict create device unit_$side dummy 0 \
            gate [dict get $nets gate_$side_nets] columns $columns]
        incr position
    }
    if {$dummies} {
        lappend slots [dict create device dummy_$side dummy 1]
    }
    return $slots
}

# Count the extra fingers of B in each row
proc danlay::ccpair_extra {pattern extra} {
    expr {$pattern eq "abba2" ? $extra / 2 : $extra}
}

# Name the nets of each wiring
proc danlay::ccpair_nets {wiring} {
    switch -- $wiring {
        mirror {
            set gates {da da}
            set sources {s s}
        }
        diff {
            set gates {ga gb}
            set sources {s s}
        }
        source {
            set gates {g g}
            set sources {s s}
        }
        cascode {
            set gates {g g}
            set sources {sa sb}
        }
    }
    return [dict create gate_a [lindex $gates 0] gate_b [lindex $gates 1] \
        source_a [lindex $sources 0] source_b [lindex $sources 1] drain_a da drain_b db]
}

# Build the rows, tracks and verticals of the pair
proc danlay::ccpair_layout {options} {
    dict with options {}
    set nets [danlay::ccpair_nets $wiring]
    set gate_a [dict get $nets gate_a]
    set gate_b [dict get $nets gate_b]
    set gate_nets [lsort -unique [list $gate_a $gate_b]]
    set sd_nets [expr {$wiring eq "cascode" ? {sa sb da db} : {s da db}}]

    # build one ABBA row, or two rows with the lower one swapped and mirrored
    set devices [dict create]
    if {$pattern eq "abba"} {
        set row [danlay::ccpair_repeat $units]
        if {$extra} {
            set middle [expr {[llength $row] / 2}]
            set row [linsert $row $middle X]
        }
        set rows [list [dict create side up reference unit_up \
            gate_tracks $gate_nets sd_tracks $sd_nets \
            slots [danlay::ccpair_row $row $options up]]]
        set sides {up}
        set sequence [list $row]
    } else {
        set top [lrange [danlay::ccpair_repeat $units] 0 [expr {$units - 1}]]
        set bottom [string map {A B B A} $top]
        if {$extra} {
            set middle [expr {$units / 2}]
            set top [linsert $top $middle X]
            set bottom [linsert $bottom $middle X]
        }
        set rows [list \
            [dict create side down reference unit_down \
                gate_tracks [danlay::ccpair_swap $gate_nets] sd_tracks [danlay::ccpair_swap $sd_nets] \
                slots [danlay::ccpair_row $bottom $options down]] \
            [dict create side up reference unit_up \
                gate_tracks $gate_nets sd_tracks $sd_nets \
                slots [danlay::ccpair_row $top $options up]]]
        set sides {down up}
        set sequence [list $top $bottom]
    }

    # list the kit devices of each row orientation
    foreach side $sides {
        dict set devices unit_$side [dict create finger $finger length $l fingers $nf side $side]
        if {$dummies} {
            dict set devices dummy_$side [dict create finger $finger length $l fingers $dummies side $side]
        }
        if {$extra} {
            dict set devices extra_$side [dict create finger $finger length $l \
                fingers [danlay::ccpair_extra $pattern $extra] side $side]
        }
    }

    # lead every net out on Metal3
    # In two rows the A nets leave at the bottom and the B nets at the top, so
    # that each row's wiring is the mirror image of the other's.
    set leads [dict create]
    foreach net [lsort -unique [concat $gate_nets $sd_nets]] {
        set points {}
        foreach row $rows index [danlay::range [llength $rows]] {
            set found [lsearch [dict get $row gate_tracks] $net]
            if {$found >= 0} {
                lappend points [list $index gate $found]
            }
            set found [lsearch [dict get $row sd_tracks] $net]
            if {$found >= 0} {
                lappend points [list $index sd $found]
            }
        }
        if {$pattern eq "abba2" && $net ni {s g}} {
            set edge [expr {$net in {gb sb db} ? "top" : "bottom"}]
        } else {
            set edge [expr {$net in $sd_nets ? "bottom" : "top"}]
        }
        dict set leads $net [dict create net $net tracks $points edge $edge label 1]
    }

    # give sources the centre slot and put A and B on mirrored slots
    set groups {}
    foreach net {s g} {
        if {[dict exists $leads $net]} {
            lappend groups [list single [list [dict get $leads $net]]]
        }
    }
    foreach {a b} {sa sb da db ga gb} {
        if {[dict exists $leads $a]} {
            lappend groups [list pair [list [dict get $leads $a] [dict get $leads $b]]]
        }
    }

    # list the ports
    set ports [dict get {
        mirror {da db s}
        diff {ga gb da db s}
        source {g da db s}
        cascode {g da db sa sb}
    } $wiring]
    set port_list [lmap name $ports {list $name lead}]
    lappend port_list {b body}
    return [dict create plan [dict create kind $device rows $rows devices $devices \
        verticals $groups dummies $dummies] ports $port_list sequence $sequence]
}

# Exchange the places of A and B nets in a track order
proc danlay::ccpair_swap {nets} {
    set swapped $nets
    foreach {a b} {ga gb sa sb da db} {
        set first [lsearch $nets $a]
        set second [lsearch $nets $b]
        if {$first >= 0 && $second >= 0} {
            lset swapped $first $b
            lset swapped $second $a
        }
    }
    return $swapped
}

# Repeat ABBA to a length of twice the unit count
proc danlay::ccpair_repeat {units} {
    set row {}
    for {set k 0} {$k < $units / 2} {incr k} {
        lappend row A B B A
    }
    return $row
}

# Draw the pair and return its bounding box and ports
proc danlay::ccpair {cell args} {
    danlay::mos_generate ccpair $cell $args
}
