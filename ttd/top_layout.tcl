# TTD top cell layout

# Paint a TopMetal1 landing with TopVia1 down to Metal5, centred on a point
proc ttd::top_via1 {x y} {
    set x [danlay::snap $x]
    set y [danlay::snap $y]
    danlay::rect m5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    danlay::rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    danlay::rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# Paint TopVia2 between TopMetal1 and TopMetal2, centred on a point
proc ttd::top_via2 {x y} {
    set x [danlay::snap $x]
    set y [danlay::snap $y]
    danlay::rect m6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
    danlay::rect m7 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    danlay::rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
}

# Label a net on a wire without making it a port
proc ttd::name {net layer x y} {
    set x [danlay::snap $x]
    set y [danlay::snap $y]
    box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $net c $layer
}

# Draw the whole TTD cell from its blocks and return its bounding box and ports
# The signal path is one column of pairs over the capacitor bank: the source
# pair on top (turned by 180 degrees, so that its gate and M8's source face the
# cascodes), the cascode pair, and the input pair, whose leads point down into
# a channel above the bank. The bias sits to the right of the bank with its npn
# array at the far edge, and the mirror block above it. Between the two columns
# a strip carries the Metal5 trunks of vss, pb and the bias lines.
proc ttd::top {cell} {
    variable wire
    danlay::check_free ttd $cell
    set rail 1.6

    # read the blocks
    set blocks {bank ttd_capbank in ttd_pair_in casc ttd_pair_casc src ttd_pair_src
        bias ttd_bias mirrors ttd_mirrors}
    foreach {block name} $blocks {
        set labels($block) [danlay::labels $name]
        set box($block) [danlay::bounds $name]
    }
    danlay::new_cell $cell ttd

    # place the bank over the ground rail, and the column of pairs centred on one of its units
    # The input pair's diode lead lands straight above the unit that takes the top-plate via.
    set bank [ttd::put ttd_capbank bank 0 2.0 2.4]
    lassign [ttd::span $bank $box(bank)] bank_x1 bank_y1 bank_x2 bank_y2
    set pitch [expr {($bank_x2 - $bank_x1) / 7.0}]
    set unit_x [expr {$bank_x1 + 3.5 * $pitch}]
    set unit_y [expr {$bank_y1 + 2.5 * $pitch}]
    set centre [expr {$unit_x + 1.6}]
    set hub_y [expr {$bank_y2 + 4.0}]
    set channel [expr {$hub_y + 4.6}]
    set input [ttd::put ttd_pair_in in 0 $centre [expr {$channel + 1.4}]]
    lassign [ttd::span $input $box(in)] - - - input_top
    set cascode [ttd::put ttd_pair_casc casc 0 $centre [expr {$input_top + 2.8 + 1.4}]]
    lassign [ttd::span $cascode $box(casc)] - - - cascode_top
    set gap [expr {$cascode_top + 5.0}]
    set source [ttd::put ttd_pair_src src 180 $centre [expr {$gap + 11.66}]]
    lassign [ttd::span $source $box(src)] - - - source_top

    # place the bias right of the strip, turned so that pb faces the strip, and the mirrors above it
    lassign $box(bias) - - bias_width bias_height
    set strip [expr {$bank_x2 + 1.1}]
    set bias_x [expr {$strip + 4.5}]
    set bias [ttd::put ttd_bias bias h [expr {$bias_x + $bias_width}] 0]
    set right [expr {$bias_x + $bias_width}]
    lassign $box(mirrors) mx1 my1 mx2 my2
    set mirrors_y [expr {$bias_height + 3.6}]
    set mirrors [ttd::put ttd_mirrors mirrors 0 [expr {$right - $mx2}] [expr {$mirrors_y - $my1}]]
    lassign [ttd::span $mirrors $box(mirrors)] mirrors_x1 - - mirrors_top
    set top [expr {max($mirrors_top, $source_top + 2.0 + $rail)}]

    # find the lead ends
    foreach {block transform} [list in $input casc $cascode src $source] {
        foreach name [dict keys $labels($block)] {
            if {$name ne "b"} {
                set end($block.$name) [ttd::lead $labels($block) $box($block) $transform $name]
                set x($block.$name) [lindex $end($block.$name) 0]
            }
        }
        lassign [dict get $labels($block) b] x1 y1 x2 y2
        set tap($block) [ttd::at $transform [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
    foreach {block transform} [list bias $bias mirrors $mirrors] {
        dict for {name label} $labels($block) {
            lassign $label x1 y1 x2 y2
            set pin($block.$name) [ttd::at $transform [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        }
    }

    # supply rails across the whole cell
    danlay::rect m4 0 0 $right $rail
    danlay::rect m4 0 [expr {$top - $rail}] $right $top
    set y_vss [expr {$rail / 2.0}]
    set y_vdd [expr {$top - $rail / 2.0}]

    # double both rails on Metal5, short of the mirrors, whose own Metal5 reaches their rails
    # The sources of M7 and M8 see the reference's vdd through the top rail, and each
    # millivolt between them moves the signal current by about 3 %.
    set doubled [expr {$mirrors_x1 - 1.0}]
    danlay::rect m5 0 0 $bias_x $rail
    danlay::rect m5 0 [expr {$top - $rail}] $doubled $top
    for {set step 2.0} {$step < $doubled - 1.0} {set step [expr {$step + 8.0}]} {
        if {$step < $bias_x - 1.0 && abs($step - $strip - 1.2) > 2.0} {
            danlay::via_stack $step $y_vss 4 5 1.02
        }
        danlay::via_stack $step $y_vdd 4 5 1.02
    }

    # choose the strip's trunks
    set x_vss [expr {$strip + 1.2}]
    set x_pb [expr {$strip + 3.2}]
    set x_vdd [expr {$mirrors_x1 - 6.0}]
    set x_pm [expr {$mirrors_x1 - 4.0}]
    set x_pc [expr {$mirrors_x1 - 3.0}]
    set x_vcm [expr {$mirrors_x1 - 2.0}]
    set x_out [expr {$centre + 8.0}]

    # net in: M1's diode lead onto a wide strap that leaves at the left edge
    # The strap and the via arrays keep the series resistance ahead of M1 to a few
    # ohms, because it adds straight to R_in.
    set y_da [expr {$channel - 1.0}]
    set x_da [expr {$x(in.da) - 0.6}]
    danlay::rect m3 [expr {$x(in.da) - 0.305}] $y_da [expr {$x(in.da) + 0.305}] [lindex $end(in.da) 1]
    danlay::via_stack $x_da $y_da 3 5 1.02
    danlay::rect m4 0 [expr {$y_da - 1.0}] $x_da [expr {$y_da + 1.0}]

    # net in: the bank's top plate through TopMetal2 to a hub below the strap
    # The dummy units' top plates ring the bank on TopMetal1, so the active plate is
    # reached from above on TopMetal2.
    set y_in [expr {$hub_y - 1.6}]
    ttd::top_via2 $unit_x $unit_y
    ttd::top_via2 $unit_x [expr {$hub_y + 0.5}]
    danlay::rect m7 [expr {$unit_x - 1.0}] $unit_y [expr {$unit_x + 1.0}] [expr {$hub_y + 0.5}]
    ttd::top_via1 $unit_x $y_in
    danlay::rect m6 [expr {$unit_x - 0.95}] [expr {$y_in - 0.82}] [expr {$unit_x + 0.95}] [expr {$hub_y + 1.45}]
    ttd::wire m5 $unit_x $y_in $x_da $y_da 1.0

    # net in: M5's drain down over the input pair to the strap
    set y_cascode [lindex $end(casc.da) 1]
    set y_drop [expr {$y_cascode - 0.5}]
    ttd::extend $end(casc.da) $y_drop
    danlay::via_stack $x(casc.da) $y_drop 3 5
    ttd::wire m5 $x(casc.da) $y_drop $x(casc.da) $y_da

    # net s7: M7's drain over the source pair, down to M5's source
    set y_s7 [expr {$y_cascode - 1.2}]
    set y_over [expr {$source_top + 0.8}]
    ttd::extend $end(casc.sa) $y_s7
    danlay::via_stack $x(casc.sa) $y_s7 3 5
    ttd::wire m5 $x(casc.sa) $y_s7 $x(casc.sa) $y_over
    ttd::extend $end(src.da) $y_over
    danlay::via_stack $x(src.da) $y_over 3 4
    ttd::wire m4 $x(src.da) $y_over $x(casc.sa) $y_over
    danlay::via_stack $x(casc.sa) $y_over 4 5

    # tracks between the cascode and source pairs
    set y_out_gap [expr {$cascode_top + 0.6}]
    set y_s8 [expr {$cascode_top + 1.6}]
    set y_pc [expr {$cascode_top + 2.6}]
    set y_pm [expr {$cascode_top + 3.6}]

    # net s8: M8's drain to M6's source
    ttd::extend $end(casc.sb) $y_s8
    danlay::via_stack $x(casc.sb) $y_s8 3 4
    ttd::extend $end(src.db) $y_s8
    danlay::via_stack $x(src.db) $y_s8 3 4
    ttd::wire m4 $x(src.db) $y_s8 $x(casc.sb) $y_s8

    # nets pc and pm: the cascode and source gates out to the strip
    ttd::extend $end(casc.g) $y_pc
    danlay::via_stack $x(casc.g) $y_pc 3 4
    ttd::bus $y_pc [list $x(casc.g) m4] [list $x_pc m5]
    ttd::extend $end(src.g) $y_pm
    danlay::via_stack $x(src.g) $y_pm 3 4
    ttd::bus $y_pm [list $x(src.g) m4] [list $x_pm m5]

    # net out: M6's drain and M2's drain join on a trunk that leaves at the right edge
    set y_out_channel [expr {$channel - 1.0}]
    set y_out [expr {$bias_height + 1.4}]
    ttd::extend $end(casc.db) $y_out_gap
    danlay::via_stack $x(casc.db) $y_out_gap 3 4
    ttd::bus $y_out_gap [list $x(casc.db) m4] [list $x_out m5]
    ttd::wire m5 $x_out $y_out_gap $x_out $y_out_channel
    set x_db [expr {$x(in.db) + 0.6}]
    danlay::rect m3 [expr {$x(in.db) - 0.305}] $y_out_channel [expr {$x(in.db) + 0.305}] [lindex $end(in.db) 1]
    danlay::via_stack $x_db $y_out_channel 3 4 1.02
    ttd::wire m4 $x_db $y_out_channel $x_out $y_out_channel 1.0
    danlay::via_stack $x_out $y_out_channel 4 5 1.02
    danlay::via_stack $x_out $y_out 4 5
    danlay::rect m4 $x_out [expr {$y_out - $wire / 2.0}] $right [expr {$y_out + $wire / 2.0}]

    # net vss: the input pair's source and ring, the bank, the bias and the mirrors
    # The sources of M1 and M2 share this path, so its resistance counts twice in R_in.
    set y_vss_channel [expr {$channel - 3.2}]
    set y_mirrors_vss [lindex $pin(mirrors.vss) 1]
    set x_s [expr {$x(in.s) + 0.6}]
    danlay::rect m3 [expr {$x(in.s) - 0.305}] $y_vss_channel [expr {$x(in.s) + 0.305}] [lindex $end(in.s) 1]
    danlay::via_stack $x_s $y_vss_channel 3 4 1.02
    set ring_x [expr {$centre + 10.0}]
    set ring_y [expr {$channel + 0.75}]
    danlay::via_stack $ring_x $ring_y 1 4
    ttd::wire m4 $ring_x $ring_y $ring_x $y_vss_channel
    foreach layer {m4 m5} {
        ttd::wire $layer $x_s $y_vss_channel $x_vss $y_vss_channel 2.0
        danlay::rect $layer [expr {$x_vss - 1.0}] 0 [expr {$x_vss + 1.0}] [expr {$y_vss_channel + 1.0}]
    }
    danlay::via_stack [expr {$x_s + 1.6}] $y_vss_channel 4 5 1.02
    danlay::via_stack [expr {($x_s + $x_vss) / 2.0}] $y_vss_channel 4 5 1.02
    danlay::via_stack $x_vss [expr {$y_vss_channel - 0.5}] 4 5 1.02
    danlay::via_stack $x_vss [expr {$y_vss_channel + 0.5}] 4 5 1.02
    foreach offset {-0.55 0.55} {
        danlay::via_stack [expr {$x_vss + $offset}] 0.8 4 5 0.61
    }
    ttd::wire m5 $x_vss $y_vss_channel $x_vss $y_mirrors_vss 1.2
    danlay::via_stack $x_vss $y_mirrors_vss 4 5 1.02
    ttd::wire m4 $x_vss $y_mirrors_vss $mirrors_x1 $y_mirrors_vss 1.2
    lassign [dict get $labels(bank) vss] x1 y1 x2 y2
    lassign [ttd::at $bank $x2 [expr {($y1 + $y2) / 2.0}]] bank_vss_x bank_vss_y
    danlay::rect m1 0.8 [expr {$bank_vss_y - 0.15}] $bank_vss_x [expr {$bank_vss_y + 0.15}]
    danlay::via_stack 1.0 $bank_vss_y 1 4
    ttd::wire m4 1.0 $bank_vss_y 1.0 $y_vss

    # net vdd: M7's source, both n-type rings, the bias and the mirrors
    set y_bias_vdd [lindex $pin(bias.vdd) 1]
    set y_mirrors_vdd [lindex $pin(mirrors.vdd) 1]
    set y_strap [expr {$source_top + 2.5}]
    set x_strap [expr {$x(src.s) - 0.6}]
    danlay::rect m3 [expr {$x(src.s) - 1.5}] $source_top [expr {$x(src.s) + 0.305}] [expr {$y_strap + 0.61}]
    danlay::via_stack $x_strap $y_strap 3 5 1.02
    danlay::rect m5 [expr {$x_strap - 1.0}] [expr {$y_strap - 0.61}] [expr {$x_strap + 1.0}] $top
    lassign $tap(casc) tap_x tap_y
    danlay::via_stack $tap_x $tap_y 1 5
    ttd::wire m5 $tap_x $tap_y $tap_x $y_vdd
    danlay::via_stack $tap_x $y_vdd 4 5
    set tap_x [expr {$centre - 20.0}]
    set tap_y [expr {$source_top - 0.75}]
    danlay::via_stack $tap_x $tap_y 1 4
    ttd::wire m4 $tap_x $tap_y $tap_x $y_vdd
    danlay::via_stack $x_vdd $y_bias_vdd 4 5 1.02
    ttd::wire m5 $x_vdd $y_bias_vdd $x_vdd $y_vdd 1.2
    danlay::via_stack $x_vdd $y_vdd 4 5 1.02
    ttd::wire m4 $x_vdd $y_mirrors_vdd $mirrors_x1 $y_mirrors_vdd 1.2

    # net pb: the bias's left edge up the strip to the mirrors
    lassign $pin(bias.pb) - y_pb
    lassign $pin(mirrors.pb) - y_pb_mirrors
    ttd::bus $y_pb [list $x_pb m5] [list $bias_x m4]
    ttd::wire m5 $x_pb $y_pb $x_pb $y_pb_mirrors
    ttd::bus $y_pb_mirrors [list $x_pb m5] [list $mirrors_x1 m4]

    # nets pm, pc and vcm: the strip into the mirrors
    foreach net {pm pc vcm} trunk [list $x_pm $x_pc $x_vcm] {
        lassign $pin(mirrors.$net) - y_stub
        set stub($net) $y_stub
        ttd::bus $y_stub [list $trunk m5] [list $mirrors_x1 m4]
    }
    ttd::wire m5 $x_pm $y_pm $x_pm $stub(pm)
    ttd::wire m5 $x_pc $y_pc $x_pc $stub(pc)
    set y_vcm [expr {$y_out + 0.8}]
    ttd::wire m5 $x_vcm $y_vcm $x_vcm $stub(vcm)
    danlay::via_stack $x_vcm $y_vcm 4 5
    danlay::rect m4 $x_vcm [expr {$y_vcm - $wire / 2.0}] $right [expr {$y_vcm + $wire / 2.0}]

    # keep the strip's horizontals apart
    set rows [list $y_pm $y_pc $y_out $y_vcm $y_mirrors_vss $y_mirrors_vdd $y_pb_mirrors \
        $stub(pm) $stub(pc) $stub(vcm)]
    foreach a $rows {
        foreach b $rows {
            if {$a != $b && abs($a - $b) < 0.79} {
                error "ttd: strip tracks at $a and $b um are closer than 0.8 um"
            }
        }
    }

    # thermometer bits down to the bottom edge
    set index 4
    foreach k {0 1 2 3 4 5 6 7 8 9} {
        lassign [dict get $labels(bank) b$k] x1 y1 x2 y2
        lassign [ttd::span $bank [list $x1 $y1 $x2 $y2]] x1 y1 x2 y2
        danlay::rect m2 $x1 0 $x2 $y2
        danlay::pin b$k m2 $x1 0 $x2 0.2 [expr {$index + $k}]
    }

    # label the ports and the inner nets that benches probe
    set half [expr {$wire / 2.0}]
    danlay::pin in m4 0 [expr {$y_da - 1.0}] 0.6 [expr {$y_da + 1.0}] 1
    danlay::pin out m4 [expr {$right - 0.6}] [expr {$y_out - $half}] $right [expr {$y_out + $half}] 2
    danlay::pin vcm m4 [expr {$right - 0.6}] [expr {$y_vcm - $half}] $right [expr {$y_vcm + $half}] 3
    # Centre the vdd pin on the source pair, which draws most of the supply current, so that
    # its sources and the reference M12 in the mirrors sit within a millivolt of each other.
    danlay::pin vdd m4 0 [expr {$top - $rail}] [expr {2.0 * $x(src.s)}] $top 14
    danlay::pin vss m4 0 0 $right $rail 15
    ttd::name pb m5 $x_pb [expr {($y_pb + $y_pb_mirrors) / 2.0}]
    ttd::name pm m5 $x_pm [expr {($y_pm + $stub(pm)) / 2.0}]
    ttd::name pc m5 $x_pc [expr {($y_pc + $stub(pc)) / 2.0}]
    ttd::name s7 m5 $x(casc.sa) [expr {($y_s7 + $y_over) / 2.0}]
    ttd::name s8 m4 [expr {($x(src.db) + $x(casc.sb)) / 2.0}] $y_s8

    select top cell
    set bbox [box values]
    save $cell
    return [dict create cell $cell bbox $bbox ports {in out vcm b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 vdd vss}]
}
