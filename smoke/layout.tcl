# Smoke cells of the primitive library

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root danlay]
package require danlay

# Stop with a non-zero exit on any error, because Magic itself exits 0 when a
# script fails and make would then go on with the GDS of an earlier run.
if {[catch {
    set output [danlay::workspace $root]

    # three parameter sets of each generator, and the caparray limits: the widest
    # switch under the smallest unit, the narrowest switch, a column that uses every
    # gate track its pitch has room for, grids without dummies that leave a tile empty,
    # switch fingers that are an odd multiple of 5 nm in several rows, and the shield of
    # a switched array without dummies under the widest finger and in a single row
    # The MOS pairs are the TTD's input pair M1/M2, cascode pair M5/M6 and source
    # pair M7/M8, the last both in one row and in the two ringed rows that fit the
    # TTD cell, and the mirrors its PTAT copies XM1/XM2/XM9 and tail mirror
    # XM8/XM7/XM11. The cascoded mirror copies M10/M11 at 3:10, with cascodes as
    # wide as the mirror devices.
    set cells {
        smoke_cap4       caparray {-unit_ff 50 -n 4 -cols 2}
        smoke_cap10sw    caparray {-unit_ff 50 -n 10 -cols 5 -switch 4}
        smoke_cap16      caparray {-unit_ff 25 -n 16 -cols 4}
        smoke_cap_wide   caparray {-side 2 -n 1 -switch 7.27}
        smoke_cap_narrow caparray {-unit_ff 50 -n 2 -cols 2 -switch 1.2}
        smoke_cap_rows   caparray {-side 2 -n 3 -cols 1 -switch 1.2}
        smoke_cap_tracks caparray {-side 7.16 -n 9 -cols 1 -switch 1.2}
        smoke_cap_empty  caparray {-side 8.84 -n 15 -cols 0 -dummies 0}
        smoke_cap_empty_sw caparray {-unit_ff 25 -n 5 -cols 3 -switch 1.2 -dummies 0}
        smoke_cap_odd    caparray {-side 2.63 -n 14 -cols 0 -switch 3.37}
        smoke_cap_bare_wide caparray {-side 2.55 -n 15 -cols 0 -switch 7.23 -dummies 0}
        smoke_cap_bare_row caparray {-unit_ff 25 -n 3 -cols 3 -switch 1.2 -dummies 0}
        smoke_npn8       npnarray {-ratio 8}
        smoke_npn2       npnarray {-ratio 2 -dummies 0 -ring 0}
        smoke_npn24      npnarray {-ratio 24 -ring 0}
        smoke_cc_input   ccpair   {-device nmos -w 80 -l 0.3 -nf 5 -units 4 -extra 1 -wiring mirror -ring ptap}
        smoke_cc_cascode ccpair   {-device pmos -w 32 -l 0.5 -nf 4 -units 2 -pattern abba2 -wiring cascode -ring ntap}
        smoke_cc_source  ccpair   {-device pmos -w 160 -l 1 -nf 10 -units 4 -extra 2 -wiring source}
        smoke_cc_source_rows ccpair {-device pmos -w 160 -l 1 -nf 10 -units 4 -pattern abba2 -extra 2 -wiring source -ring ntap}
        smoke_mr_bias    mirror   {-device pmos -w 24 -l 4 -nf 6 -ratios {1 1 1} -diode 0 -ring ntap}
        smoke_mr_tail    mirror   {-device nmos -w 4 -l 2 -ratios {4 2 1} -pattern cc}
        smoke_mr_cascode mirror   {-device nmos -w 4 -l 2 -ratios {3 10} -pattern cc -cascode 1 -lc 0.5 -ring ptap}
    }

    # draw each cell and write its GDS
    foreach {cell generator options} $cells {
        puts "smoke: drawing $cell"
        set result [danlay::$generator $cell {*}$options]
        danlay::write_gds $cell $output
        puts "smoke: $cell [dict get $result bbox] ports [dict get $result ports]"
    }

    # guard rings, each around one kit device whose body the ring ties, with the
    # device's distance to the ring's inner edge (left bottom right top, um)
    set guarded {
        smoke_guard_p    sg13_lv_nmos {w 1 l 0.13 nf 1} {0.5 0.5 0.5 0.5} {-type ptap}
        smoke_guard_n    sg13_lv_pmos {w 1 l 0.13 nf 1} {0.3 0.3 0.3 0.3} {-type ntap -metal 2}
        smoke_guard_long sg13_lv_nmos {w 2 l 0.5 nf 1}  {0.5 0.5 12 0.5} {-type ptap -width 1 -metal 2}
    }

    # Read the terminal labels of a kit device as a dict of name and centre
    proc device_terminals {device} {
        set terminals [dict create]
        dict for {text box} [danlay::labels $device] {
            lassign $box x1 y1 x2 y2
            dict set terminals [string tolower $text] [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        }
        return $terminals
    }

    # Paint a metal1 pad around a point and label it as a port
    proc pad_pin {name x y half_width half_height index} {
        set box [list [expr {$x - $half_width}] [expr {$y - $half_height}] \
            [expr {$x + $half_width}] [expr {$y + $half_height}]]
        danlay::rect m1 {*}$box
        danlay::pin $name m1 {*}$box $index
    }

    # draw each device, its ring, and the parent that holds both and the ports
    foreach {cell device parameters margins options} $guarded {
        puts "smoke: drawing $cell"
        set name [danlay::device smoke $device [concat $parameters {guard 0 botc 0 viasrc 0 viadrn 0 viagate 0}]]
        load $name
        select top cell
        lassign [box values] x1 y1 x2 y2
        lassign $margins left bottom right top
        set inner [list [danlay::snap [expr {$x1 - $left}]] [danlay::snap [expr {$y1 - $bottom}]] \
            [danlay::snap [expr {$x2 + $right}]] [danlay::snap [expr {$y2 + $top}]]]
        set ring [danlay::guardring ${cell}_ring {*}$options -inner $inner]
        set terminals [device_terminals $name]

        danlay::new_cell $cell smoke
        danlay::place ${cell}_ring ring 0 0
        danlay::place $name device 0 0
        set index 0
        # The kit's gate pad is below the Metal1 minimum area, so it is widened.
        foreach {terminal half_width half_height} {d 0.1 0.1 g 0.3 0.105 s 0.1 0.1} {
            pad_pin $terminal {*}[dict get $terminals $terminal] $half_width $half_height [incr index]
        }
        lassign [dict get $ring outer] x y
        set half [expr {[dict get $ring width] / 2.0}]
        pad_pin [dict get $ring ports] [expr {$x + $half}] [expr {$y + $half}] 0.1 0.1 [incr index]
        select top cell
        set bbox [box values]
        save $cell

        # keep the kit device beside its parent, so that build/mag holds the
        # whole hierarchy for the guard-ring check
        writeall force $name
        danlay::write_gds $cell $output
        puts "smoke: $cell $bbox ports d g s [dict get $ring ports]"
    }
} message]} {
    puts stderr "smoke: $message"
    exit 1
}
quit -noprompt
