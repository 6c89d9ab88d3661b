# TTD layouts

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root danlay]
package require danlay

# Stop with a non-zero exit on any error, because Magic itself exits 0 when a
# script fails and make would then go on with the GDS of an earlier run.
if {[catch {
    set output [danlay::workspace $root]

    # capacitor bank: ten thermometer units, switches of 3 um on two fingers
    puts "ttd: drawing ttd_capbank"
    set result [danlay::caparray ttd_capbank -unit_ff 50 -n 10 -cols 5 -switch 3 -common in]
    danlay::write_gds ttd_capbank $output
    puts "ttd: ttd_capbank [dict get $result bbox] ports [dict get $result ports]"

    # input pair M1/M2, cascode pair M5/M6 and source pair M7/M8, each in its own ring
    # Every finger is 4 um wide, the PMOS ones because of the kit model's wide-finger error.
    set pairs {
        ttd_pair_in   {-device nmos -w 80 -l 0.3 -nf 5 -units 4 -extra 1 -wiring mirror -ring ptap}
        ttd_pair_casc {-device pmos -w 32 -l 0.5 -nf 4 -units 2 -pattern abba2 -wiring cascode -ring ntap}
        ttd_pair_src  {-device pmos -w 160 -l 1 -nf 10 -units 4 -pattern abba2 -extra 2 -wiring source -ring ntap}
    }
    foreach {cell options} $pairs {
        puts "ttd: drawing $cell"
        set result [danlay::ccpair $cell {*}$options]
        danlay::write_gds $cell $output
        puts "ttd: $cell [dict get $result bbox] ports [dict get $result ports]"
    }

    # bias: PTAT core, error amplifier, mirrors and start-up
    source [file join $root ttd bias_layout.tcl]
    puts "ttd: drawing ttd_bias"
    set result [ttd::bias ttd_bias]
    danlay::write_gds ttd_bias $output
    puts "ttd: ttd_bias [dict get $result bbox] ports [dict get $result ports]"

    # bias lines: the cascode mirrors onto pm, the cascode gate lines and the output level
    source [file join $root ttd mirrors_layout.tcl]
    puts "ttd: drawing ttd_mirrors"
    set result [ttd::mirrors ttd_mirrors]
    danlay::write_gds ttd_mirrors $output
    puts "ttd: ttd_mirrors [dict get $result bbox] ports [dict get $result ports]"

    # whole cell
    source [file join $root ttd top_layout.tcl]
    puts "ttd: drawing ttd"
    set result [ttd::top ttd]
    danlay::write_gds ttd $output
    puts "ttd: ttd [dict get $result bbox] ports [dict get $result ports]"

    # save every cell below ttd too, because make check-guard reads the hierarchy from build/mag
    writeall force
} message]} {
    puts stderr "ttd: $message"
    exit 1
}
quit -noprompt
