# ccpair generator tests

package require tcltest 2.5
tcltest::configure -verbose {body error pass}
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests ccpair]
set serial 0

# List the cells in memory and the .mag files in the working folder
proc snapshot {} {
    list [lsort [cellname list allcells]] [lsort [glob -nocomplain -tails -directory $::work *.mag]]
}

# Call the generator with bad options and return its message, or the fault
proc refuse {options} {
    set before [snapshot]
    set failed [catch {danlay::ccpair refused[incr ::serial] {*}$options} message]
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
    set result [danlay::ccpair $cell {*}$args]
    if {$cell ni [cellname list allcells]} {
        error "$cell is not in memory"
    }
    if {![file exists [file join $::work $cell.mag]]} {
        error "$cell.mag was not written"
    }
    return $result
}

# Centroids of A and B along x and y from the planned rows, in unit pitches
proc centroids {args} {
    set options [danlay::ccpair_plan $args]
    set layout [danlay::ccpair_layout $options]
    set sums {A {0 0 0} B {0 0 0}}
    foreach row [dict get $layout plan rows] line [danlay::range [llength [dict get $layout plan rows]]] {
        set x 0
        foreach slot [dict get $row slots] {
            if {[dict get $slot dummy]} continue
            set name [expr {"da" in [dict get $slot columns] ? "A" : "B"}]
            set weight [dict get $layout plan devices [dict get $slot device] fingers]
            lassign [dict get $sums $name] count sum_x sum_y
            dict set sums $name [list [expr {$count + $weight}] [expr {$sum_x + $weight * $x}] \
                [expr {$sum_y + $weight * $line}]]
            incr x
        }
        set middle [expr {($x - 1) / 2.0}]
    }
    set result {}
    foreach name {A B} {
        lassign [dict get $sums $name] count sum_x sum_y
        lappend result [format %.3f [expr {double($sum_x) / $count - $middle}]] \
            [format %.3f [expr {double($sum_y) / $count}]]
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
puts "ccpair: working folder $work"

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
puts "ccpair: finger width"

test finger-1.1 {finger width just under 0.15 um} -body {
    refuse {-w 0.595 -units 2 -nf 2}
} -match glob -result {*finger width W/4 must be at least 0.15 um, got 0.14875 um}

test finger-1.2 {finger width 0.15 um draws} -body {
    dict get [draw finger_smallest -w 0.6 -units 2 -nf 2] finger
} -result 0.15

test finger-1.3 {finger width just off the 10 nm grid} -body {
    refuse {-w 0.61 -units 2 -nf 2}
} -match glob -result {*finger width W/4 must lie on the 10 nm grid*0.1525*}

test finger-1.4 {PMOS finger of 4 um draws} -body {
    dict get [draw finger_pmos_widest -device pmos -w 16 -units 2 -nf 2] finger
} -result 4.0

test finger-1.5 {PMOS finger just over 4 um} -body {
    refuse {-device pmos -w 16.04 -units 2 -nf 2}
} -match glob -result {*pmos finger * at most 4.0 um*4.01*}

test finger-1.6 {NMOS finger just over 30 um} -body {
    refuse {-w 120.04 -units 2 -nf 2}
} -match glob -result {*nmos finger * at most 30.0 um*30.01*}

# An odd multiple of 5 nm drew 5 nm wide in about half the cases of a random draw.
test finger-1.7 {finger width an odd multiple of 5 nm} -body {
    refuse {-w 0.62 -units 2 -nf 2}
} -match glob -result {*finger width W/4 must lie on the 10 nm grid*0.155*}

test finger-1.8 {finger width 0.16 um draws} -body {
    dict get [draw finger_next -w 0.64 -units 2 -nf 2] finger
} -result 0.16

# Total width
puts "ccpair: width"

test width-1.1 {-w below 0.3 um} -body {
    refuse {-w 0.29}
} -match glob -result {*-w * 0.3 to 1000*0.29*}

test width-1.2 {-w 0.3 draws one 0.15 um finger a unit} -body {
    dict get [draw width_smallest -w 0.3 -units 2 -nf 1] finger
} -result 0.15

test width-1.3 {-w above 1000 um} -body {
    refuse {-w 1000.01}
} -match glob -result {*-w * 0.3 to 1000*1000.01*}

test width-1.4 {-w is not a number} -body {
    refuse {-w 8u}
} -match glob -result {*-w must be a number*8u*}

# Length
puts "ccpair: length"

test length-1.1 {-l below 0.13 um} -body {
    refuse {-l 0.125}
} -match glob -result {*-l * 0.13 to 20*0.125*}

test length-1.2 {-l 0.13 draws} -body {
    dict get [draw length_shortest -l 0.13] ports
} -result {da db s b}

test length-1.3 {-l off the 10 nm grid} -body {
    refuse {-l 0.132}
} -match glob -result {*-l must lie on the 10 nm grid*0.132*}

test length-1.6 {-l an odd multiple of 5 nm} -body {
    refuse {-l 0.405}
} -match glob -result {*-l must lie on the 10 nm grid*0.405*}

test length-1.7 {-l 0.14 draws} -body {
    dict get [draw length_next -l 0.14] ports
} -result {da db s b}

test length-1.4 {-l 20 draws} -body {
    dict get [draw length_longest -l 20 -w 2 -dummies 0] ports
} -result {da db s b}

test length-1.5 {-l above 20 um} -body {
    refuse {-l 20.005}
} -match glob -result {*-l * 0.13 to 20*20.005*}

# Fingers and units
puts "ccpair: fingers and units"

test count-1.1 {-nf 0} -body {
    refuse {-nf 0}
} -match glob -result {*-nf * 1 to 64*}

test count-1.2 {-nf 2.5 is not a whole number} -body {
    refuse {-nf 2.5}
} -match glob -result {*-nf must be a whole number*2.5*}

test count-1.3 {-nf 64 draws} -body {
    dict get [draw count_nf_64 -nf 64 -w 19.2 -dummies 0] finger
} -result 0.15

test count-1.4 {-nf 65} -body {
    refuse {-nf 65}
} -match glob -result {*-nf * 1 to 64*}

test count-1.5 {odd -units for abba} -body {
    refuse {-units 3 -w 6}
} -match glob -result {*-units must be even for -pattern abba*3*}

test count-1.6 {odd -units for abba2} -body {
    refuse {-units 5 -w 10 -pattern abba2}
} -match glob -result {*-units must be even for -pattern abba2*5*}

test count-1.7 {-units 32 draws} -body {
    dict get [draw count_units_32 -units 32 -w 9.6 -dummies 0] finger
} -result 0.3

test count-1.8 {-units 34} -body {
    refuse {-units 34}
} -match glob -result {*-units * 2 to 32*}

test count-1.9 {-units 0} -body {
    refuse {-units 0}
} -match glob -result {*-units * 2 to 32*}

# Dummies and extra fingers
puts "ccpair: dummies and extra fingers"

test dummy-1.1 {-dummies -1} -body {
    refuse {-dummies -1}
} -match glob -result {*-dummies * 0 to 8*}

test dummy-1.2 {-dummies 0 draws} -body {
    dict get [draw dummy_none -dummies 0] ports
} -result {da db s b}

test dummy-1.3 {-dummies 8 draws} -body {
    dict get [draw dummy_most -dummies 8] ports
} -result {da db s b}

test dummy-1.4 {-dummies 9} -body {
    refuse {-dummies 9}
} -match glob -result {*-dummies * 0 to 8*}

test extra-1.1 {odd -extra with abba2} -body {
    refuse {-pattern abba2 -extra 3}
} -match glob -result {*-extra must be even, from 0 to 16, for -pattern abba2*got 3}

test extra-1.2 {-extra 16 draws} -body {
    dict get [draw extra_most -extra 16 -w 4] ports
} -result {da db s b}

test extra-1.3 {-extra 17} -body {
    refuse {-extra 17}
} -match glob -result {*-extra * 0 to 16*}

test extra-1.4 {-extra -1} -body {
    refuse {-extra -1}
} -match glob -result {*-extra * 0 to 16*}

test extra-1.5 {-extra 2 with abba2 draws one extra finger in each row} -body {
    set result [draw extra_rows -pattern abba2 -extra 2]
    list [dict get $result ports] [dict get $result sequence]
} -result {{da db s b} {{A X B} {B X A}}}

test extra-1.6 {-extra 16 with abba2 draws} -body {
    dict get [draw extra_rows_most -pattern abba2 -extra 16 -w 4] ports
} -result {da db s b}

test extra-1.7 {-extra 18 with abba2, the next even count over the limit} -body {
    refuse {-pattern abba2 -extra 18}
} -match glob -result {*-extra * 0 to 16*18*}

test extra-1.8 {-extra 17 with abba2} -body {
    refuse {-pattern abba2 -extra 17}
} -match glob -result {*-extra * 0 to 16*17*}

test extra-1.9 {-extra 1 with abba2, the smallest odd count} -body {
    refuse {-pattern abba2 -extra 1}
} -match glob -result {*-extra must be even*abba2*got 1}

# Words
puts "ccpair: device, pattern, wiring and ring"

test word-1.1 {-device nfet} -body {
    refuse {-device nfet}
} -match glob -result {*-device must be one of nmos, pmos*nfet*}

test word-1.2 {-pattern abab} -body {
    refuse {-pattern abab}
} -match glob -result {*-pattern must be one of abba, abba2*abab*}

test word-1.3 {-wiring follower} -body {
    refuse {-wiring follower}
} -match glob -result {*-wiring must be one of mirror, diff, source, cascode*follower*}

test word-1.4 {-ring nwell} -body {
    refuse {-ring nwell}
} -match glob -result {*-ring must be one of none, ptap, ntap*nwell*}

test word-1.5 {an ntap ring around NMOS} -body {
    refuse {-ring ntap}
} -match glob -result {*-ring must be none or ptap for nmos*ntap*}

test word-1.6 {a ptap ring around PMOS} -body {
    refuse {-device pmos -ring ptap}
} -match glob -result {*-ring must be none or ntap for pmos*ptap*}

# Options
puts "ccpair: options"

test options-1.1 {unknown option} -body {
    refuse {-fingers 2}
} -match glob -result {*unknown option '-fingers'*}

test options-1.2 {odd argument count} -body {
    refuse {-w 8 -units}
} -match glob -result {*options come in pairs*}

test options-1.3 {a cell that exists already is not drawn over} -body {
    draw existing_1
    set before [snapshot]
    set failed [catch {danlay::ccpair existing_1} message]
    list $failed $message [expr {[snapshot] eq $before}]
} -result {1 {ccpair: cell existing_1 exists already, so it would be drawn over} 1}

test options-1.4 {a ring subcell name that exists already} -body {
    draw taken_pair
    set before [snapshot]
    set failed [catch {danlay::ccpair taken -ring ptap} message]
    list $failed $message [expr {[snapshot] eq $before}]
} -result {1 {ccpair: cell taken_pair exists already, so it would be drawn over} 1}

# Stale cells
puts "ccpair: stale cells on disk"

# Leave CELL.mag on disk with a stray Metal5 square, as an earlier run would,
# and take the cell out of memory, as a new session would find it
proc stale {cell} {
    danlay::new_cell $cell stale
    danlay::rect m5 200 200 201 201
    save $cell
    cellname delete $cell
}

# Tell whether the .mag of a cell holds Metal5
proc metal5 {cell} {
    set file [open [file join $::work $cell.mag]]
    set text [read $file]
    close $file
    expr {[string first "<< metal5 >>" $text] >= 0}
}

# Read the far corner of a cell's bounding box
proc far_corner {cell} {
    load $cell
    select top cell
    lassign [box values] - - x2 y2
    select clear
    list $x2 $y2
}

test stale-1.1 {a ringed pair drawn over stale .mag files holds no stray shape} -body {
    set names {stale_ringed stale_ringed_pair stale_ringed_ring}
    foreach name $names {
        stale $name
    }
    set before [lmap name $names {metal5 $name}]
    set loaded [lmap name $names {expr {$name in [cellname list allcells]}}]
    draw stale_ringed -ring ptap
    set after [lmap name $names {metal5 $name}]
    lassign [far_corner stale_ringed] x y
    list $before $loaded $after [expr {$x < 100 && $y < 100}]
} -result {{1 1 1} {0 0 0} {0 0 0} 1}

test stale-1.2 {a bare pair drawn over a stale .mag holds no stray shape} -body {
    stale stale_bare
    set before [metal5 stale_bare]
    draw stale_bare
    lassign [far_corner stale_bare] x y
    list $before [metal5 stale_bare] [expr {$x < 100 && $y < 100}]
} -result {1 0 1}

test stale-1.3 {a new cell already in memory is refused} -body {
    draw stale_memory
    set before [snapshot]
    set failed [catch {danlay::new_cell stale_memory test} message]
    list $failed $message [expr {[snapshot] eq $before}]
} -result {1 {test: cell stale_memory exists already, so it would be drawn over} 1}

# Kit generator messages
puts "ccpair: kit generator messages"

# A 29 um finger of 15 um length passes the generator's own checks, but the kit
# warns that the device may break the tap spacing rule.
test kit-1.1 {a warning from the kit generator is an error and writes nothing} -body {
    refuse {-w 116 -units 2 -nf 2 -l 15}
} -match glob -result {ccpair: the kit generator for sg13_lv_nmos printed '*'}

test kit-1.2 {puts is restored after the kit call} -body {
    info commands ::danlay::_puts
} -result {}

test kit-1.3 {a failure after the devices are drawn removes every cell of the call} -body {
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
} -result {ccpair: guardring: planted failure}

# Results
puts "ccpair: results"

test result-1.1 {ports of each wiring} -body {
    lmap wiring {mirror diff source cascode} {
        dict get [draw result_$wiring -wiring $wiring] ports
    }
} -result {{da db s b} {ga gb da db s b} {g da db s b} {g da db sa sb b}}

test result-1.2 {a ringed pair holds the pair and ring instances} -body {
    draw result_ring -ring ptap
    load result_ring
    select top cell
    list [lsort [instance list children]] [lsort [cellname list children result_ring]]
} -result {{pair ring} {result_ring_pair result_ring_ring}}

test result-1.3 {ports of a ringed pair} -body {
    dict get [draw result_ring_pmos -device pmos -ring ntap -wiring diff -pattern abba2] ports
} -result {ga gb da db s b}

test result-1.4 {abba places A and B on one centroid} -body {
    centroids -units 4
} -result {0.000 0.000 0.000 0.000}

test result-1.5 {abba2 places A and B on one centroid} -body {
    centroids -units 6 -w 6 -pattern abba2
} -result {0.000 0.500 0.000 0.500}

test result-1.6 {extra fingers at the centre keep the centroid} -body {
    centroids -units 2 -nf 3 -extra 3 -w 6
} -result {0.000 0.000 0.000 0.000}

test result-1.7 {unit order of one row with extra fingers} -body {
    dict get [draw result_order -units 4 -extra 1] sequence
} -result {{A B B A X A B B A}}

test result-1.8 {unit order of two rows} -body {
    dict get [draw result_order2 -units 4 -pattern abba2] sequence
} -result {{A B B A} {B A A B}}

test result-1.9 {bounding box of the TTD input pair} -body {
    dict get [draw result_input -w 80 -l 0.3 -nf 5 -units 4 -extra 1 -ring ptap] bbox
} -result {-18.6 -1.4 18.6 5.78}

test result-2.1 {the working folder holds the whole hierarchy} -body {
    draw result_hierarchy -ring ptap -nf 2 -extra 3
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
} -result {{} 6}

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

test result-2.3 {extra fingers at the centre of two rows keep the centroid} -body {
    centroids -units 4 -nf 3 -extra 4 -w 12 -pattern abba2
} -result {0.000 0.500 0.000 0.500}

test result-2.4 {two rows of six units take half of the extra fingers each} -body {
    set options [danlay::ccpair_plan {-units 6 -w 6 -pattern abba2 -extra 6}]
    set layout [danlay::ccpair_layout $options]
    list [dict get $layout sequence] [dict get $layout plan devices extra_up fingers] \
        [dict get $layout plan devices extra_down fingers]
} -result {{{A B B X A A B} {B A A X B B A}} 3 3}

# Benches against schematic runs
# A device made 1 % larger must read as a 1 % difference, in either device, so
# that a factor of 2 or a swapped sense in a bench shows here.
puts "ccpair: benches on schematic netlists at tt"

test bench-1.1 {cc_input reads about nothing on the drawn sizes} -body {
    expr {[figure [bench cc_input [netlist smoke_cc_input {}]] current_error_pct] < 0.05}
} -result 1

test bench-1.2 {cc_input reads 1 % with B 1 % larger} -body {
    figure [bench cc_input [netlist smoke_cc_input {XB 1.01}]] current_error_pct
} -result 1.00

test bench-1.3 {cc_input reads 1 % with A 1 % larger} -body {
    figure [bench cc_input [netlist smoke_cc_input {XA 1.01}]] current_error_pct
} -result 0.99

test bench-1.4 {cc_input reads just past the 0.5 % row with B 0.6 % larger} -body {
    figure [bench cc_input [netlist smoke_cc_input {XB 1.006}]] current_error_pct
} -result 0.60

test bench-1.5 {cc_input holds A at 250 uA and B at 21/20 of it} -body {
    set figures [bench cc_input [netlist smoke_cc_input {}]]
    list [figure $figures ia_ua] [figure $figures ib_ua]
} -result {250.00 262.50}

test bench-1.6 {cc_cascode reads 1 % with B 1 % larger} -body {
    figure [bench cc_cascode [netlist smoke_cc_cascode {XB 1.01}]] current_error_pct
} -result 1.00

test bench-1.7 {cc_cascode reads 1 % with A 1 % larger} -body {
    figure [bench cc_cascode [netlist smoke_cc_cascode {XA 1.01}]] current_error_pct
} -result 0.99

test bench-1.8 {cc_source reads 1 % with B 1 % larger} -body {
    figure [bench cc_source [netlist smoke_cc_source {XB 1.01}]] current_error_pct
} -result 1.00

test bench-1.9 {cc_source reads 1 % with A 1 % larger} -body {
    figure [bench cc_source [netlist smoke_cc_source {XA 1.01}]] current_error_pct
} -result 0.99

test bench-1.10 {a bench without its cell fails} -body {
    bench cc_input [netlist smoke_cc_input missing]
} -returnCodes error -match glob -result {ngspice*}

test bench-1.11 {cc_source_rows reads 1 % with B 1 % larger} -body {
    figure [bench cc_source_rows [netlist smoke_cc_source_rows {XB 1.01}]] current_error_pct
} -result 1.00

test bench-1.12 {cc_source_rows reads 1 % with A 1 % larger} -body {
    figure [bench cc_source_rows [netlist smoke_cc_source_rows {XA 1.01}]] current_error_pct
} -result 0.99

test bench-1.13 {cc_source_rows without its cell fails} -body {
    bench cc_source_rows [netlist smoke_cc_source_rows missing]
} -returnCodes error -match glob -result {ngspice*}

# Summary
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
