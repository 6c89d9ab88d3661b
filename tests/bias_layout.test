# TTD bias layout tests

package require tcltest 2.5
tcltest::configure -verbose {body error pass}
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests bias_layout]
set serial 0

# Draw the resistor with one environment variable changed, or unset when empty,
# and return the message and whatever the call left in memory or in the folder
proc refuse_with {variable value} {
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
    set cell refused[incr ::serial]
    set failed [catch {ttd::rppd_device $cell 1 34} message]
    if {$saved} {
        set env($variable) $old
    } else {
        unset -nocomplain env($variable)
    }
    if {!$failed} {
        return "no error, $cell was drawn"
    }
    set left [glob -nocomplain -tails -directory $::work ${cell}*]
    if {$cell in [cellname list allcells]} {
        lappend left "$cell in memory"
    }
    if {[llength $left]} {
        return "left [join $left {, }] on error: $message"
    }
    return $message
}

# Return the box of one Magic layer in a cell
proc layer_box {cell layer} {
    load $cell
    select top cell
    select area $layer
    set found [select bbox]
    select clear
    return $found
}

# List the labels that a cell itself holds as name, layer and box
proc ports {cell} {
    set boxes [danlay::labels $cell]
    select top cell
    select area labels
    set found {}
    foreach label [lindex [what -list] 1] {
        lassign $label text layer owner
        if {$owner eq ""} {
            lappend found [list $text $layer [dict get $boxes $text]]
        }
    }
    select clear
    return [lsort -unique $found]
}

# Setup
# Magic ends with status 0 when a script fails outside a test, so every step
# that can fail runs inside one.
puts "bias_layout: working folder $work"

test setup-1.1 {load the package and the layout script, and empty the working folder} -body {
    lappend auto_path [file join $root danlay]
    package require danlay
    source [file join $root ttd bias_layout.tcl]
    random seed 1
    file delete -force $work
    file mkdir $work
    cd $work
    list [pwd] [glob -nocomplain *]
} -result [list $work {}]

# Resistor
puts "bias_layout: resistor"

test rppd-1.1 {PYTHON_EXE not set} -body {
    refuse_with PYTHON_EXE ""
} -result {ttd_bias: PYTHON_EXE is not set, so the rppd PCell cannot be drawn}

test rppd-1.2 {a Python step that exits with an error} -body {
    refuse_with PYTHON_EXE [auto_execok false]
} -match glob -result {ttd_bias: the rppd PCell script failed: *}

test rppd-1.3 {a Python step that prints something else} -body {
    refuse_with PYTHON_EXE [auto_execok echo]
} -match glob -result {ttd_bias: the rppd PCell script failed: it printed '*pcell.py *'}

test rppd-1.4 {a kit without the PCell library} -body {
    refuse_with PDK_ROOT [file join $work no_such_kit]
} -match glob -result {ttd_bias: the rppd PCell script failed: *no sg13g2_pycell_lib*}

# Magic must see a poly resistor, which it does only with the PCell's EXTBlock.
test rppd-1.5 {the resistor is read readonly and Magic finds its 1 um by 34 um body} -body {
    set cell [ttd::rppd_device bias_rppd 1 34]
    list [file tail [cellname property $cell GDS_FILE]] [layer_box $cell rppd]
} -result {bias_rppd.gds {0 0 1 34}}

test rppd-1.6 {a second resistor of the same name} -body {
    ttd::rppd_device bias_rppd 1 34
} -returnCodes error -result {ttd_bias: cell bias_rppd exists already, so it would be drawn over}

# Whole cell
puts "bias_layout: whole cell"

test bias-1.1 {the cell's ports: supplies on Metal4 rails, pb on Metal4 at the right edge} -body {
    set result [ttd::bias ttd_bias]
    lassign [dict get $result bbox] x1 y1 x2 y2
    set found {}
    foreach port [ports ttd_bias] {
        lassign $port name layer box
        lassign $box bx1 by1 bx2 by2
        lappend found [list $name $layer [expr {$bx2 == $x2}] [expr {$bx1 == $x1}]]
    }
    list [dict get $result ports] $found
} -result {{vdd vss pb} {{pb metal4 1 0} {vdd metal4 1 1} {vss metal4 1 1}}}

test bias-1.2 {the cell fits in 66 um by 60 um} -body {
    lassign [dict get [danlay::labels ttd_bias] vdd] - - - top
    load ttd_bias
    select top cell
    lassign [box values] x1 y1 x2 y2
    list [expr {$x2 - $x1 <= 66}] [expr {$y2 - $y1 <= 60}] [expr {$y2 == $top}]
} -result {1 1 1}

test bias-1.3 {a second cell of the same name} -body {
    ttd::bias ttd_bias
} -returnCodes error -result {ttd_bias: cell ttd_bias exists already, so it would be drawn over}

# Summary
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
