# Smoke cells of the primitive library

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root danlay]
package require danlay
set output [danlay::workspace $root]

# three parameter sets of each generator, and the caparray switch limits: the
# widest switch under the smallest unit, the narrowest switch, and the most
# gate tracks a column holds
# The MOS pairs are the TTD's input pair M1/M2, cascode pair M5/M6 and source
# pair M7/M8, and the mirrors its PTAT copies XM1/XM2/XM9 and tail mirror
# XM8/XM7/XM11. The cascoded mirror copies M10/M11 at 3:10, with cascodes as
# wide as the mirror devices.
set cells {
    smoke_cap4       caparray {-unit_ff 50 -n 4 -cols 2}
    smoke_cap10sw    caparray {-unit_ff 50 -n 10 -cols 5 -switch 4}
    smoke_cap16      caparray {-unit_ff 25 -n 16 -cols 4}
    smoke_cap_wide   caparray {-side 2 -n 1 -switch 7.27}
    smoke_cap_narrow caparray {-unit_ff 50 -n 2 -cols 2 -switch 1.2}
    smoke_cap_rows   caparray {-side 2 -n 3 -cols 1 -switch 1.2}
    smoke_cc_input   ccpair   {-device nmos -w 80 -l 0.3 -nf 5 -units 4 -extra 1 -wiring mirror -ring ptap}
    smoke_cc_cascode ccpair   {-device pmos -w 32 -l 0.5 -nf 4 -units 2 -pattern abba2 -wiring cascode -ring ntap}
    smoke_cc_source  ccpair   {-device pmos -w 160 -l 1 -nf 10 -units 4 -extra 2 -wiring source}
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
quit -noprompt
