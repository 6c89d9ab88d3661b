# Guard-ring check cases
#
# magic -dnull -noconsole -rcfile RCFILE tests/cases/guard_rings.tcl FOLDER </dev/null
# Each case cell holds a pair of painted transistors as instance "pair", with or
# without a ring around it. The pair's box runs from 0 0 to 3 1.2 um.

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root danlay]
package require danlay
set folder [file normalize [lindex $argv end]]
file mkdir $folder
cd $folder
set pair_box {0 0 3 1.2}

# Paint two transistors on one diffusion strip, with n-well under PMOS
proc pair_cell {name types} {
    load $name -quiet
    foreach type $types x {0 1.5} {
        set diffusion [dict get {nmos ndiff pmos pdiff} $type]
        if {$type eq "pmos"} {
            danlay::rect nwell [expr {$x + 0.05}] 0 [expr {$x + 1.45}] 1.2
        }
        danlay::rect $diffusion [expr {$x + 0.36}] 0.31 [expr {$x + 1.14}] 0.89
        danlay::rect $type [expr {$x + 0.685}] 0.31 [expr {$x + 0.815}] 0.89
        danlay::rect poly [expr {$x + 0.685}] 0.11 [expr {$x + 0.815}] 0.31
        danlay::rect poly [expr {$x + 0.685}] 0.89 [expr {$x + 0.815}] 1.09
    }
    danlay::rect m1 0 0 0.2 0.2
    danlay::rect m1 2.8 1.0 3.0 1.2
    save $name
}

# Paint a tap ring at a gap from the pair's box on each side (left bottom right top)
# -open cuts the ring on one side, -bare leaves out one side's contacts, and
# -well frame puts n-well under the ring only.
proc ring {kind gaps args} {
    set options [dict merge {-width 0.3 -open "" -bare "" -well full} $args]
    set width [dict get $options -width]
    lassign $::pair_box bx1 by1 bx2 by2
    lassign $gaps left bottom right top
    set x1 [expr {$bx1 - $left}]
    set y1 [expr {$by1 - $bottom}]
    set x2 [expr {$bx2 + $right}]
    set y2 [expr {$by2 + $top}]
    lassign [dict get {ptap {psd psc} ntap {nsd nsc}} $kind] diffusion contact
    set outer [list [expr {$x1 - $width}] [expr {$y1 - $width}] [expr {$x2 + $width}] [expr {$y2 + $width}]]

    # well
    if {$kind eq "ntap"} {
        if {[dict get $options -well] eq "full"} {
            danlay::rect nwell {*}[lmap value $outer sign {-1 -1 1 1} {expr {$value + $sign * 0.24}}]
        } else {
            danlay::guardring_frame nwell $x1 $y1 $x2 $y2 $width
        }
    }

    # diffusion, contact rows and strap
    danlay::guardring_frame $diffusion $x1 $y1 $x2 $y2 $width
    set inset 0.07
    set rows [dict create \
        bottom [list [expr {$x1 - $width + $inset}] [expr {$y1 - $width + $inset}] [expr {$x2 + $width - $inset}] [expr {$y1 - $inset}]] \
        top [list [expr {$x1 - $width + $inset}] [expr {$y2 + $inset}] [expr {$x2 + $width - $inset}] [expr {$y2 + $width - $inset}]] \
        left [list [expr {$x1 - $width + $inset}] [expr {$y1 + 0.11}] [expr {$x1 - $inset}] [expr {$y2 - 0.11}]] \
        right [list [expr {$x2 + $inset}] [expr {$y1 + 0.11}] [expr {$x2 + $width - $inset}] [expr {$y2 - 0.11}]]]
    dict for {side row} $rows {
        if {$side ne [dict get $options -bare]} {
            danlay::rect $contact {*}$row
        }
    }
    danlay::guardring_frame m1 $x1 $y1 $x2 $y2 $width

    # cut through the middle of one side
    set middle_x [expr {($x1 + $x2) / 2.0}]
    set middle_y [expr {($y1 + $y2) / 2.0}]
    set cut [dict create \
        left [list [expr {$x1 - $width - 0.1}] [expr {$middle_y - 0.2}] [expr {$x1 + 0.1}] [expr {$middle_y + 0.2}]] \
        right [list [expr {$x2 - 0.1}] [expr {$middle_y - 0.2}] [expr {$x2 + $width + 0.1}] [expr {$middle_y + 0.2}]] \
        bottom [list [expr {$middle_x - 0.2}] [expr {$y1 - $width - 0.1}] [expr {$middle_x + 0.2}] [expr {$y1 + 0.1}]] \
        top [list [expr {$middle_x - 0.2}] [expr {$y2 - 0.1}] [expr {$middle_x + 0.2}] [expr {$y2 + $width + 0.1}]]]
    set side [dict get $options -open]
    if {$side ne ""} {
        lassign [dict get $cut $side] cx1 cy1 cx2 cy2
        box values [danlay::snap $cx1]um [danlay::snap $cy1]um [danlay::snap $cx2]um [danlay::snap $cy2]um
        erase $diffusion,$contact
    }
}

# Start a case cell with the pair placed at the origin
proc case {name pair} {
    puts "cases: drawing $name"
    load $name -quiet
    danlay::place $pair pair 0 0
}

# Finish a case cell
proc done {name} {
    select top cell
    select clear
    save $name
}

pair_cell nmos_pair {nmos nmos}
pair_cell pmos_pair {pmos pmos}
pair_cell mixed_pair {nmos pmos}
load metal_only -quiet
danlay::rect m1 0 0 3 1.2
save metal_only

# a whole ring drawn by the generator as an instance
danlay::guardring whole_ring -type ptap -inner {-0.5 -0.5 3.5 1.7}
case case_whole nmos_pair
danlay::place whole_ring ring 0 0
done case_whole

# kit devices in generator rings, saved beside the case cells
foreach {name device type} {case_kit_nmos sg13_lv_nmos ptap case_kit_pmos sg13_lv_pmos ntap} {
    set kit [danlay::device cases $device {w 1 l 0.13 nf 1 guard 0}]
    danlay::guardring kit_ring_$type -type $type -inner {-1.3 -1.4 1.3 1.4} -metal 2
    puts "cases: drawing $name"
    load $name -quiet
    danlay::place $kit pair 0 0
    danlay::place kit_ring_$type ring 0 0
    done $name
    writeall force $kit
}

# rings painted in the case cell
foreach {name pair kind gaps options} {
    case_gap_left       nmos_pair ptap {0.5 0.5 0.5 0.5}     {-open left}
    case_gap_top        nmos_pair ptap {0.5 0.5 0.5 0.5}     {-open top}
    case_wrong_type     nmos_pair ntap {0.5 0.5 0.5 0.5}     {}
    case_near_top       nmos_pair ptap {0.5 0.5 0.5 2.0}     {}
    case_far_top        nmos_pair ptap {0.5 0.5 0.5 2.005}   {}
    case_far_left       nmos_pair ptap {2.005 0.5 0.5 0.5}   {}
    case_far_left_more  nmos_pair ptap {2.3 0.5 2.1 0.5}     {}
    case_far_right_more nmos_pair ptap {2.1 0.5 2.3 0.5}     {}
    case_far_open       nmos_pair ptap {3.5 0.5 0.5 0.5}     {-open left}
    case_bare_top       nmos_pair ptap {0.5 0.5 0.5 0.5}     {-bare top}
    case_bare_left      nmos_pair ptap {0.5 0.5 0.5 0.5}     {-bare left}
    case_into_box       nmos_pair ptap {-0.2 0.5 0.5 0.5}    {}
    case_wide           nmos_pair ptap {1.0 1.5 1.0 0.2}     {-width 2.0}
    case_pmos_ntap      pmos_pair ntap {0.5 0.5 0.5 0.5}     {}
    case_pmos_ptap      pmos_pair ptap {0.5 0.5 0.5 0.5}     {}
    case_pmos_split     pmos_pair ntap {0.9 0.9 0.9 0.9}     {-well frame}
    case_mixed          mixed_pair ptap {0.5 0.5 0.5 0.5}    {}
    case_metal          metal_only ptap {0.5 0.5 0.5 0.5}    {}
} {
    case $name $pair
    ring $kind $gaps {*}$options
    done $name
}

# no ring at all
case case_none nmos_pair
done case_none

# the pair two levels down, the ring at the top
load deep_middle -quiet
danlay::place nmos_pair pair 0 0
save deep_middle
puts "cases: drawing case_deep"
load case_deep -quiet
danlay::place deep_middle pair_in 0 0
ring ptap {0.5 0.5 0.5 0.5}
done case_deep

# a pair whose cell is missing from the folder
pair_cell lost_pair {nmos nmos}
case case_lost lost_pair
ring ptap {0.5 0.5 0.5 0.5}
done case_lost
file delete lost_pair.mag

quit -noprompt
