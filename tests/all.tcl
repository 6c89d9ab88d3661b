# Unit test suites

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set suites [list \
    sizing   [list tclsh tests/sizing.test] \
    spur     [list tclsh tests/spur.test] \
    caparray [list magic -dnull -noconsole -rcfile $magicrc << {source tests/caparray.test}] \
    npnarray [list magic -dnull -noconsole -rcfile $magicrc << {source tests/npnarray.test}] \
    dvbe     [list tclsh tests/dvbe.test] \
    dvbe_theory [list tclsh tests/dvbe_theory.test] \
    readout  [list tclsh tests/readout.test] \
    startup_check [list tclsh tests/startup_check.test] \
    canary   [list tclsh tests/canary.test] \
    guardring [list magic -dnull -noconsole -rcfile $magicrc << {source tests/guardring.test}] \
    guard_ring [list tclsh tests/guard_ring.test] \
    ccpair   [list magic -dnull -noconsole -rcfile $magicrc << {source tests/ccpair.test}] \
    mirror   [list magic -dnull -noconsole -rcfile $magicrc << {source tests/mirror.test}] \
    pcell    [list tclsh tests/pcell.test] \
    bias_layout [list magic -dnull -noconsole -rcfile $magicrc << {source tests/bias_layout.test}] \
    topology [list tclsh ttd/studies/topology.tcl -test] \
    out_short [list tclsh tests/out_short.test] \
]

# run each suite and read its tcltest summary
set passed 0
set failed 0
foreach {name command} $suites {
    puts "tests: running $name"
    # Magic runs only a .tcl file named on its command line, so the
    # Magic suites are sourced from standard input instead
    if {"<<" ni $command} {
        lappend command </dev/null
    }
    set status [catch {exec {*}$command 2>@1} output]
    set total ""
    # tcltest summary, or the study driver's own "N checks, N failed"
    foreach line [split $output \n] {
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total pass skip fail]} break
        if {[regexp {^(\d+) checks, (\d+) failed$} $line -> total fail]} {
            set pass [expr {$total - $fail}]
            set skip 0
            break
        }
    }
    if {$total eq ""} {
        puts $output
        puts "tests: $name gave no tcltest summary, so it counts as one failure"
        incr failed
        continue
    }
    # a skipped case is a case that did not run, so it counts as failed
    incr passed $pass
    incr failed [expr {$fail + $skip}]
    if {$status && $fail + $skip == 0} {
        puts "tests: $name exited with an error although its cases passed"
        incr failed
    }
    foreach line [split $output \n] {
        if {[string match "==== *FAILED*" $line] || [string match "*Test file error*" $line]} {
            puts "  $line"
        }
    }
    puts "tests: $name: $pass passed, [expr {$fail + $skip}] failed"
}
puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
