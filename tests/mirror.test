# mirror generator tests

package require tcltest 2.5
tcltest::configure -verbose {body error pass}
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests mirror]
set serial 0

# List the cells in memory and the .mag files in the working folder
proc snapshot {} {
    list [lsort [cellname list allcells]] [lsort [glob -nocomplain -tails -directory $::work *.mag]]
}

# Call the generator with bad options and return its message, or the fault
proc refuse {options} {
    set before [snapshot]
    set failed [catch {danlay::mirror refused[incr ::serial] {*}$options} message]
    set after [snapshot]
    if {!$failed} {
        return "no error, a cell was drawn"
    }
    if {[string first \n $message] >= 0} {
        return "message spans several lines: $message"
    }
    set written {}
    foreach old $before new $after {
        foreach name $new {
            if {$name ni $old} {
                lappend written $name
            }
        }
    }
    if {[llength $written]} {
        return "wrote [join $written {, }] on error: $message"
    }
    return $message
}

# Draw a cell and check that it was loaded and saved
proc draw {cell args} {
    if {[pwd] ne $::work} {
        error "not in the working folder $::work"
    }
    set result [danlay::mirror $cell {*}$args]
    if {$cell ni [cellname list allcells]} {
        error "$cell is not in memory"
    }
    if {![file exists [file join $::work $cell.mag]]} {
        error "$cell.mag was not written"
    }
    return $result
}

# Copy a smoke netlist with devices multiplied by factors, or with the cell left out
# The multiplier scales the current exactly, where a wider finger would also
# move the threshold by the model's narrow-width terms.
proc netlist {cell changes} {
    set file [open [file join $::root smoke $cell.spice]]
    set text [read $file]
    close $file
    set lines {}
    foreach line [split $text \n] {
        if {$changes eq "missing" && [string match .subckt* $line]} {
            set line ".subckt unused_[lrange $line 1 end]"
        }
        if {$changes ne "missing" && [dict exists $changes [lindex $line 0]]} {
            append line " m=[dict get $changes [lindex $line 0]]"
        }
        lappend lines $line
    }
    set name [file join $::work $cell.[incr ::serial].spice]
    set file [open $name w]
    puts $file [join $lines \n]
    close $file
    return $name
}

# Run a smoke bench at tt on a schematic netlist and return its figures
# The bench gets what the sign-off tool would give it: models, temperature,
# the supply parameter and the cell. A run that prints an ngspice error fails.
proc bench {name cell_netlist} {
    set file [open [file join $::root smoke benches $name.sp]]
    set lines [split [read $file] \n]
    close $file
    set deck [file join $::work $name.run.sp]
    set file [open $deck w]
    puts $file [lindex $lines 0]
    puts $file ".param vdd=1.2\n.temp 27\n.options rshunt=1e12"
    puts $file ".lib cornerMOSlv.lib mos_tt\n.include $cell_netlist"
    puts $file [join [lrange $lines 1 end] \n]
    close $file
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $::work
    set ::env(PDK) ihp-sg13g2
    set status [catch {exec ngspice -b $deck 2>@1} output]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error|fatal} $line]} {
            error "ngspice: $line"
        }
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} {
            dict lappend figures $figure $value
        }
    }
    if {$status && ![dict size $figures]} {
        error "ngspice failed: [lindex [split $output \n] end]"
    }
    return $figures
}

# Round a figure for comparison
proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure $name"
    }
    format %.2f [lindex [dict get $figures $name] 0]
}

# Setup
# Magic ends with status 0 when a script fails outside a test, so every step
# that can fail runs inside one.
puts "mirror: working folder $work"

test setup-1.1 {load the package and empty the working folder} -body {
    lappend auto_path [file join $root danlay]
    package require danlay
    random seed 1
    file delete -force $work
    file mkdir $work
    cd $work
    list [pwd] [glob -nocomplain *]
} -result [list $work {}]

# Finger width
puts "mirror: finger width"

test finger-1.1 {finger width just under 0.15 um} -body {
    refuse {-w 0.29 -nf 2}
} -match glob -result {*finger width W/2 must be at least 0.15 um, got 0.145 um}

test finger-1.2 {finger width 0.15 um draws} -body {
    dict get [draw finger_smallest -w 0.3 -nf 2] finger
} -result 0.15

test finger-1.3 {finger width just off the 10 nm grid} -body {
    refuse {-w 0.305 -nf 2}
} -match glob -result {*finger width W/2 must lie on the 10 nm grid, got 0.1525 um}

test finger-1.7 {finger width an odd multiple of 5 nm} -body {
    refuse {-w 0.31 -nf 2}
} -match glob -result {*finger width W/2 must lie on the 10 nm grid, got 0.155 um}

test finger-1.8 {finger width 0.16 um draws} -body {
    dict get [draw finger_next -w 0.32 -nf 2] finger
} -result 0.16

test finger-1.4 {PMOS finger of 4 um draws} -body {
    dict get [draw finger_pmos_widest -device pmos -w 8 -nf 2] finger
} -result 4.0

test finger-1.5 {PMOS finger just over 4 um} -body {
    refuse {-device pmos -w 8.02 -nf 2}
} -match glob -result {*pmos finger * at most 4.0 um*4.01*}

test finger-1.6 {NMOS finger just over 30 um} -body {
    refuse {-w 60.02 -nf 2}
} -match glob -result {*nmos finger * at most 30.0 um*30.01*}

# Unit width and lengths
puts "mirror: width and lengths"

test width-1.1 {-w below 0.15 um} -body {
    refuse {-w 0.145}
} -match glob -result {*-w * 0.15 to 120*0.145*}

test width-1.2 {-w 0.15 draws} -body {
    dict get [draw width_smallest -w 0.15] finger
} -result 0.15

test width-1.3 {-w 120 draws in four 30 um fingers} -body {
    dict get [draw width_largest -w 120 -nf 4 -l 0.5 -dummies 0] finger
} -result 30.0

test width-1.4 {-w above 120 um} -body {
    refuse {-w 120.005 -nf 5}
} -match glob -result {*-w * 0.15 to 120*120.005*}

test width-1.5 {-w is not a number} -body {
    refuse {-w four}
} -match glob -result {*-w must be a number*four*}

test length-1.1 {-l below 0.13 um} -body {
    refuse {-l 0.125}
} -match glob -result {*-l * 0.13 to 20*0.125*}

test length-1.2 {-l off the 10 nm grid} -body {
    refuse {-l 0.5001}
} -match glob -result {*-l must lie on the 10 nm grid*0.5001*}

test length-1.9 {-l an odd multiple of 5 nm} -body {
    refuse {-l 0.495}
} -match glob -result {*-l must lie on the 10 nm grid*0.495*}

test length-1.3 {-l 20 draws} -body {
    dict get [draw length_longest -l 20 -dummies 0] ports
} -result {g d1 s b}

test length-1.4 {-l above 20 um} -body {
    refuse {-l 20.005}
} -match glob -result {*-l * 0.13 to 20*20.005*}

test length-1.5 {-lc below 0.13 um} -body {
    refuse {-cascode 1 -lc 0.125}
} -match glob -result {*-lc * 0.13 to 20*0.125*}

test length-1.6 {-lc off the 10 nm grid} -body {
    refuse {-cascode 1 -lc 0.133}
} -match glob -result {*-lc must lie on the 10 nm grid*0.133*}

test length-1.10 {-lc an odd multiple of 5 nm} -body {
    refuse {-cascode 1 -lc 0.165}
} -match glob -result {*-lc must lie on the 10 nm grid*0.165*}

test length-1.7 {-lc 20 draws} -body {
    dict get [draw length_cascode_longest -cascode 1 -lc 20 -dummies 0] ports
} -result {g d1 s gc b}

test length-1.8 {-lc above 20 um} -body {
    refuse {-cascode 1 -lc 20.005}
} -match glob -result {*-lc * 0.13 to 20*20.005*}

# Fingers and dummies
puts "mirror: fingers and dummies"

test count-1.1 {-nf 0} -body {
    refuse {-nf 0}
} -match glob -result {*-nf * 1 to 32*}

test count-1.2 {-nf 32 draws} -body {
    dict get [draw count_nf_32 -nf 32 -w 4.8] finger
} -result 0.15

test count-1.3 {-nf 33} -body {
    refuse {-nf 33}
} -match glob -result {*-nf * 1 to 32*}

test count-1.4 {-nf 1.5 is not a whole number} -body {
    refuse {-nf 1.5}
} -match glob -result {*-nf must be a whole number*1.5*}

test count-1.5 {-dummies -1} -body {
    refuse {-dummies -1}
} -match glob -result {*-dummies * 0 to 8*}

test count-1.6 {-dummies 8 draws} -body {
    dict get [draw dummy_most -dummies 8] ports
} -result {g d1 s b}

test count-1.7 {-dummies 9} -body {
    refuse {-dummies 9}
} -match glob -result {*-dummies * 0 to 8*}

# Ratios
puts "mirror: ratios"

test ratio-1.1 {-ratios with one entry} -body {
    refuse {-ratios 4}
} -match glob -result {*-ratios must list 2 to 8 unit counts*'4'}

test ratio-1.2 {-ratios with nine entries} -body {
    refuse {-ratios {1 1 1 1 1 1 1 1 1}}
} -match glob -result {*-ratios must list 2 to 8 unit counts*}

test ratio-1.3 {-ratios with eight entries draws} -body {
    llength [dict get [draw ratio_most -ratios {1 1 1 1 1 1 1 1} -w 0.6] ports]
} -result 10

test ratio-1.4 {-ratios that is not a list} -body {
    refuse {-ratios "\{1 2"}
} -match glob -result {*-ratios must list 2 to 8 unit counts*}

test ratio-1.5 {-ratios with a zero} -body {
    refuse {-ratios {1 0}}
} -match glob -result {*-ratios must hold whole numbers from 1 to 32, got '0'*}

test ratio-1.6 {-ratios with 33 units in a branch} -body {
    refuse {-ratios {1 33}}
} -match glob -result {*-ratios must hold whole numbers from 1 to 32, got '33'*}

test ratio-1.7 {-ratios with a fraction} -body {
    refuse {-ratios {1 1.5}}
} -match glob -result {*-ratios must hold whole numbers from 1 to 32, got '1.5'*}

test ratio-1.8 {-ratios adding up to 64 draws} -body {
    dict get [draw ratio_total -ratios {32 32} -w 0.3 -dummies 0] ports
} -result {g d1 s b}

test ratio-1.9 {-ratios adding up to 65} -body {
    refuse {-ratios {32 32 1}}
} -match glob -result {*-ratios may add up to at most 64 units, got 65}

test ratio-1.10 {two odd branches in one common-centroid row} -body {
    refuse {-ratios {1 1 2} -pattern cc}
} -match glob -result {*-pattern cc places at most one branch with an odd unit count*branches 0, 1*}

test ratio-1.11 {the other order of two odd branches} -body {
    refuse {-ratios {2 3 5} -pattern cc}
} -match glob -result {*branches 1, 2 of '2 3 5' are odd}

test ratio-1.12 {one odd branch sits at the centre} -body {
    dict get [draw ratio_cc_odd -ratios {4 2 1} -pattern cc] sequence
} -result {0 1 0 2 0 1 0}

test ratio-1.13 {an odd reference sits at the centre} -body {
    dict get [draw ratio_cc_reference -ratios {3 2} -pattern cc] sequence
} -result {0 1 0 1 0}

test ratio-1.14 {interdigitated units spread evenly} -body {
    dict get [draw ratio_inter -ratios {4 2 1}] sequence
} -result {0 1 0 2 0 1 0}

test ratio-1.15 {the same counts in the other order} -body {
    dict get [draw ratio_inter_reverse -ratios {1 2 4}] sequence
} -result {2 1 2 0 2 1 2}

# Words and switches
puts "mirror: device, pattern, ring and switches"

test word-1.1 {-device nfet} -body {
    refuse {-device nfet}
} -match glob -result {*-device must be one of nmos, pmos*nfet*}

test word-1.2 {-pattern abba} -body {
    refuse {-pattern abba}
} -match glob -result {*-pattern must be one of inter, cc*abba*}

test word-1.3 {-ring nwell} -body {
    refuse {-ring nwell}
} -match glob -result {*-ring must be one of none, ptap, ntap*nwell*}

test word-1.4 {a ptap ring around PMOS} -body {
    refuse {-device pmos -ring ptap}
} -match glob -result {*-ring must be none or ntap for pmos*ptap*}

test word-1.5 {-diode 2} -body {
    refuse {-diode 2}
} -match glob -result {*-diode must be 0 or 1*}

test word-1.6 {-cascode yes} -body {
    refuse {-cascode yes}
} -match glob -result {*-cascode must be 0 or 1*}

# Options
puts "mirror: options"

test options-1.1 {unknown option} -body {
    refuse {-ratio {1 2}}
} -match glob -result {*unknown option '-ratio'*}

test options-1.2 {odd argument count} -body {
    refuse {-w 4 -nf}
} -match glob -result {*options come in pairs*}

test options-1.3 {a cell that exists already is not drawn over} -body {
    draw existing_1
    set before [snapshot]
    set failed [catch {danlay::mirror existing_1} message]
    list $failed $message [expr {[snapshot] eq $before}]
} -result {1 {mirror: cell existing_1 exists already, so it would be drawn over} 1}

# Kit generator messages
puts "mirror: kit generator messages"

# A 29 um finger of 15 um length passes the generator's own checks, but the kit
# warns that the device may break the tap spacing rule.
test kit-1.1 {a warning from the kit generator is an error and writes nothing} -body {
    refuse {-w 58 -nf 2 -l 15}
} -match glob -result {mirror: the kit generator for sg13_lv_nmos printed '*'}

test kit-1.2 {a failure after the devices are drawn removes every cell of the call} -body {
    rename danlay::guardring danlay::guardring_kept
    proc danlay::guardring {args} {
        error "guardring: planted failure"
    }
    try {
        refuse {-ring ptap -cascode 1}
    } finally {
        rename danlay::guardring {}
        rename danlay::guardring_kept danlay::guardring
    }
} -result {mirror: guardring: planted failure}

test kit-1.3 {puts is restored after the kit call} -body {
    info commands ::danlay::_puts
} -result {}

# Results
puts "mirror: results"

test result-1.1 {ports of a diode reference} -body {
    dict get [draw result_diode -ratios {1 2 4}] ports
} -result {g d1 d2 s b}

test result-1.2 {ports of a bank without a diode} -body {
    dict get [draw result_bank -ratios {1 1 1} -diode 0] ports
} -result {g d0 d1 d2 s b}

test result-1.3 {ports with a cascode row} -body {
    dict get [draw result_cascode -ratios {1 2} -cascode 1 -lc 0.5] ports
} -result {g d1 s gc b}

test result-1.4 {ports of a cascoded bank without a diode} -body {
    dict get [draw result_cascode_bank -ratios {2 2} -diode 0 -cascode 1 -ring ptap -pattern cc] ports
} -result {g d0 d1 s gc b}

test result-1.5 {a ringed mirror holds the pair and ring instances} -body {
    draw result_ring -device pmos -ring ntap
    load result_ring
    select top cell
    list [lsort [instance list children]] [lsort [cellname list children result_ring]]
} -result {{pair ring} {result_ring_pair result_ring_ring}}

test result-1.6 {bounding box of the tail mirror} -body {
    dict get [draw result_tail -w 4 -l 2 -ratios {4 2 1} -pattern cc] bbox
} -result {-13.28 -0.94 13.28 4.88}

test result-2.1 {the working folder holds the whole hierarchy} -body {
    draw result_hierarchy -ring ptap -nf 2 -cascode 1
    set missing {}
    set visited {}
    set cells [list result_hierarchy]
    while {[llength $cells]} {
        set cells [lassign $cells cell]
        lappend visited $cell
        if {![file exists [file join $work $cell.mag]]} {
            lappend missing $cell
        }
        lappend cells {*}[cellname list children $cell]
    }
    list $missing [llength [lsort -unique $visited]]
} -result {{} 7}

test result-2.2 {a failed call keeps the kit cells that an earlier cell uses} -body {
    draw result_earlier -ring ptap
    set children [cellname list children result_earlier_pair]
    rename danlay::guardring danlay::guardring_kept
    proc danlay::guardring {args} {
        error "guardring: planted failure"
    }
    try {
        refuse {-ring ptap}
    } finally {
        rename danlay::guardring {}
        rename danlay::guardring_kept danlay::guardring
    }
    list [llength $children] [lmap child $children {expr {$child in [cellname list allcells]}}]
} -result {1 1}

# Benches against schematic runs
# An output made 1 % larger must read as a 1 % ratio error, and the bench must
# report the worst output whichever it is.
puts "mirror: benches on schematic netlists at tt"

test bench-1.1 {mr_tail reads about nothing on the drawn sizes} -body {
    expr {[figure [bench mr_tail [netlist smoke_mr_tail {}]] ratio_error_pct] < 0.05}
} -result 1

test bench-1.2 {mr_tail reads the worse of two outputs, the second} -body {
    figure [bench mr_tail [netlist smoke_mr_tail {X1 1.01 X2 1.02}]] ratio_error_pct
} -result 2.00

test bench-1.3 {mr_tail reads the worse of two outputs, the first} -body {
    figure [bench mr_tail [netlist smoke_mr_tail {X1 1.02 X2 1.01}]] ratio_error_pct
} -result 2.00

test bench-1.4 {mr_tail reads just past the 1 % row} -body {
    figure [bench mr_tail [netlist smoke_mr_tail {X1 1.011}]] ratio_error_pct
} -result 1.10

test bench-1.5 {mr_tail reads a larger reference as an error} -body {
    figure [bench mr_tail [netlist smoke_mr_tail {X0 1.01}]] ratio_error_pct
} -result 0.99

test bench-1.6 {mr_tail holds 20 uA in the reference} -body {
    figure [bench mr_tail [netlist smoke_mr_tail {}]] iref_ua
} -result 20.00

test bench-1.7 {mr_bias reads 1 % on a larger copy} -body {
    figure [bench mr_bias [netlist smoke_mr_bias {X2 1.01}]] ratio_error_pct
} -result 1.00

test bench-1.8 {mr_bias reads a larger reference as an error} -body {
    figure [bench mr_bias [netlist smoke_mr_bias {X0 1.01}]] ratio_error_pct
} -result 0.99

# The output cascode then carries 1 % more and needs a little more V_GS, which
# lowers the mirror device's drain, so the reading is 0.98 %.
test bench-1.9 {mr_cascode reads 1 % on a larger output mirror device} -body {
    figure [bench mr_cascode [netlist smoke_mr_cascode {X1 1.01}]] ratio_error_pct
} -result 0.98

test bench-1.10 {mr_cascode reads about nothing on a larger output cascode} -body {
    expr {[figure [bench mr_cascode [netlist smoke_mr_cascode {X1c 1.01}]] ratio_error_pct] < 0.05}
} -result 1

test bench-1.11 {a bench without its cell fails} -body {
    bench mr_tail [netlist smoke_mr_tail missing]
} -returnCodes error -match glob -result {ngspice*}

# Summary
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
