# Ratioed current mirror

# Check options and derived values, and return them
proc danlay::mirror_plan {arguments} {
    set spec {
        device   nmos     {any}
        w        4        {number 0.15 120}
        l        0.13     {number 0.13 20}
        nf       1        {int 1 32}
        ratios   {1 1}    {any}
        pattern  inter    {any}
        dummies  1        {int 0 8}
        diode    1        {bool}
        cascode  0        {bool}
        lc       0.13     {number 0.13 20}
        ring     none     {any}
    }
    set options [danlay::options mirror $spec $arguments]
    dict with options {}
    danlay::mos_choice mirror device $device {nmos pmos}
    danlay::mos_choice mirror pattern $pattern {inter cc}
    danlay::mos_choice mirror ring $ring {none ptap ntap}
    danlay::check_grid mirror "-l" $l 10
    danlay::check_grid mirror "-lc" $lc 10
    danlay::mos_ring_check mirror $device $ring

    # check the ratios: a reference and one to seven outputs
    if {[catch {llength $ratios} count] || $count < 2 || $count > 8} {
        error "mirror: -ratios must list 2 to 8 unit counts (the reference, then each output), got '$ratios'"
    }
    foreach ratio $ratios {
        if {![regexp {^[0-9]+$} $ratio] || $ratio < 1 || $ratio > 32} {
            error "mirror: -ratios must hold whole numbers from 1 to 32, got '$ratio' in '$ratios'"
        }
    }
    set total [tcl::mathop::+ {*}$ratios]
    if {$total > 64} {
        error "mirror: -ratios may add up to at most 64 units, got $total"
    }

    # In one common-centroid row, an odd branch can only sit at the centre.
    if {$pattern eq "cc"} {
        set odd {}
        foreach ratio $ratios branch [danlay::range $count] {
            if {$ratio % 2} {
                lappend odd $branch
            }
        }
        if {[llength $odd] > 1} {
            error "mirror: -pattern cc places at most one branch with an odd unit count, at the row centre, but branches [join $odd {, }] of '$ratios' are odd"
        }
    }
    dict set options finger [danlay::mos_finger mirror $device $w $nf]
    return $options
}

# Spread the units of each branch along a row, largest shortfall first
proc danlay::mirror_interleave {counts} {
    set total [tcl::mathop::+ 0 {*}$counts]
    set placed [lrepeat [llength $counts] 0]
    set sequence {}
    for {set position 1} {$position <= $total} {incr position} {
        set best -1
        set shortfall -1e9
        foreach count $counts branch [danlay::range [llength $counts]] {
            if {[lindex $placed $branch] >= $count} continue
            set due [expr {double($count) * $position / $total - [lindex $placed $branch]}]
            if {$due > $shortfall + 1e-9} {
                set best $branch
                set shortfall $due
            }
        }
        lappend sequence $best
        lset placed $best [expr {[lindex $placed $best] + 1}]
    }
    return $sequence
}

# List the branch of every unit along the row
proc danlay::mirror_sequence {ratios pattern} {
    if {$pattern eq "inter"} {
        return [danlay::mirror_interleave $ratios]
    }
    set half [danlay::mirror_interleave [lmap ratio $ratios {expr {$ratio / 2}}]]
    set centre {}
    foreach ratio $ratios branch [danlay::range [llength $ratios]] {
        if {$ratio % 2} {
            lappend centre $branch
        }
    }
    return [concat $half $centre [lreverse $half]]
}

# Build the rows, tracks and verticals of the mirror
proc danlay::mirror_layout {options} {
    dict with options {}
    set count [llength $ratios]
    set sequence [danlay::mirror_sequence $ratios $pattern]

    # name the drain at the top of each branch, g for a diode reference
    set drains {}
    set inner {}
    for {set k 0} {$k < $count} {incr k} {
        lappend drains [expr {$k == 0 && $diode ? "g" : "d$k"}]
        lappend inner n$k
    }
    set main_drains [expr {$cascode ? $inner : $drains}]

    # list the slots of each row, the cascode row above the mirror row
    set rows_of {}
    foreach part [expr {$cascode ? {main cascode} : {main}}] {
        set side [expr {$part eq "main" && $cascode ? "down" : "up"}]
        set prefix [expr {$part eq "main" ? "" : "c"}]
        set slots {}
        if {$dummies} {
            lappend slots [dict create device ${prefix}dummy_$side dummy 1]
        }
        foreach branch $sequence position [danlay::range [llength $sequence]] {
            if {$part eq "main"} {
                set columns [danlay::mos_columns $nf s [lindex $main_drains $branch] [expr {$position % 2}]]
                set gate g
            } else {
                set columns [danlay::mos_columns $nf [lindex $inner $branch] [lindex $drains $branch] \
                    [expr {$position % 2}]]
                set gate gc
            }
            lappend slots [dict create device ${prefix}unit_$side dummy 0 gate $gate columns $columns]
        }
        if {$dummies} {
            lappend slots [dict create device ${prefix}dummy_$side dummy 1]
        }
        dict set rows_of $part [list $side $slots]
    }

    # list the kit devices and the rows
    set devices [dict create]
    lassign [dict get $rows_of main] side slots
    dict set devices unit_$side [dict create finger $finger length $l fingers $nf side $side]
    if {$dummies} {
        dict set devices dummy_$side [dict create finger $finger length $l fingers $dummies side $side]
    }
    set rows [list [dict create side $side reference unit_$side gate_tracks {g} \
        sd_tracks [concat s $main_drains] slots $slots]]
    if {$cascode} {
        lassign [dict get $rows_of cascode] side slots
        dict set devices cunit_up [dict create finger $finger length $lc fingers $nf side up]
        if {$dummies} {
            dict set devices cdummy_up [dict create finger $finger length $lc fingers $dummies side up]
        }
        lappend rows [dict create side up reference cunit_up gate_tracks {gc} \
            sd_tracks [concat $drains $inner] slots $slots align 0]
    }

    # lead the nets out on Metal3, the source first so that it takes the centre
    set main_sd [dict get [lindex $rows 0] sd_tracks]
    set groups [list [danlay::mirror_lead s {{0 sd 0}} bottom]]
    if {$cascode} {
        set upper_sd [dict get [lindex $rows 1] sd_tracks]
        set points {{0 gate 0}}
        if {$diode} {
            lappend points [list 1 sd [lsearch $upper_sd g]]
        }
        lappend groups [danlay::mirror_lead g $points bottom]
        lappend groups [danlay::mirror_lead gc {{1 gate 0}} top]
        foreach net $inner {
            set points [list [list 0 sd [lsearch $main_sd $net]] [list 1 sd [lsearch $upper_sd $net]]]
            lappend groups [danlay::mirror_lead $net $points none]
        }
        set drain_row 1
        set drain_edge top
    } else {
        set points {{0 gate 0}}
        if {$diode} {
            lappend points [list 0 sd [lsearch $main_sd g]]
        }
        lappend groups [danlay::mirror_lead g $points top]
        set drain_row 0
        set drain_edge bottom
    }
    set drain_tracks [dict get [lindex $rows $drain_row] sd_tracks]
    foreach net $drains {
        if {$net ne "g"} {
            lappend groups [danlay::mirror_lead $net [list [list $drain_row sd [lsearch $drain_tracks $net]]] $drain_edge]
        }
    }

    # list the ports
    set ports {{g lead}}
    foreach net $drains {
        if {$net ne "g"} {
            lappend ports [list $net lead]
        }
    }
    lappend ports {s lead}
    if {$cascode} {
        lappend ports {gc lead}
    }
    lappend ports {b body}
    return [dict create plan [dict create kind $device rows $rows devices $devices \
        verticals $groups dummies $dummies] ports $ports sequence $sequence]
}

# Describe one Metal3 vertical, labelled where it reaches an edge
proc danlay::mirror_lead {net points edge} {
    list single [list [dict create net $net tracks $points edge $edge label [expr {$edge ne "none"}]]]
}

# Draw the mirror and return its bounding box and ports
proc danlay::mirror {cell args} {
    danlay::mos_generate mirror $cell $args
}
