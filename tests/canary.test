# Operating-point check of the TTD benches (doc/design_review.rst, L6)
#
# The benches carry two equal diode branches outside the cell, one of them slow, and run an
# analysis again at another gmin when the two disagree, or when the supply read from them is more
# than 1 % off the source's value (L9). These cases run the blocks as they stand in the benches,
# on the diode branches alone, with ngspice's own diode.

package require tcltest 2.5
tcltest::configure -verbose {body error pass skip} {*}$argv
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks text.tcl]
set work [file join $root build tests canary]
file delete -force $work
file mkdir $work

# Lines of the branches, from "ecanary" to ".model dcanary d"
proc canary_block {bench} {
    set lines [split $bench \n]
    set first [lsearch -regexp $lines {^ecanary }]
    set last [lsearch -exact $lines ".model dcanary d"]
    if {$first < 0 || $last < $first} {
        error "no operating-point check in the bench"
    }
    join [lrange $lines $first $last] \n
}

# The first retry block of the bench, from "set done = 0" to the end of its error test
proc retry_block {bench} {
    set lines [split $bench \n]
    set first [lsearch -regexp $lines {^\s*set done = 0$}]
    set error [lsearch -regexp $lines {^\s*echo "error: .*no DC operating point}]
    if {$first < 0 || $error < $first || ![regexp {^\s*end$} [lindex $lines $error+1]]} {
        error "no retry block in the bench"
    }
    set block {}
    regexp {^\s*} [lindex $lines $first] indent
    foreach line [lrange $lines $first $error+1] {
        lappend block [string range $line [string length $indent] end]
    }
    join $block \n
}

# Run the branches and a retry block with ngspice; return its output. A gain other than 1 feeds
# the branches from that share of the supply, as a supply left scaled down would.
proc run_block {name block {before ""} {extra ""} {gain 1}} {
    set deck [file join $::work $name.sp]
    set channel [open $deck w]
    puts $channel "* $name (written by tests/canary.test)"
    puts $channel "vdd vdd 0 dc 1.2 ac 0"
    set branches [canary_block $::bench]
    if {![regsub -line {^(ecanary canary 0 vdd 0) 1$} $branches "\\1 $gain" branches]} {
        error "no copy of the supply in the branches"
    }
    puts $channel $branches
    puts $channel $extra
    puts $channel ".control\n$before\n$block\n.endc\n.end"
    close $channel
    set status [catch {exec ngspice -b $deck 2>@1} output]
    if {![string match "*Circuit: *" $output]} {
        error "ngspice did not run $name: $output"
    }
    return $output
}

# Tries that reported a fallback, whether the block gave up, and whether ngspice failed
proc tally {output} {
    list [regexp -all -line {^no DC operating point at gmin } $output] \
        [regexp -line {^error: .*no DC operating point} $output] \
        [regexp -line {^Error|simulation\(s\) aborted|no such vector} $output]
}

# A value printed by the deck as "name = value"
proc printed {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value] || ![is_number $value]} {
        error "no $name in the output"
    }
    return $value
}

set bench [read_text [file join $root ttd benches op.sp]]
set op_block [retry_block $bench]
set ac_block [retry_block [read_text [file join $root ttd benches ac.sp]]]

# A figure of a retry block, "let NAME = ...", as the block computes it, and a line that prints it
proc probe {block name} {
    if {![regexp -line "^\\s*(let $name = .*)\$" $block -> line]} {
        error "no $name in the retry block"
    }
    return "$line\necho \"$name = \$&$name\""
}
set probe_op [probe $op_block lag]
set probe_ac [probe $ac_block skew]

# The current into the slow branch that moves it by just past and just short of each bound.
# The diode branch is linear over 0.1 mV, so 10 pA sets the scale.
set lag10 [printed [run_block scale_op "op\n$probe_op" "" "itest 0 canb dc 10p"] lag]
set skew10 [printed [run_block scale_ac "ac lin 1 1meg 1meg\n$probe_ac" "" "itest 0 canb dc 10p"] skew]
puts "canary: 10 pA into the slow branch moves it by $lag10 V and its current by $skew10 of one"

# Operating point, as op.sp and settle.sp judge it
test canary-1.1 {a DC operating point passes at the first gmin} -body {
    tally [run_block op_dc $op_block]
} -result {0 0 0}

test canary-1.2 {a transient fallback is found at every gmin, and the block gives up} -body {
    tally [run_block op_fallback $op_block "optran 0 0 0 100n 10u 0"]
} -result {3 1 0}

test canary-1.3 {a lag just past 0.1 mV fails every try} -body {
    set current [expr {1.02e-4 / $lag10 * 10e-12}]
    tally [run_block op_past $op_block "" "itest 0 canb dc $current"]
} -result {3 1 0}

test canary-1.4 {a lag just short of 0.1 mV passes} -body {
    set current [expr {0.98e-4 / $lag10 * 10e-12}]
    tally [run_block op_short $op_block "" "itest 0 canb dc $current"]
} -result {0 0 0}

test canary-1.6 {the same lag on the fast branch fails too} -body {
    set current [expr {1.02e-4 / $lag10 * 10e-12}]
    tally [run_block op_other $op_block "" "itest 0 cana dc $current"]
} -result {3 1 0}

test canary-1.5 {the lag against a hand calculation: 10 pA into 100 Mohm parallel to the diode} -body {
    # diode current from the fast branch, then r = n Vt / I of ngspice's default diode
    set output [run_block hand_op "op\nprint @dcanarya\[id\]"]
    regexp -line {^@dcanarya\[id\] = (\S+)$} $output -> current
    set vt [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set diode [expr {$vt / $current}]
    set expected [expr {10e-12 / (1 / 100e6 + 1 / $diode)}]
    expr {abs($lag10 - $expected) < 0.05 * $expected}
} -result 1

# AC sweep, as ac.sp, vdd.sp, level.sp and temp.sp judge it
test canary-2.1 {an AC sweep about a DC operating point passes at the first gmin} -body {
    tally [run_block ac_dc $ac_block]
} -result {0 0 0}

test canary-2.2 {an AC sweep about a transient fallback is run three times and gives up} -body {
    tally [run_block ac_fallback $ac_block "optran 0 0 0 100n 10u 0"]
} -result {3 1 0}

test canary-2.3 {a current difference just past 1e-3 fails every try} -body {
    set current [expr {1.02e-3 / $skew10 * 10e-12}]
    tally [run_block ac_past $ac_block "" "itest 0 canb dc $current"]
} -result {3 1 0}

test canary-2.4 {a current difference just short of 1e-3 passes} -body {
    set current [expr {0.98e-3 / $skew10 * 10e-12}]
    tally [run_block ac_short $ac_block "" "itest 0 canb dc $current"]
} -result {0 0 0}

test canary-2.6 {the same difference on the fast branch fails too} -body {
    set current [expr {1.02e-3 / $skew10 * 10e-12}]
    tally [run_block ac_other $ac_block "" "itest 0 cana dc $current"]
} -result {3 1 0}

test canary-2.5 {the sweep's operating point follows an alter of the supply} -body {
    # the diode currents read after the sweep are those of its own operating point
    set output [run_block ac_alter "ac lin 1 1meg 1meg\nprint @dcanarya\[id\]\nalter vdd dc = 1.0\nac lin 1 1meg 1meg\nprint @dcanarya\[id\]"]
    set currents [regexp -all -inline -line {^@dcanarya\[id\] = (\S+)$} $output]
    expr {[lindex $currents 1] > [lindex $currents 3] * 1.1}
} -result 1

# The supply at which the point was solved (doc/design_review.rst, L9)
# ngspice's transient fallback scales every source by (1 - cos(pi t / ramp))/2 up to its end and
# leaves the last factor in place; "optran 0 0 0" sends every operating point to the fallback.
set fallback_1u "optran 0 0 0 100n 10u 1u\nop\noptran 1 1 1 100n 10u 0"
set fallback_10u "optran 0 0 0 100n 10u 10u\nop\noptran 1 1 1 100n 10u 0"
set probe_op_sag [probe $op_block sag]
set probe_ac_sag [probe $ac_block sag]

test canary-5.1 {after a fallback whose 1 us ramp ends at zero, the next point has no supply and the branches agree} -body {
    set output [run_block zero_probe "$fallback_1u\nop\n$probe_op\nprint v(canary)"]
    # the lag passes the first test of the blocks, and the copy of the supply reads no volt
    list [expr {[printed $output lag] < 1e-4}] [expr {abs([printed $output v\\(canary\\)]) < 1e-6}]
} -result {1 1}

test canary-5.2 {that point fails every try of the operating-point block} -body {
    tally [run_block zero_op $op_block $fallback_1u]
} -result {3 1 0}

test canary-5.3 {and every try of the sweep's block} -body {
    tally [run_block zero_ac $ac_block $fallback_1u]
} -result {3 1 0}

test canary-5.4 {a ramp over the whole 10 us of the fallback ends at full supply, and the next point passes} -body {
    list [tally [run_block full_op $op_block $fallback_10u]] [tally [run_block full_ac $ac_block $fallback_10u]]
} -result {{0 0 0} {0 0 0}}

test canary-5.5 {a supply 1.02 % low or high fails every try, 0.98 % passes, at an operating point} -body {
    set found {}
    foreach gain {0.9898 0.9902 1.0098 1.0102} {
        lappend found $gain [tally [run_block op_gain_$gain $op_block "" "" $gain]]
    }
    set found
} -result {0.9898 {3 1 0} 0.9902 {0 0 0} 1.0098 {0 0 0} 1.0102 {3 1 0}}

test canary-5.6 {the same bounds in a sweep, where the supply comes from the fast branch} -body {
    set found {}
    foreach gain {0.9898 0.9902 1.0098 1.0102} {
        lappend found $gain [tally [run_block ac_gain_$gain $ac_block "" "" $gain]]
    }
    set found
} -result {0.9898 {3 1 0} 0.9902 {0 0 0} 1.0098 {0 0 0} 1.0102 {3 1 0}}

test canary-5.7 {both readings against the hand value: a supply at 0.9 of the source is 0.1 off, 1.1 too} -body {
    set found {}
    foreach gain {0.9 1.1} {
        set op [printed [run_block hand_op_$gain "option gmin=1e-10\nop\n$probe_op_sag" "" "" $gain] sag]
        set ac [printed [run_block hand_ac_$gain "option gmin=1e-10\nac lin 1 1meg 1meg\n$probe_ac_sag" "" "" $gain] sag]
        lappend found [expr {abs($op - 0.1) < 1e-4}] [expr {abs($ac - 0.1) < 1e-3}]
    }
    set found
} -result {1 1 1 1}

# Missing or garbled input
test canary-3.1 {a bench without the branches fails} -body {
    canary_block "TTD\nop\n"
} -returnCodes error -result {no operating-point check in the bench}

test canary-3.2 {a bench without the retry block fails} -body {
    retry_block "TTD\nset done = 0\nop\n"
} -returnCodes error -result {no retry block in the bench}

test canary-3.4 {a retry block in a deck whose supply is not named vdd makes ngspice fail} -body {
    set deck [file join $work novdd.sp]
    set channel [open $deck w]
    puts $channel "* no vdd\nvsupply vdd 0 1.2\n[canary_block $bench]\n.control\n$op_block\n$ac_block\n.endc\n.end"
    close $channel
    catch {exec ngspice -b $deck 2>@1} output
    tally $output
} -result {6 1 1}

test canary-3.5 {branches fed from anything but a copy of the supply fail} -body {
    set saved $bench
    set bench [string map {"ecanary canary 0 vdd 0 1" "ecanary canary 0 vref 0 1"} $bench]
    catch {run_block nocopy $op_block} result
    set bench $saved
    set result
} -result {no copy of the supply in the branches}

test canary-3.6 {a retry block without the figure asked for fails} -body {
    probe "set done = 0\nop\n" sag
} -returnCodes error -result {no sag in the retry block}

test canary-3.3 {a retry block without the branches makes ngspice fail} -body {
    set deck [file join $work nobranches.sp]
    set channel [open $deck w]
    puts $channel "* no branches\nvdd vdd 0 1.2\nr1 vdd 0 1k\n.control\n$op_block\n.endc\n.end"
    close $channel
    catch {exec ngspice -b $deck 2>@1} output
    lindex [tally $output] 2
} -result 1

# Every bench that solves an operating point of the cell checks it
test canary-4.1 {each analysis of the cell's benches sits in a retry block} -body {
    # a transient with uic starts from its initial conditions and solves no operating point
    set found {}
    foreach name {ac vdd level temp op settle startup bias} {
        set text [read_text [file join $root ttd benches $name.sp]]
        canary_block $text
        set analyses [regexp -all -line {^\s*(ac lin |tran (?!.* uic$)|op$)} $text]
        set retries [regexp -all -line {^\s*foreach gtry 1e-10 3e-11 3e-10$} $text]
        set supplies [regexp -all -line {^\s*if (skew < 1e-3|lag < 1e-4) & sag < 1e-2$} $text]
        lappend found $name $analyses $retries $supplies
    }
    set found
} -result {ac 4 4 4 vdd 1 1 1 level 1 1 1 temp 1 1 1 op 2 2 2 settle 2 2 2 startup 1 1 1 bias 1 1 1}

test canary-4.2 {each bench of the whole cell starts the search with the start-up node at 10 mV} -body {
    # doc/design_review.rst, L8; the bias bench runs ttd_bias alone, where the node is s
    set found {}
    foreach name {ac vdd level temp op settle startup} {
        set text [read_text [file join $root ttd benches $name.sp]]
        lappend found $name [regexp -all -line {^\.nodeset v\(xdut\.xbias_s\)=0\.01$} $text]
    }
    set found
} -result {ac 1 vdd 1 level 1 temp 1 op 1 settle 1 startup 1}

tcltest::cleanupTests
