# TTD ripple spur tests

package require tcltest 2.5
tcltest::configure -verbose {body error pass skip} {*}$argv
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
set bench [file join $root ttd benches ripple.sp]
set cases [file join $root tests cases]
set work [file join $root build tests spur]
file mkdir $work
cd $work
set env(OMP_NUM_THREADS) 1

# Take the .control block of the bench as it stands
proc control_block {} {
    set channel [open $::bench]
    set text [read $channel]
    close $channel
    if {![regexp {(?w)^\.control\n.*?^\.endc\n} $text block]} {
        error "no .control block in $::bench"
    }
    return $block
}

# Read the minimum of the ripple_spur row
proc spur_limit {} {
    set channel [open [file join $::root signoff ttd.limits.toml]]
    set text [read $channel]
    close $channel
    foreach block [lrange [split [string map {\[\[ \x01} $text] \x01] 1 end] {
        if {[regexp {name = "ripple_spur"} $block]} {
            if {[regexp {(?m)^min = ([-+0-9.eE]+)\s*$} $block -> limit]} {
                return $limit
            }
        }
    }
    error "no minimum for ripple_spur in signoff/ttd.limits.toml"
}

# Run ngspice on a deck and return its one spur_rejection_db figure
proc spur_figure {deck} {
    if {[catch {exec ngspice -n -b $deck 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "ngspice exited with status [lindex $code 2] on [file tail $deck]"
        }
        return -options $options $output
    }
    set values {}
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error} $line]} {
            error "ngspice reported on [file tail $deck]: $line"
        }
        if {[regexp {^spur_rejection_db\s*=(.*)$} $line -> value]} {
            lappend values [string trim $value]
        }
    }
    if {[llength $values] == 0} {
        error "no spur_rejection_db line from [file tail $deck]"
    }
    if {[llength $values] > 1} {
        error "[llength $values] spur_rejection_db lines from [file tail $deck]"
    }
    set value [lindex $values 0]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "garbled spur_rejection_db from [file tail $deck]: \"$value\""
    }
    return $value
}

# Write a case circuit with the bench's .control block and read its figure
proc bench_figure {name} {
    set channel [open [file join $::cases spur_$name.cir]]
    set circuit [read $channel]
    close $channel
    set deck [file join $::work spur_$name.sp]
    set channel [open $deck w]
    puts -nonewline $channel "[string trimright $circuit]\n\n[control_block].end\n"
    close $channel
    puts "spur: running case $name"
    spur_figure $deck
}

# Run a complete reader deck
proc reader_figure {name} {
    puts "spur: running reader deck $name"
    spur_figure [file join $::cases spur_$name.sp]
}

proc near {value expected {tolerance 0.1}} {
    expr {abs($value - $expected) <= $tolerance}
}

# Form of the bench
test spur-1.1 {bench has a title, the cell instance and no models} -body {
    set channel [open $bench]
    set lines [split [read $channel] \n]
    close $channel
    list [regexp {^\*|^\.|^$} [lindex $lines 0]] \
        [expr {"xdut in out vcm b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 vdd vss ttd" in $lines}] \
        [llength [lsearch -all -regexp -nocase $lines {^\s*\.(lib|include|inc)\s}]] \
        [llength [lsearch -all -regexp $lines {^echo "spur_rejection_db = }]]
} -result {0 1 0 1}

# Spur position
test spur-2.1 {spur on the tenth carrier harmonic at 100 MHz} -body {
    near [bench_figure 100meg] 40
} -result 1

test spur-2.2 {spur at 90 MHz} -body {
    near [bench_figure 90meg] 33
} -result 1

test spur-2.3 {spur at 110 MHz} -body {
    near [bench_figure 110meg] 47
} -result 1

test spur-2.4 {spur at 500 MHz, the top of the band} -body {
    near [bench_figure 500meg] 35
} -result 1

test spur-2.5 {DC step and a 600 MHz line lie outside the band} -body {
    near [bench_figure out_of_band] 40
} -result 1

# Around the limit
test spur-3.1 {24 dB below the carrier falls short of the limit} -body {
    set figure [bench_figure 24dbc]
    list [near $figure 24] [expr {$figure < [spur_limit]}]
} -result {1 1}

test spur-3.2 {36 dB below the carrier meets the limit} -body {
    set figure [bench_figure 36dbc]
    list [near $figure 36] [expr {$figure >= [spur_limit]}]
} -result {1 1}

# Sizes in both orders
test spur-4.1 {carrier ten times the spur reads +20 dB} -body {
    near [bench_figure under_carrier] 20
} -result 1

test spur-4.2 {spur ten times the carrier reads -20 dB} -body {
    near [bench_figure over_carrier] -20
} -result 1

test spur-4.3 {larger of two spurs first} -body {
    near [bench_figure larger_first] 28
} -result 1

test spur-4.4 {larger of two spurs last} -body {
    near [bench_figure larger_last] 28
} -result 1

# Control without ripple
test spur-5.1 {zero spur reads above 100 dB} -body {
    expr {[bench_figure none] > 100}
} -result 1

# Failed runs through the bench
test spur-6.1 {run with ripple that cannot be parsed} -body {
    bench_figure ripple_run_fails
} -returnCodes error -match glob -result {ngspice exited with status 1 on spur_ripple_run_fails.sp}

test spur-6.2 {output current under another name} -body {
    bench_figure no_output
} -returnCodes error -match glob -result {ngspice reported on spur_no_output.sp: *}

test spur-6.3 {dead output without a carrier} -body {
    bench_figure no_carrier
} -returnCodes error -match glob -result {garbled spur_rejection_db from spur_no_carrier.sp: *}

# Reader
test spur-7.1 {well-formed figure} -body {
    reader_figure good
} -result 41.25

test spur-7.2 {no figure line} -body {
    reader_figure silent
} -returnCodes error -result {no spur_rejection_db line from spur_silent.sp}

test spur-7.3 {figure cut off in its exponent} -body {
    reader_figure truncated
} -returnCodes error -result {garbled spur_rejection_db from spur_truncated.sp: "41.2e"}

test spur-7.4 {figure with a letter in it} -body {
    reader_figure garbled
} -returnCodes error -result {garbled spur_rejection_db from spur_garbled.sp: "4l.25"}

test spur-7.5 {figure line without a value} -body {
    reader_figure empty
} -returnCodes error -result {garbled spur_rejection_db from spur_empty.sp: ""}

test spur-7.6 {figure printed twice} -body {
    reader_figure twice
} -returnCodes error -result {2 spur_rejection_db lines from spur_twice.sp}

test spur-7.7 {good figure after an ngspice error} -body {
    reader_figure error
} -returnCodes error -match glob -result {ngspice reported on spur_error.sp: Error: *}

test spur-7.8 {good figure, then a non-zero exit} -body {
    reader_figure exit
} -returnCodes error -result {ngspice exited with status 1 on spur_exit.sp}

test spur-7.9 {netlist that does not parse} -body {
    reader_figure unparsed
} -returnCodes error -match glob -result {ngspice * on spur_unparsed.sp*}

test spur-7.10 {deck that does not exist} -body {
    reader_figure nonexistent
} -returnCodes error -match glob -result {ngspice * on spur_nonexistent.sp*}

tcltest::cleanupTests
