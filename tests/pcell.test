# Kit PCell script tests

package require tcltest 2.5
tcltest::configure -verbose {body error pass skip} {*}$argv
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests pcell]
set script [file join $root danlay pcell.py]
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]
file delete -force $work
file mkdir $work
cd $work

# Run the script with a KLayout path and return its exit status, output and whether it wrote the GDS
proc run {kit args} {
    set output [file join $::work out[incr ::serial].gds]
    set failed [catch {
        exec env KLAYOUT_PATH=$kit TMPDIR=$::work PYTHONDONTWRITEBYTECODE=1 \
            $::env(PYTHON_EXE) $::script {*}[string map [list OUT $output] $args] 2>@1
    } reply]
    regsub {\n?child process exited abnormally$} $reply {} reply
    list [expr {$failed ? "fails" : "passes"}] [string map [list $output OUT] [string trim $reply]] \
        [file exists $output]
}

# Read the box of one layer of a GDS as x1 y1 x2 y2 in um
proc layer_box {file layer} {
    set reader {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
number, datatype = (int(part) for part in sys.argv[2].split("/"))
index = layout.find_layer(number, datatype)
box = layout.top_cell().dbbox_per_layer(index)
print(box.left, box.bottom, box.right, box.top)
}
    exec $::env(PYTHON_EXE) -c $reader $file $layer
}

puts "pcell: working folder $work"

# Inputs
puts "pcell: inputs"

test input-1.1 {too few arguments} -body {
    run $kit OUT cell rppd
} -result {fails {pcell.py: usage: pcell.py OUTPUT.gds CELL DEVICE LAYER/DATATYPE [NAME=VALUE ...]} 0}

test input-1.2 {a marker layer without a datatype} -body {
    run $kit OUT cell rppd 128 w=1u
} -result {fails {pcell.py: the marker layer must be LAYER/DATATYPE, got '128'} 0}

test input-1.3 {a parameter without a value} -body {
    run $kit OUT cell rppd 128/0 w=
} -result {fails {pcell.py: a parameter must be NAME=VALUE, got 'w='} 0}

test input-1.4 {a parameter without a name} -body {
    run $kit OUT cell rppd 128/0 =1u
} -result {fails {pcell.py: a parameter must be NAME=VALUE, got '=1u'} 0}

test input-1.5 {a kit path without the PCell library} -body {
    run [file join $work no_such_kit] OUT cell rppd 128/0 w=1u
} -match glob -result {fails {pcell.py: no sg13g2_pycell_lib under KLAYOUT_PATH '*no_such_kit'} 0}

# Kit answers
puts "pcell: kit answers"

test kit-1.1 {a device that the library does not have} -body {
    run $kit OUT cell rppx 128/0
} -result {fails {pcell.py: the SG13_dev library has no rppx PCell} 0}

test kit-1.2 {a parameter that the PCell does not declare} -body {
    run $kit OUT cell rppd 128/0 w=1u length=34u
} -result {fails {pcell.py: the rppd PCell has no parameter 'length'} 0}

test kit-1.3 {a width just under the rppd minimum of 0.5 um, which the PCell only prints} -body {
    run $kit OUT cell rppd 128/0 w=0.495u l=34u
} -result {fails {pcell.py: the rppd PCell printed 'Width < 0.5'} 0}

test kit-1.4 {a marker layer that the device does not draw} -body {
    run $kit OUT cell rppd 33/0 w=1u l=34u
} -result {fails {pcell.py: the rppd PCell drew nothing on its marker layer 33/0} 0}

# Drawn device
puts "pcell: drawn device"

test drawn-1.1 {the rppd of the TTD bias, 1 um by 34 um} -body {
    set result [run $kit OUT bias_rppd rppd 128/0 w=1u l=34u b=0]
    lappend result [layer_box [file join $work out$serial.gds] 128/0]
} -result {passes {pcell.py: wrote bias_rppd to OUT} 1 {0.0 0.0 1.0 34.0}}

test drawn-1.2 {the rppd at the minimum width} -body {
    set result [run $kit OUT narrow_rppd rppd 128/0 w=0.5u l=2u b=0]
    lappend result [layer_box [file join $work out$serial.gds] 128/0]
} -result {passes {pcell.py: wrote narrow_rppd to OUT} 1 {0.0 0.0 0.5 2.0}}

# Summary
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
