# npnarray dVBE bench tests

package require tcltest 2.5
tcltest::configure -verbose {body error pass skip} {*}$argv
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests dvbe]
file delete -force $work
file mkdir $work
cd $work
set env(OMP_NUM_THREADS) 1

# Read a bench deck without its .end line
proc bench_text {ratio} {
    set channel [open [file join $::root smoke benches npn$ratio.sp]]
    set text [read $channel]
    close $channel
    if {![regsub {(?n)^\.end\s*$} $text {} text]} {
        error "no .end line in npn$ratio.sp"
    }
    return $text
}

# Read the limits of a dVBE row from the primitives configuration
proc row_limits {row} {
    set channel [open [file join $::root signoff primitives.toml]]
    set text [read $channel]
    close $channel
    foreach block [lrange [split [string map {\[\[ \x01} $text] \x01] 1 end] {
        if {[regexp "name = \"$row\"" $block]} {
            if {[regexp {(?m)^min = ([-+0-9.eE]+)\s*$} $block -> low]
                    && [regexp {(?m)^max = ([-+0-9.eE]+)\s*$} $block -> high]} {
                return [list $low $high]
            }
        }
    }
    error "no min and max for $row in signoff/primitives.toml"
}

# Hand value of nf*(kT/q)*ln N in mV
proc hand_mv {ratio celsius} {
    expr {1.018 * 1.380649e-23 * ($celsius + 273.15) / 1.602176634e-19 * log($ratio) * 1000}
}

# Run a bench on a stand-in cell whose sides differ by a set dVBE, and return its figures
# The stand-in holds both diode nodes with ideal sources, so the bench's own
# arithmetic is all that is measured. An empty dVBE leaves the cell out.
proc bench_figures {ratio dvbe_mv {celsius 27}} {
    set deck [file join $::work npn${ratio}_[incr ::serial].sp]
    set channel [open $deck w]
    puts $channel [bench_text $ratio]
    if {$dvbe_mv ne ""} {
        puts $channel ".subckt smoke_npn$ratio c1 cn e sub"
        puts $channel "vsingle c1 e dc 0.75"
        puts $channel "vgroup cn e dc [expr {0.75 - $dvbe_mv / 1000.0}]"
        puts $channel ".ends"
    }
    puts $channel ".temp $celsius\n.end"
    close $channel
    if {[catch {exec ngspice -n -b $deck 2>@1} output options]} {
        error "ngspice failed on [file tail $deck]: [lindex [split [string trim $output] \n] end]"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error(:|\s|$)} $line]} {
            error "ngspice reported on [file tail $deck]: $line"
        }
        if {[regexp {^(dvbe_mv|ideal_mv|error_pct) = (\S+)\s*$} $line -> name value]} {
            if {[dict exists $figures $name]} {
                error "$name printed twice by [file tail $deck]"
            }
            if {![string is double -strict $value]} {
                error "garbled $name from [file tail $deck]: '$value'"
            }
            dict set figures $name $value
        }
    }
    foreach name {dvbe_mv ideal_mv error_pct} {
        if {![dict exists $figures $name]} {
            error "no $name from [file tail $deck]"
        }
    }
    return $figures
}

# Judge an error figure against a row as signoff does, inclusive at both ends
proc judge {row error_pct} {
    lassign [row_limits $row] low high
    expr {$error_pct >= $low && $error_pct <= $high ? "met" : "failed"}
}

set serial 0
puts "dvbe: working folder $work"

# Reference value
puts "dvbe: reference value"

test reference-1.1 {ideal dVBE for 1:8 at 27 C against the hand value 54.75 mV} -body {
    set figures [bench_figures 8 [hand_mv 8 27]]
    list [format %.2f [dict get $figures ideal_mv]] [format %.4f [expr {abs([dict get $figures error_pct])}]]
} -result {54.75 0.0000}

test reference-1.2 {ideal dVBE for 1:2 and 1:24 follows ln N} -body {
    lmap ratio {2 24} {
        set figures [bench_figures $ratio 50]
        format %.3f [expr {abs([dict get $figures ideal_mv] - [hand_mv $ratio 27])}]
    }
} -result {0.000 0.000}

test reference-1.3 {the thermal voltage follows the circuit temperature} -body {
    set figures [bench_figures 8 50 125]
    format %.3f [expr {abs([dict get $figures ideal_mv] - [hand_mv 8 125])}]
} -result 0.000

# Limits of the row
puts "dvbe: limits of the row"

test limits-1.1 {1.6 % over the reference fails} -body {
    set figures [bench_figures 8 [expr {[hand_mv 8 27] * 1.016}]]
    list [format %.2f [dict get $figures error_pct]] [judge npn8_dvbe [dict get $figures error_pct]]
} -result {1.60 failed}

test limits-1.2 {1.4 % over the reference is met} -body {
    set figures [bench_figures 8 [expr {[hand_mv 8 27] * 1.014}]]
    list [format %.2f [dict get $figures error_pct]] [judge npn8_dvbe [dict get $figures error_pct]]
} -result {1.40 met}

test limits-1.3 {1.4 % under the reference is met} -body {
    set figures [bench_figures 8 [expr {[hand_mv 8 27] * 0.986}]]
    list [format %.2f [dict get $figures error_pct]] [judge npn8_dvbe [dict get $figures error_pct]]
} -result {-1.40 met}

test limits-1.4 {1.6 % under the reference fails} -body {
    set figures [bench_figures 8 [expr {[hand_mv 8 27] * 0.984}]]
    list [format %.2f [dict get $figures error_pct]] [judge npn8_dvbe [dict get $figures error_pct]]
} -result {-1.60 failed}

test limits-1.5 {the single device below the group gives a negative dVBE that fails} -body {
    set figures [bench_figures 8 [expr {-[hand_mv 8 27]}]]
    list [format %.1f [dict get $figures error_pct]] [judge npn8_dvbe [dict get $figures error_pct]]
} -result {-200.0 failed}

test limits-1.6 {every dVBE row has the same limits} -body {
    lmap row {npn2_dvbe npn8_dvbe npn24_dvbe} {row_limits $row}
} -result {{-1.5 1.5} {-1.5 1.5} {-1.5 1.5}}

# Missing and garbled input
puts "dvbe: missing and garbled input"

test input-1.1 {a bench without its cell fails} -body {
    bench_figures 8 ""
} -returnCodes error -match glob -result {*npn8_*.sp*}

test input-1.2 {a row that the configuration lacks fails} -body {
    row_limits npn9_dvbe
} -returnCodes error -result {no min and max for npn9_dvbe in signoff/primitives.toml}

test input-1.3 {a bench for a ratio that has none fails} -body {
    bench_figures 9 50
} -returnCodes error -match glob -result {*npn9.sp*}

# Summary
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
