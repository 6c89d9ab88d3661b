# npnarray generator tests

package require tcltest 2.5
tcltest::configure -verbose {body error pass}
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests npnarray]
set serial 0

# List the cells in memory and every file in the working folder
proc snapshot {} {
    list [lsort [cellname list allcells]] [lsort [glob -nocomplain -tails -directory $::work *]]
}

# Call the generator with bad options and return its message, or the fault
proc refuse {options} {
    set before [snapshot]
    set failed [catch {danlay::npnarray refused[incr ::serial] {*}$options} message]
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

# Call the generator with one environment variable changed, or unset when empty
proc refuse_with {variable value options} {
    global env
    set saved [info exists env($variable)]
    if {$saved} {
        set old $env($variable)
    }
    if {$value eq ""} {
        unset -nocomplain env($variable)
    } else {
        set env($variable) $value
    }
    set message [refuse $options]
    if {$saved} {
        set env($variable) $old
    } else {
        unset -nocomplain env($variable)
    }
    return $message
}

# Draw a cell and check that it was loaded and saved
proc draw {cell args} {
    if {[pwd] ne $::work} {
        error "not in the working folder $::work"
    }
    set result [danlay::npnarray $cell {*}$args]
    if {$cell ni [cellname list allcells]} {
        error "$cell is not in memory"
    }
    if {![file exists [file join $::work $cell.mag]]} {
        error "$cell.mag was not written"
    }
    return $result
}

# List the labels of a drawn cell as name and layer, and count its instances
proc contents {result} {
    load [dict get $result cell]
    box values {*}[lmap value [dict get $result bbox] {string cat $value um}]
    select area
    set found [what -list]
    select clear
    set labels [lsort [lmap label [lindex $found 1] {lrange $label 0 1}]]
    list $labels [llength [lindex $found 2]]
}

# Block shape of the plan as columns x rows
proc shape {args} {
    set plan [danlay::npnarray_plan $args]
    return [dict get $plan nx]x[dict get $plan ny]
}

# Setup
# Magic ends with status 0 when a script fails outside a test, so every step
# that can fail runs inside one.
puts "npnarray: working folder $work"

test setup-1.1 {load the package and empty the working folder} -body {
    lappend auto_path [file join $root danlay]
    package require danlay
    random seed 1
    file delete -force $work
    file mkdir $work
    cd $work
    list [pwd] [glob -nocomplain *]
} -result [list $work {}]

# PCell script
# These run before any draw, so the device cell is not yet in memory.
puts "npnarray: PCell script"

test python-1.1 {PYTHON_EXE naming a missing program} -body {
    refuse_with PYTHON_EXE [file join $work no_such_python] {-ratio 8}
} -match glob -result {npnarray: the npn13G2 PCell script failed: *no_such_python*}

test python-1.2 {a Python step that exits with an error} -body {
    refuse_with PYTHON_EXE [auto_execok false] {-ratio 8}
} -match glob -result {npnarray: the npn13G2 PCell script failed: *}

test python-1.3 {a Python step that exits cleanly and prints nothing} -body {
    refuse_with PYTHON_EXE [auto_execok true] {-ratio 8}
} -result {npnarray: the npn13G2 PCell script failed: it printed nothing}

test python-1.4 {a Python step that prints something else} -body {
    refuse_with PYTHON_EXE [auto_execok echo] {-ratio 8}
} -match glob -result {npnarray: the npn13G2 PCell script failed: it printed '*pcell.py *'}

test python-1.5 {PYTHON_EXE not set} -body {
    refuse_with PYTHON_EXE "" {-ratio 8}
} -match glob -result {*PYTHON_EXE is not set*}

test python-1.6 {a kit without the PCell library} -body {
    refuse_with PDK_ROOT [file join $work no_such_kit] {-ratio 8}
} -match glob -result {*PCell script failed: *no sg13g2_pycell_lib*}

test python-1.7 {the device is read readonly from the script's GDS} -body {
    draw python_first -ratio 2 -dummies 0 -ring 0
    set file [cellname property danlay_npn13G2 GDS_FILE]
    list [file tail $file] [file exists $file] [file exists [file join $work danlay_npn13G2_scratch]]
} -result {danlay_npn13G2.gds 1 0}

test python-1.8 {a failing script fails again once the device is in memory} -body {
    refuse_with PYTHON_EXE [auto_execok false] {-ratio 8}
} -match glob -result {npnarray: the npn13G2 PCell script failed: *}

# Ratio
puts "npnarray: ratio"

test ratio-1.1 {-ratio 3 needs four devices, which no odd block holds} -body {
    refuse {-ratio 3}
} -match glob -result {*-ratio 3 needs 4 devices*odd-by-odd*even from 2 to 80*}

test ratio-1.2 {-ratio 1 is below the range} -body {
    refuse {-ratio 1}
} -match glob -result {*-ratio * 2 to 80*'1'*}

test ratio-1.3 {-ratio 2 draws a 3x1 block} -body {
    set result [draw ratio_2 -ratio 2]
    list [dict get $result nx] [dict get $result ny] [lindex [contents $result] 1]
} -result {3 1 15}

test ratio-1.4 {-ratio 8 draws a 3x3 block in a ring of 16 dummies} -body {
    set result [draw ratio_8 -ratio 8]
    list [dict get $result nx] [dict get $result ny] [lindex [contents $result] 1]
} -result {3 3 25}

test ratio-1.5 {-ratio 14 draws a 5x3 block} -body {
    set result [draw ratio_14 -ratio 14 -dummies 0]
    list [dict get $result nx] [dict get $result ny] [lindex [contents $result] 1]
} -result {5 3 15}

test ratio-1.6 {-ratio 24 draws a 5x5 block} -body {
    set result [draw ratio_24 -ratio 24 -ring 0]
    list [dict get $result nx] [dict get $result ny] [lindex [contents $result] 1]
} -result {5 5 49}

test ratio-1.7 {-ratio 80 draws a 9x9 block} -body {
    set result [draw ratio_80 -ratio 80 -dummies 0 -ring 0]
    list [dict get $result nx] [dict get $result ny] [lindex [contents $result] 1]
} -result {9 9 81}

test ratio-1.8 {-ratio 81 is above the range} -body {
    refuse {-ratio 81}
} -match glob -result {*-ratio * 2 to 80*'81'*}

test ratio-1.9 {-ratio 12 needs 13 devices, a prime, so only a row or a column} -body {
    list [shape -ratio 12] [shape -ratio 12 -nx 1]
} -result {13x1 1x13}

# The automatic width is the least odd divisor whose square reaches the count,
# so the blocks are no taller than wide and as square as the count allows.
test ratio-1.10 {automatic block shapes} -body {
    lmap ratio {2 6 8 14 24 44 62 80} {shape -ratio $ratio}
} -result {3x1 7x1 3x3 5x3 5x5 9x5 9x7 9x9}

# Block width
puts "npnarray: block width"

test nx-1.1 {-nx even} -body {
    refuse {-ratio 8 -nx 4}
} -match glob -result {*-nx must be 0 or an odd divisor of the 9 devices of -ratio 8 (1, 3, 9), got 4}

test nx-1.2 {-nx odd but no divisor of the count} -body {
    refuse {-ratio 8 -nx 5}
} -match glob -result {*-nx must be 0 or an odd divisor of the 9 devices * got 5}

test nx-1.3 {-nx 3 turns the 1:14 block on its side} -body {
    set result [draw nx_3 -ratio 14 -nx 3 -dummies 0 -ring 0]
    list [dict get $result nx] [dict get $result ny]
} -result {3 5}

test nx-1.4 {-nx 1 draws a column} -body {
    set result [draw nx_1 -ratio 8 -nx 1]
    list [dict get $result nx] [dict get $result ny] [lindex [contents $result] 1]
} -result {1 9 33}

test nx-1.5 {-nx 9 draws a row} -body {
    set result [draw nx_9 -ratio 8 -nx 9 -dummies 0]
    list [dict get $result nx] [dict get $result ny] [lindex [contents $result] 1]
} -result {9 1 9}

test nx-1.6 {-nx above the range} -body {
    refuse {-ratio 80 -nx 83}
} -match glob -result {*-nx * 0 to 81*'83'*}

test nx-1.7 {-nx negative} -body {
    refuse {-nx -1}
} -match glob -result {*-nx * 0 to 81*'-1'*}

# Option parsing
puts "npnarray: option parsing"

test options-1.1 {unknown option} -body {
    refuse {-ration 8}
} -match glob -result {*unknown option '-ration'*-ratio, -nx, -dummies, -ring*}

test options-1.2 {odd argument count} -body {
    refuse {-ratio 8 -nx}
} -match glob -result {*pairs*-nx*}

test options-1.3 {-ratio abc} -body {
    refuse {-ratio abc}
} -match glob -result {*-ratio * 2 to 80*'abc'*}

test options-1.4 {-ratio 8.0 is no whole number} -body {
    refuse {-ratio 8.0}
} -match glob -result {*-ratio * whole number * 2 to 80*'8.0'*}

test options-1.5 {-nx 3x} -body {
    refuse {-nx 3x}
} -match glob -result {*-nx * 0 to 81*'3x'*}

test options-1.6 {-dummies 2} -body {
    refuse {-dummies 2}
} -match glob -result {*-dummies * 0 or 1*'2'*}

test options-1.7 {-ring yes} -body {
    refuse {-ring yes}
} -match glob -result {*-ring * 0 or 1*'yes'*}

test options-1.8 {an empty -ratio} -body {
    refuse {-ratio {}}
} -match glob -result {*-ratio * 2 to 80*''*}

test options-1.9 {a cell that exists already is not drawn over} -body {
    draw existing_1 -ratio 2 -dummies 0 -ring 0
    set before [snapshot]
    set failed [catch {danlay::npnarray existing_1 -ratio 8} message]
    list $failed [expr {[snapshot] eq $before}] $message
} -match glob -result {1 1 {*existing_1 exists already*}}

test options-1.10 {a stale .mag of the same name is not drawn into} -body {
    file copy [file join $work ratio_8.mag] [file join $work stale_1.mag]
    set result [draw stale_1 -ratio 2 -dummies 0 -ring 0]
    lindex [contents $result] 1
} -result 3

# Returned dict and ports
puts "npnarray: returned dict and ports"

test result-1.1 {keys and ports} -body {
    set result [draw result_8 -ratio 8]
    list [lsort [dict keys $result]] [dict get $result cell] [dict get $result ports]
} -result {{bbox cell nx ny pitch ports} result_8 {c1 cn e sub}}

test result-1.2 {every port labelled on metal} -body {
    lindex [contents [draw result_labels -ratio 8]] 0
} -result {{c1 metal4} {cn metal4} {e metal4} {sub metal1}}

test result-1.3 {ports of a bare block} -body {
    lindex [contents [draw result_bare -ratio 2 -dummies 0 -ring 0]] 0
} -result {{c1 metal4} {cn metal4} {e metal4} {sub metal1}}

# The pitch makes neighbouring p+ rings of the 6.3 x 6.71 um PCell coincide, and
# the ptap ring adds 0.8 um of space and 0.6 um of ring on each side.
test result-1.4 {pitch and bounding box of the 1:8 block with dummies and ring} -body {
    set result [draw result_box -ratio 8]
    set width [expr {2 * 1.4 + 5 * 5.8 + 0.5}]
    set height [expr {2 * 1.4 + 5 * 6.21 + 0.5}]
    set hand [list 0 0 $width $height]
    list [dict get $result pitch] [lmap value [dict get $result bbox] expected $hand {
        format %.2f [expr {abs($value - $expected)}]
    }]
} -result {{5.8 6.21} {0.00 0.00 0.00 0.00}}

# Summary
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
