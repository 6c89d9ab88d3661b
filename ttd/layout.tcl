# TTD layouts

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root danlay]
package require danlay
set output [danlay::workspace $root]

# capacitor bank: ten thermometer units, switches of 3 um on two fingers
puts "ttd: drawing ttd_capbank"
set result [danlay::caparray ttd_capbank -unit_ff 50 -n 10 -cols 5 -switch 3 -common in]
danlay::write_gds ttd_capbank $output
puts "ttd: ttd_capbank [dict get $result bbox] ports [dict get $result ports]"

# bias: PTAT core, error amplifier, mirrors and start-up
source [file join $root ttd bias_layout.tcl]
puts "ttd: drawing ttd_bias"
set result [ttd::bias ttd_bias]
danlay::write_gds ttd_bias $output
puts "ttd: ttd_bias [dict get $result bbox] ports [dict get $result ports]"
quit -noprompt
