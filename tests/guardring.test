# guardring generator tests

package require tcltest 2.5
tcltest::configure -verbose {body error pass}
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests guardring]
set serial 0

# List the cells in memory and the .mag files in the working folder
proc snapshot {} {
    list [lsort [cellname list allcells]] [lsort [glob -nocomplain -tails -directory $::work *.mag]]
}

# Call the generator with bad options and return its message, or the fault
proc refuse {options} {
    set before [snapshot]
    set failed [catch {danlay::guardring refused[incr ::serial] {*}$options} message]
    set after [snapshot]
    if {!$failed} {
        return "no error, a cell was drawn"
    }
    if {[string first \n $message] >= 0} {
        return "message spans several lines: $message"
    }
    if {$before ne $after} {
        return "wrote cells or files on error: $message"
    }
    return $message
}

# Draw a ring and check that it was loaded and saved
proc draw {cell args} {
    set result [danlay::guardring $cell {*}$args]
    if {$cell ni [cellname list allcells]} {
        error "$cell is not in memory"
    }
    if {![file exists [file join $::work $cell.mag]]} {
        error "$cell.mag was not written"
    }
    return $result
}

# List the layers that a cell holds in a box given in um
proc layers_in {cell x1 y1 x2 y2} {
    load $cell
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    select area
    set layers [lindex [what -list] 0]
    select clear
    return [lsort $layers]
}

# List the layers in a thin strip just inside or just outside each side of a box
proc edge_layers {cell box depth} {
    lassign $box x1 y1 x2 y2
    set result {}
    foreach {sx1 sy1 sx2 sy2} [list \
            [expr {$x1 - $depth}] $y1 $x1 $y2 \
            $x1 [expr {$y1 - $depth}] $x2 $y1 \
            $x2 $y1 [expr {$x2 + $depth}] $y2 \
            $x1 $y2 $x2 [expr {$y2 + $depth}]] {
        lappend result [layers_in $cell \
            [expr {min($sx1, $sx2)}] [expr {min($sy1, $sy2)}] [expr {max($sx1, $sx2)}] [expr {max($sy1, $sy2)}]]
    }
    return $result
}

# Setup
# Magic ends with status 0 when a script fails outside a test, so every step
# that can fail runs inside one.
puts "guardring: working folder $work"

test setup-1.1 {load the package and empty the working folder} -body {
    lappend auto_path [file join $root danlay]
    package require danlay
    file delete -force $work
    file mkdir $work
    cd $work
    list [pwd] [glob -nocomplain *]
} -result [list $work {}]

# Ring type
puts "guardring: ring type"

test type-1.1 {-type xtap} -body {
    refuse {-type xtap -inner {0 0 1 1}}
} -result {guardring: -type must be ptap or ntap, got 'xtap'}

test type-1.2 {-type is case sensitive} -body {
    refuse {-type PTAP -inner {0 0 1 1}}
} -match glob -result {*-type must be ptap or ntap*PTAP*}

test type-1.3 {ptap ring without a well} -body {
    draw type_ptap -type ptap -inner {0 0 1 1}
    list [layers_in type_ptap -0.3 -0.3 0 1.3] [layers_in type_ptap 0.5 0.5 0.6 0.6]
} -result {{metal1 psubdiff psubdiffcont} {}}

test type-1.4 {ntap ring in n-well over the inner rectangle} -body {
    draw type_ntap -type ntap -inner {0 0 1 1}
    list [layers_in type_ntap -0.3 -0.3 0 1.3] [layers_in type_ntap 0.1 0.1 0.9 0.9]
} -result {{metal1 nsubdiff nsubdiffcont nwell} nwell}

# Inner rectangle
puts "guardring: inner rectangle"

test inner-1.1 {-inner missing} -body {
    refuse {-type ptap}
} -match glob -result {*-inner must be four numbers*got ''}

test inner-1.2 {-inner with three numbers} -body {
    refuse {-inner {0 0 1}}
} -match glob -result {*-inner must be four numbers*'0 0 1'}

test inner-1.3 {-inner with a word} -body {
    refuse {-inner {0 0 1 top}}
} -match glob -result {*-inner must be four numbers*top*}

test inner-1.4 {-inner that is no list} -body {
    refuse [list -inner "\{0 0 1 1"]
} -match glob -result {*-inner must be four numbers*}

test inner-1.5 {-inner off the 5 nm grid} -body {
    refuse {-inner {0 0 1.0025 1}}
} -match glob -result {*-inner must lie on the 5 nm grid*1.0025*}

test inner-1.6 {-inner with x corners swapped} -body {
    refuse {-inner {1 0 0 1}}
} -match glob -result {*-inner must run from the lower left*}

test inner-1.7 {-inner with y corners swapped} -body {
    refuse {-inner {0 1 1 0}}
} -match glob -result {*-inner must run from the lower left*}

test inner-1.8 {-inner of no width} -body {
    refuse {-inner {0 0 0 1}}
} -match glob -result {*-inner must run from the lower left*}

test inner-1.9 {-inner width just below 0.6 um} -body {
    refuse {-inner {0 0 0.595 1}}
} -match glob -result {*-inner width must be from 0.6 to 1000 um, got 0.595 um}

test inner-1.10 {-inner height just below 0.6 um} -body {
    refuse {-inner {0 0 1 0.595}}
} -match glob -result {*-inner height must be from 0.6 to 1000 um, got 0.595 um}

test inner-1.11 {-inner of 0.6 um by 0.6 um draws} -body {
    dict get [draw inner_smallest -inner {0 0 0.6 0.6}] inner
} -result {0.0 0.0 0.6 0.6}

test inner-1.12 {-inner of 1000 um draws} -body {
    dict get [draw inner_largest -inner {0 0 1000 0.6}] outer
} -result {-0.3 -0.3 1000.3 0.9}

test inner-1.13 {-inner just above 1000 um} -body {
    refuse {-inner {0 0 1000.005 1}}
} -match glob -result {*-inner width must be from 0.6 to 1000 um, got 1000.005 um}

test inner-1.14 {-inner corner beyond 10000 um} -body {
    refuse {-inner {-10000.005 0 -9999 1}}
} -match glob -result {*-inner corners must lie from -10000 to 10000 um*}

test inner-1.15 {-inner corner at -10000 um draws} -body {
    dict get [draw inner_far -inner {-10000 0 -9999 1}] inner
} -result {-10000.0 0.0 -9999.0 1.0}

test inner-1.16 {-inner off the origin and off the 10 nm grid draws} -body {
    dict get [draw inner_offset -inner {-3.005 1.115 2.035 4.005}] outer
} -result {-3.305 0.815 2.335 4.305}

# Tap width
puts "guardring: tap width"

test width-1.1 {-width just below one contact row} -body {
    refuse {-inner {0 0 1 1} -width 0.295}
} -result {guardring: -width must be a number from 0.3 to 10 um, got '0.295'}

test width-1.2 {default width holds one contact row} -body {
    dict get [draw width_default -inner {0 0 1 1}] width
} -result 0.3

test width-1.3 {-width 0.3 draws} -body {
    dict get [draw width_smallest -inner {0 0 1 1} -width 0.3] width
} -result 0.3

test width-1.4 {-width off the 5 nm grid} -body {
    refuse {-inner {0 0 1 1} -width 0.3025}
} -match glob -result {*-width must lie on the 5 nm grid*0.3025*}

test width-1.5 {-width 10 draws} -body {
    dict get [draw width_largest -inner {0 0 1 1} -width 10] outer
} -result {-10.0 -10.0 11.0 11.0}

test width-1.6 {-width just above 10 um} -body {
    refuse {-inner {0 0 1 1} -width 10.005}
} -match glob -result {*-width must be a number from 0.3 to 10 um*10.005*}

test width-1.7 {-width 1e} -body {
    refuse {-inner {0 0 1 1} -width 1e}
} -match glob -result {*-width must be a number*1e*}

test width-1.8 {-width 0 is refused, not taken as the default} -body {
    refuse {-inner {0 0 1 1} -width 0}
} -match glob -result {*-width must be a number from 0.3*'0'}

# Metal straps
puts "guardring: metal straps"

test metal-1.1 {-metal 0} -body {
    refuse {-inner {0 0 1 1} -metal 0}
} -match glob -result {*-metal must be from 1 to 2*'0'}

test metal-1.2 {-metal 3} -body {
    refuse {-inner {0 0 1 1} -metal 3}
} -match glob -result {*-metal must be from 1 to 2*'3'}

test metal-1.3 {-metal 1.5} -body {
    refuse {-inner {0 0 1 1} -metal 1.5}
} -match glob -result {*-metal must be a whole number*1.5*}

test metal-1.4 {-metal 1 has no Metal2} -body {
    draw metal_one -inner {0 0 1 1}
    edge_layers metal_one {0 0 1 1} 0.3
} -result [lrepeat 4 {metal1 psubdiff psubdiffcont}]

test metal-1.5 {-metal 2 has Metal2 and vias on every side} -body {
    draw metal_two -inner {0 0 1 1} -metal 2
    edge_layers metal_two {0 0 1 1} 0.3
} -result [lrepeat 4 {metal1 metal2 psubdiff psubdiffcont via1}]

# Net
puts "guardring: net"

test net-1.1 {-net 1x} -body {
    refuse {-inner {0 0 1 1} -net 1x}
} -match glob -result {*-net must be a net name*1x*}

test net-1.2 {-net with a space} -body {
    refuse {-inner {0 0 1 1} -net {v ss}}
} -match glob -result {*-net must be a net name*v ss*}

test net-1.3 {ptap default net} -body {
    dict get [draw net_ptap -inner {0 0 1 1}] ports
} -result vss

test net-1.4 {ntap default net} -body {
    dict get [draw net_ntap -type ntap -inner {0 0 1 1}] ports
} -result vdd

test net-1.5 {-net names the port, labelled on Metal1 in the ring} -body {
    draw net_named -inner {0 0 1 1} -net sub_a
    load net_named
    box values -0.3um -0.3um 0um 0um
    select area
    set labels [lindex [what -list] 1]
    select clear
    set labels
} -result {{sub_a metal1 {}}}

# Option parsing
puts "guardring: option parsing"

test options-1.1 {unknown option} -body {
    refuse {-inner {0 0 1 1} -colour red}
} -match glob -result {*unknown option '-colour'*-type, -inner, -width, -metal, -net*}

test options-1.2 {odd argument count} -body {
    refuse {-inner {0 0 1 1} -metal}
} -match glob -result {*pairs*-metal*}

test options-1.3 {a cell that exists already is not drawn over} -body {
    draw existing_1 -inner {0 0 1 1}
    set before [snapshot]
    set failed [catch {danlay::guardring existing_1 -inner {0 0 2 2}} message]
    list $failed [expr {[snapshot] eq $before}] $message
} -match glob -result {1 1 {*existing_1 exists already*}}

# Ring edges
puts "guardring: ring edges"

test edges-1.1 {the inner rectangle is clear, and the ring starts at its edge} -body {
    draw edges_inner -inner {-1.005 0.5 2.015 3.5}
    list [layers_in edges_inner -1.005 0.5 2.015 3.5] [edge_layers edges_inner {-1.005 0.5 2.015 3.5} 0.005]
} -result [list {} [lrepeat 4 {metal1 psubdiff}]]

test edges-1.2 {nothing lies outside the outer edge} -body {
    set outer [dict get [draw edges_outer -inner {0 0 2 3} -width 0.5 -metal 2] outer]
    lassign $outer x1 y1 x2 y2
    set outside [edge_layers edges_outer [list [expr {$x1 - 0.005}] [expr {$y1 - 0.005}] \
        [expr {$x2 + 0.005}] [expr {$y2 + 0.005}]] 1]
    list $outer $outside [edge_layers edges_outer $outer -0.005]
} -result [list {-0.5 -0.5 2.5 3.5} [lrepeat 4 {}] [lrepeat 4 {metal1 metal2 psubdiff}]]

test edges-1.3 {the ntap well reaches 0.24 um past the tap} -body {
    set result [draw edges_well -type ntap -inner {0 0 1 1}]
    list [dict get $result bbox] [edge_layers edges_well {-0.54 -0.54 1.54 1.54} 0.005] \
        [edge_layers edges_well {-0.54 -0.54 1.54 1.54} -0.005]
} -result [list {-0.54 -0.54 1.54 1.54} [lrepeat 4 {}] [lrepeat 4 nwell]]

test edges-1.4 {a wide ring holds contacts on every side} -body {
    draw edges_wide -inner {0 0 20 1} -width 1
    edge_layers edges_wide {0 0 20 1} 1
} -result [lrepeat 4 {metal1 psubdiff psubdiffcont}]

# Returned dict
puts "guardring: returned dict"

test result-1.1 {keys and values of an ntap ring with Metal2} -body {
    set result [draw result_ntap -type ntap -inner {0 0 2 1} -metal 2]
    lmap key [lsort [dict keys $result]] {list $key [dict get $result $key]}
} -result {{bbox {-0.54 -0.54 2.54 1.54}} {cell result_ntap} {inner {0.0 0.0 2.0 1.0}} {metal 2} {outer {-0.3 -0.3 2.3 1.3}} {ports vdd} {type ntap} {width 0.3}}

test result-1.2 {a ptap ring's box is its outer edge} -body {
    set result [draw result_ptap -inner {1 2 4 5} -width 0.6]
    list [dict get $result bbox] [dict get $result outer]
} -result {{0.4 1.4 4.6 5.6} {0.4 1.4 4.6 5.6}}

# Summary
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
