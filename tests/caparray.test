# caparray generator tests

package require tcltest 2.5
tcltest::configure -verbose {body error pass}
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests caparray]
set serial 0

# List the cells in memory and the .mag files in the working folder
proc snapshot {} {
    list [lsort [cellname list allcells]] [lsort [glob -nocomplain -tails -directory $::work *.mag]]
}

# Call the generator with bad options and return its message, or the fault
proc refuse {options} {
    set before [snapshot]
    set failed [catch {danlay::caparray refused[incr ::serial] {*}$options} message]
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
    set result [danlay::caparray $cell {*}$args]
    if {$cell ni [cellname list allcells]} {
        error "$cell is not in memory"
    }
    if {![file exists [file join $::work $cell.mag]]} {
        error "$cell.mag was not written"
    }
    return $result
}

# Count the gate tracks a column has room for, (pitch/2 - 0.9)/0.48 rounded down,
# in whole 10 nm steps so that no rounding enters
proc hand_tracks {side} {
    set pitch [expr {round($side * 100) + 328}]
    expr {($pitch - 180) / 96}
}

# List the paint layers of a cell in a 40 nm square around a point
proc paint_at {cell x y} {
    load $cell
    box values [expr {$x - 0.02}]um [expr {$y - 0.02}]um [expr {$x + 0.02}]um [expr {$y + 0.02}]um
    select area
    set layers [lindex [what -list] 0]
    select clear
    lsort $layers
}

# List the instances of a drawn cell
proc instances {cell} {
    load $cell
    lsort [instance list children]
}

# Solve 1.5 s^2 + 0.16 s = C for the unit side, rounded to 10 nm
proc hand_side {unit_ff} {
    set side [expr {(sqrt(0.16 ** 2 + 4 * 1.5 * $unit_ff) - 0.16) / (2 * 1.5)}]
    format %.2f $side
}

# Setup
# Magic ends with status 0 when a script fails outside a test, so every step
# that can fail runs inside one.
puts "caparray: working folder $work"

test setup-1.1 {load the package and empty the working folder} -body {
    lappend auto_path [file join $root danlay]
    package require danlay
    random seed 1
    file delete -force $work
    file mkdir $work
    cd $work
    list [pwd] [glob -nocomplain *]
} -result [list $work {}]

# Unit value
puts "caparray: unit value"

test unit-1.1 {-unit_ff just below the smallest unit} -body {
    refuse {-unit_ff 6.31}
} -match glob -result {*-unit_ff * 6.32 to 1351*}

test unit-1.2 {-unit_ff 6.32 draws the 2 um unit} -body {
    dict get [draw unit_smallest -unit_ff 6.32] side
} -result 2.0

test unit-1.3 {-unit_ff at the top of the range draws} -body {
    dict get [draw unit_largest -unit_ff 1351 -dummies 0] side
} -result 29.96

test unit-1.4 {-unit_ff just above the range} -body {
    refuse {-unit_ff 1351.01}
} -match glob -result {*-unit_ff * 6.32 to 1351*}

test unit-1.5 {-unit_ff 1352 fails though a 30 um unit holds 1354.8 fF} -body {
    refuse {-unit_ff 1352}
} -match glob -result {*-unit_ff * 6.32 to 1351*}

test unit-1.6 {side for 50 fF against the hand value} -body {
    set result [draw unit_50 -unit_ff 50 -n 1]
    list [dict get $result side] [hand_side 50]
} -result {5.72 5.72}

test unit-1.7 {side for 25 fF against the hand value} -body {
    set result [draw unit_25 -unit_ff 25 -n 1]
    list [dict get $result side] [hand_side 25]
} -result {4.03 4.03}

test unit-1.8 {-unit_ff NaN is not a number} -body {
    refuse {-unit_ff NaN}
} -match glob -result {*-unit_ff * 6.32 to 1351*}

# Unit count
puts "caparray: unit count"

test count-1.1 {-n 0 fails} -body {
    refuse {-n 0}
} -match glob -result {*-n * 1 to 64*}

test count-1.2 {-n 1 draws} -body {
    dict get [draw count_1 -n 1] ports
} -result {com c0 vss}

test count-1.3 {-n 64 draws} -body {
    llength [dict get [draw count_64 -unit_ff 6.32 -n 64 -dummies 0] ports]
} -result 65

test count-1.4 {-n 65 fails} -body {
    refuse {-n 65}
} -match glob -result {*-n * 1 to 64*}

# Unit side
puts "caparray: unit side"

test side-1.1 {-side off the 10 nm grid} -body {
    refuse {-side 5.725}
} -match glob -result {*-side *10 nm grid*5.725*}

test side-1.2 {-side 5.73 draws} -body {
    dict get [draw side_573 -side 5.73] side
} -result 5.73

test side-1.3 {-side below 2 um} -body {
    refuse {-side 1.99}
} -match glob -result {*unit side * 2.0 to 30.0 um*1.99*}

test side-1.4 {-side 2 draws} -body {
    dict get [draw side_2 -side 2] side
} -result 2

test side-1.5 {-side 30 draws} -body {
    dict get [draw side_30 -side 30 -dummies 0] side
} -result 30

test side-1.6 {-side above 30 um} -body {
    refuse {-side 30.01}
} -match glob -result {*-side * to 30*30.01*}

# Switch width
puts "caparray: switch width"

test switch-1.1 {-switch with fingers below 0.6 um} -body {
    refuse {-switch 1.19}
} -match glob -result {*-switch *1.2 um*1.19*}

test switch-1.2 {-switch 1.2 draws} -body {
    dict get [draw switch_narrowest -switch 1.2] ports
} -result {com b0 vss}

test switch-1.3 {-switch with a finger off the 5 nm grid} -body {
    refuse {-switch 1.205}
} -match glob -result {*-switch*5 nm grid*0.6025*}

test switch-1.4 {-switch 4 draws} -body {
    dict get [draw switch_4 -switch 4] ports
} -result {com b0 vss}

test switch-1.5 {-switch 8 draws} -body {
    dict get [draw switch_8 -switch 8] ports
} -result {com b0 vss}

test switch-1.6 {-switch above 8 um} -body {
    refuse {-switch 8.01}
} -match glob -result {*-switch * 0 to 8*8.01*}

# The 2 um unit leaves a 5.28 um tile, room for fingers up to 5.28 - 1.645 um.
test switch-1.7 {widest switch under a 2 um unit draws} -body {
    dict get [draw switch_widest_small -side 2 -switch 7.27] ports
} -result {com b0 vss}

test switch-1.8 {switch just too wide for a 2 um unit} -body {
    refuse {-side 2 -switch 7.28}
} -match glob -result {*3.635 um*-switch must be at most 7.27*7.28*}

test switch-1.9 {-switch with a finger on the 5 nm grid just above 0.6 um} -body {
    dict get [danlay::caparray_plan {-switch 1.21}] finger
} -result 0.605

# Gate tracks
# Each test returns the track count first, so the pattern can match it again
# in the ports or the message.
puts "caparray: gate tracks"

test tracks-1.1 {as many rows as tracks under 2 um units draw} -body {
    set count [hand_tracks 2]
    set ports [dict get [draw tracks_small -side 2 -switch 4 -n $count -cols 1] ports]
    list $count [expr {[llength $ports] - 2}]
} -match regexp -result {^([1-9]\d*) \1$}

test tracks-1.2 {one row more than the tracks under 2 um units fails} -body {
    set count [hand_tracks 2]
    list $count [refuse [list -side 2 -switch 4 -n [expr {$count + 1}] -cols 1]]
} -match regexp -result {^(\d+) \{.*room for \1\y.*-cols.*\}$}

test tracks-1.3 {as many rows as tracks under 50 fF units draw} -body {
    set count [hand_tracks 5.72]
    set ports [dict get [draw tracks_large -unit_ff 50 -switch 4 -n $count -cols 1] ports]
    list $count [expr {[llength $ports] - 2}]
} -match regexp -result {^([1-9]\d*) \1$}

test tracks-1.4 {one row more than the tracks under 50 fF units fails} -body {
    set count [hand_tracks 5.72]
    list $count [refuse [list -unit_ff 50 -switch 4 -n [expr {$count + 1}] -cols 1]]
} -match regexp -result {^(\d+) \{.*room for \1\y.*-cols.*\}$}

# A whole track count lands exactly on the limit, and must not lose a track to rounding.
test tracks-1.5 {nine rows under 7.16 um units, exactly nine tracks, draw} -body {
    set ports [dict get [draw tracks_whole -side 7.16 -n 9 -cols 1 -switch 1.2] ports]
    list [hand_tracks 7.16] [expr {[llength $ports] - 2}]
} -result {9 9}

test tracks-1.6 {ten rows under 7.16 um units fail} -body {
    refuse {-side 7.16 -n 10 -cols 1 -switch 1.2}
} -match glob -result {*10 rows*room for 9;*}

test tracks-1.7 {every side whose track limit is a whole number} -body {
    set found {}
    foreach side {7.16 8.12 9.08 10.04 11.00 12.92 29.24} {
        set count [hand_tracks $side]
        if {![catch {danlay::caparray_plan [list -side $side -n $count -cols 1 -switch 1.2]}]} {
            lappend found $side $count
        }
    }
    set found
} -result {7.16 9 8.12 10 9.08 11 10.04 12 11.00 13 12.92 15 29.24 32}

test tracks-1.8 {the track count on every side from 2 to 30 um} -body {
    set wrong {}
    for {set step 200} {$step <= 3000} {incr step} {
        set side [format %.2f [expr {$step / 100.0}]]
        set count [hand_tracks $side]
        set fits [expr {![catch {danlay::caparray_plan [list -side $side -n $count -cols 1 -switch 1.2]}]}]
        set over [catch {danlay::caparray_plan [list -side $side -n [expr {$count + 1}] -cols 1 -switch 1.2]} message]
        if {!$fits || !$over || ![string match "*room for $count;*" $message]} {
            lappend wrong $side
        }
    }
    set wrong
} -result {}

# Tile pitch
puts "caparray: tile pitch"

test pitch-1.1 {a 5.72 um unit gives a 9 um pitch} -body {
    set pitch [dict get [danlay::caparray_plan {-side 5.72}] pitch]
    list $pitch [expr {$pitch == 9.0}]
} -result {9.0 1}

test pitch-1.2 {the pitch is the side plus 3.28 um on every side from 2 to 30 um} -body {
    set wrong {}
    for {set step 200} {$step <= 3000} {incr step} {
        set side [format %.2f [expr {$step / 100.0}]]
        set pitch [dict get [danlay::caparray_plan [list -side $side]] pitch]
        if {$pitch != ($step + 328) / 100.0} {
            lappend wrong $side $pitch
        }
    }
    set wrong
} -result {}

test pitch-1.3 {the returned pitch matches the plan} -body {
    dict get [draw pitch_drawn -side 5.72 -n 1] pitch
} -result 9.0

# Empty tiles
# Without dummies an empty tile holds no unit, because nothing would tie its plates.
puts "caparray: empty tiles"

test empty-1.1 {fifteen units in four columns without dummies, one tile left empty} -body {
    set result [draw empty_15 -side 8.84 -n 15 -cols 0 -dummies 0]
    set cells [instances empty_15]
    list [llength $cells] [expr {"c3_3" in $cells}] [llength [dict get $result ports]]
} -result {15 0 16}

test empty-1.2 {with dummies the empty tile holds a tied unit inside the ring} -body {
    draw empty_15_ring -side 8.84 -n 15 -cols 0
    set cells [instances empty_15_ring]
    list [llength $cells] [expr {"c4_4" in $cells}]
} -result {36 1}

test empty-1.3 {switched units without dummies, one tile left empty} -body {
    draw empty_sw -unit_ff 25 -n 5 -cols 3 -switch 1.2 -dummies 0
    set cells [instances empty_sw]
    list [llength [lsearch -all -glob $cells c*]] [llength [lsearch -all -glob $cells sw*]] \
        [expr {"c2_1" in $cells}]
} -result {5 5 0}

test empty-1.5 {switched units without dummies have a metal5 shield on the tile boundaries} -body {
    set pitch [dict get [danlay::caparray_plan {-unit_ff 25 -switch 1.2}] pitch]
    list [expr {"metal5" in [paint_at empty_sw $pitch 2.0]}] \
        [expr {"metal5" in [paint_at empty_sw [expr {2.5 * $pitch}] $pitch]}]
} -result {1 1}

test empty-1.6 {passive units without dummies have no shield, having no vss} -body {
    set pitch [dict get [danlay::caparray_plan {-side 8.84}] pitch]
    paint_at empty_15 $pitch [expr {$pitch / 2.0 + 8.84 / 2.0 + 0.8}]
} -result {}

test empty-1.4 {a full grid without dummies holds exactly the units} -body {
    draw empty_none -n 4 -cols 2 -dummies 0
    llength [instances empty_none]
} -result 4

# Column limits
puts "caparray: column limits"

test cols-1.1 {-cols equal to -n is one row} -body {
    set plan [danlay::caparray_plan {-n 4 -cols 4}]
    list [dict get $plan cols] [dict get $plan rows]
} -result {4 1}

test cols-1.2 {-cols 64 with 64 units} -body {
    set plan [danlay::caparray_plan {-n 64 -cols 64}]
    list [dict get $plan cols] [dict get $plan rows]
} -result {64 1}

test cols-1.3 {-cols 65 is out of range} -body {
    refuse {-n 64 -cols 65}
} -match glob -result {*-cols * 0 to 64*65*}

test cols-1.4 {-cols -1 is out of range} -body {
    refuse {-cols -1}
} -match glob -result {*-cols * 0 to 64*-1*}

test cols-1.5 {-cols 0 picks the square root, rounded up} -body {
    set plan [danlay::caparray_plan {-n 10}]
    list [dict get $plan cols] [dict get $plan rows]
} -result {4 3}

# Option parsing
puts "caparray: option parsing"

test options-1.1 {unknown option} -body {
    refuse {-colz 2}
} -match glob -result {*unknown option '-colz'*-cols*}

test options-1.2 {odd argument count} -body {
    refuse {-n 4 -cols}
} -match glob -result {*pairs*-cols*}

test options-1.3 {-n abc} -body {
    refuse {-n abc}
} -match glob -result {*-n * 1 to 64*abc*}

test options-1.4 {-unit_ff 5O} -body {
    refuse {-unit_ff 5O}
} -match glob -result {*-unit_ff * 6.32 to 1351*5O*}

test options-1.5 {-switch 1e} -body {
    refuse {-switch 1e}
} -match glob -result {*-switch * 0 to 8*1e*}

test options-1.6 {-dummies 2} -body {
    refuse {-dummies 2}
} -match glob -result {*-dummies * 0 or 1*2*}

test options-1.7 {more columns than units} -body {
    refuse {-cols 5 -n 4}
} -match glob -result {*-cols * 1 to -n (4)*5*}

test options-1.8 {-common not a net name} -body {
    refuse {-common 9bad}
} -match glob -result {*-common *9bad*}

test options-1.9 {a cell that exists already is not drawn over} -body {
    draw existing_1 -n 1
    set before [snapshot]
    set failed [catch {danlay::caparray existing_1 -n 2} message]
    list $failed [expr {[snapshot] eq $before}] $message
} -match glob -result {1 1 {*existing_1 exists already*}}

# Returned dict
puts "caparray: returned dict"

test result-1.1 {four units in two columns} -body {
    set result [draw result_4 -n 4 -cols 2]
    list [lsort [dict keys $result]] [dict get $result cell] [dict get $result ports]
} -result {{bbox cell pitch ports side} result_4 {com c0 c1 c2 c3 vss}}

# The bounding box is set by the metal5 plates of the corner dummies, which
# reach 0.6 um past the unit side.
test result-1.2 {bounding box of four units and their ring} -body {
    set result [draw result_box -n 4 -cols 2]
    set pitch [dict get $result pitch]
    set margin [expr {$pitch / 2.0 - [dict get $result side] / 2.0 - 0.6}]
    set far [expr {4 * $pitch - $margin}]
    lmap value [dict get $result bbox] hand [list $margin $margin $far $far] {
        format %.2f [expr {abs($value - $hand)}]
    }
} -result {0.00 0.00 0.00 0.00}

test result-1.3 {ten switched units in five columns} -body {
    dict get [draw result_10 -switch 4 -n 10 -cols 5] ports
} -result {com b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 vss}

test result-1.4 {no dummies, no vss port} -body {
    dict get [draw result_bare -dummies 0 -n 2] ports
} -result {com c0 c1}

test result-1.5 {-common names the common port} -body {
    lindex [dict get [draw result_in -common in -n 2] ports] 0
} -result in

# Kit generator messages
puts "caparray: kit generator messages"

test kit-1.1 {a clamped cap_cmim side is an error} -body {
    danlay::device caparray cap_cmim {w 1.5 l 1.5 doports 0}
} -returnCodes error -match glob -result {*printed*}

test kit-1.2 {puts is restored after the kit call} -body {
    info commands ::danlay::_puts
} -result {}

# Summary
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
