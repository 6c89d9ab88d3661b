# Monitor corner read-out tests

package require tcltest 2.5
tcltest::configure -verbose {body error pass skip} {*}$argv
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set work [file join $root build tests readout]
file delete -force $work
file mkdir $work
source [file join $root monitor readout.tcl]
source [file join $root monitor ring_margin.tcl]

proc table {name} {
    readout::load [file join $::cases corner_table_$name.csv]
}

# Compare two numbers to a relative tolerance
proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * max(abs($expected), 1e-12)}
}

# Write a ring bench log with the given lines and return its folder
proc run_log {name lines} {
    set folder [file join $::work $name]
    file mkdir $folder
    set channel [open [file join $folder run.log] w]
    puts $channel "Circuit: * run for $name\n"
    puts $channel [join $lines \n]
    close $channel
    return $folder
}

# Run the post script in a folder with a process, and return its exit code and output
proc post {folder process} {
    set saved [array get ::env]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_PROCESS) $process
    set status [catch {exec tclsh [file join $::root monitor ring_margin.tcl] 2>@1} output]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    return [list $status [plain $output]]
}

# Drop the line that exec adds for a non-zero exit
proc plain {output} {
    regsub {\nchild process exited abnormally$} $output {} output
    return $output
}

# Run the read-out's command line
proc command {args} {
    set status [catch {exec tclsh [file join $::root monitor readout.tcl] {*}$args 2>@1} output]
    return [list $status [plain $output]]
}

puts "readout: boundaries checked by hand"

test hand-boundaries {geometric means at a dVBE halfway between the rows} -body {
    lassign [readout::boundaries [table hand] 60] low high
    list [near $low 450] [near $high 900]
} -result {1 1}

test hand-row {boundaries on a row are that row's geometric means} -body {
    lassign [readout::boundaries [table hand] 40] low high
    list [near $low 600] [near $high 1200]
} -result {1 1}

test hand-extrapolated-below {below the table the cold pair is extrapolated} -body {
    lassign [readout::frequencies [table hand] 38] ss tt ff
    list [near $ss 410] [near $tt 922.5] [near $ff 1640]
} -result {1 1 1}

test hand-extrapolated-above {above the table the hot pair is extrapolated} -body {
    lassign [readout::frequencies [table hand] 84] ss tt ff
    list [near $ss 180] [near $tt 405] [near $ff 720]
} -result {1 1 1}

test hand-too-far {a dVBE that extrapolates to zero frequency fails} -body {
    readout::frequencies [table hand] 120
} -returnCodes error -match glob -result {*too far outside the table*}

puts "readout: each boundary from both sides"

test ss-tt-inside-ss {just below the ss/tt boundary reads ss} -body {
    readout::corner [table hand] 60 449.99
} -result ss

test ss-tt-inside-tt {just above the ss/tt boundary reads tt} -body {
    readout::corner [table hand] 60 450.01
} -result tt

test tt-ff-inside-tt {just below the tt/ff boundary reads tt} -body {
    readout::corner [table hand] 60 899.99
} -result tt

test tt-ff-inside-ff {just above the tt/ff boundary reads ff} -body {
    readout::corner [table hand] 60 900.01
} -result ff

test on-boundary {a frequency on a boundary reads tt} -body {
    list [readout::corner [table hand] 60 450] [readout::corner [table hand] 60 900]
} -result {tt tt}

test table-boundaries {1 ppm either side of each boundary of a four-row table} -body {
    set rows [table rising]
    set names {}
    foreach dvbe {41.0 42.356 50.0 65.479 70.0 76.0} {
        lassign [readout::boundaries $rows $dvbe] low high
        lappend names [readout::corner $rows $dvbe [expr {$low * (1 - 1e-6)}]] \
            [readout::corner $rows $dvbe [expr {$low * (1 + 1e-6)}]] \
            [readout::corner $rows $dvbe [expr {$high * (1 - 1e-6)}]] \
            [readout::corner $rows $dvbe [expr {$high * (1 + 1e-6)}]]
    }
    lsort -unique [lmap {a b c d} $names {list $a $b $c $d}]
} -result {{ss tt tt ff}}

puts "readout: row order"

test order-boundaries {both row orders give equal boundaries} -body {
    set rising [table rising]
    set falling [table falling]
    set equal {}
    foreach dvbe {40.0 42.356 47.1 53.803 60.0 65.479 70.0 74.388 77.0} {
        lappend equal [expr {[readout::boundaries $rising $dvbe] eq [readout::boundaries $falling $dvbe]}]
    }
    lsort -unique $equal
} -result 1

test order-corners {both row orders name equal corners and margins} -body {
    set rising [table rising]
    set falling [table falling]
    set equal {}
    foreach dvbe {42.356 50.0 70.0} {
        foreach freq {500 650 800 950 1100} {
            lappend equal [expr {[readout::corner $rising $dvbe $freq] eq [readout::corner $falling $dvbe $freq]}]
            foreach process {ss tt ff} {
                lappend equal [expr {[readout::margin $rising $dvbe $freq $process]
                    == [readout::margin $falling $dvbe $freq $process]}]
            }
        }
    }
    lsort -unique $equal
} -result 1

test order-load {the loaded rows come out coldest first} -body {
    lmap row [table falling] {lindex $row 0}
} -result {-40.0 20.0 80.0 125.0}

puts "readout: margins"

test margin-ss {ss margin 10 % below the ss/tt boundary} -body {
    near [readout::margin [table hand] 60 405 ss] 10
} -result 1

test margin-ff {ff margin 10 % above the tt/ff boundary} -body {
    near [readout::margin [table hand] 60 990 ff] 10
} -result 1

test margin-tt-low-nearer {tt margin from the ss/tt boundary when it is nearer} -body {
    near [readout::margin [table hand] 60 495 tt] 10
} -result 1

test margin-tt-high-nearer {tt margin from the tt/ff boundary when it is nearer} -body {
    near [readout::margin [table hand] 60 855 tt] 5
} -result 1

test margin-misread {a misread corner gives a negative margin} -body {
    set rows [table hand]
    list [near [readout::margin $rows 60 495 ss] -10] [near [readout::margin $rows 60 405 tt] -10] \
        [near [readout::margin $rows 60 855 ff] -5]
} -result {1 1 1}

test margin-unknown {an unknown process fails} -body {
    readout::margin [table hand] 60 500 sf
} -returnCodes error -match glob -result {unknown process 'sf'*}

test worst-first {the lesser margin is taken when it comes first} -body {
    readout::worst {-3.5 7.25}
} -result -3.5

test worst-last {the lesser margin is taken when it comes last} -body {
    readout::worst {7.25 -3.5}
} -result -3.5

test worst-empty {no margin fails} -body {
    readout::worst {}
} -returnCodes error -result {no margin to compare}

test supplies-low-worse {the 1.08 V margin is taken when it is worse} -body {
    set result [ring_margin::assess [table hand] tt {freq_low_mhz 855 freq_high_mhz 495 dvbe_mv 60}]
    list [near [dict get $result margin] 5] [dict get $result reads]
} -result {1 {{tt at 1.08 V} {tt at 1.32 V}}}

test supplies-high-worse {the 1.32 V margin is taken when it is worse} -body {
    set result [ring_margin::assess [table hand] tt {freq_low_mhz 495 freq_high_mhz 855 dvbe_mv 60}]
    near [dict get $result margin] 5
} -result 1

test supplies-misread {a misread supply gives the negative margin} -body {
    set result [ring_margin::assess [table hand] ss {freq_low_mhz 405 freq_high_mhz 495 dvbe_mv 60}]
    list [near [dict get $result margin] -10] [dict get $result reads]
} -result {1 {{ss at 1.08 V} {tt at 1.32 V}}}

puts "readout: tables that must fail"

test table-missing {a missing table fails} -body {
    table missing
} -returnCodes error -match glob -result {no corner table at *corner_table_missing.csv}

test table-empty {an empty table fails} -body {
    table empty
} -returnCodes error -match glob -result {*no header}

test table-garbled {a letter in a frequency fails} -body {
    table garbled
} -returnCodes error -match glob -result {garbled tt_mhz in *line 3: '9O0'}

test table-nan {NaN fails} -body {
    table nan
} -returnCodes error -match glob -result {garbled ff_mhz in *line 3: 'NaN'}

test table-header {a wrong header fails} -body {
    table header
} -returnCodes error -match glob -result {*line 2: header must be*}

test table-no-header {a missing header fails} -body {
    table no_header
} -returnCodes error -match glob -result {*line 2: header must be*}

test table-zero {a zero frequency fails} -body {
    table zero
} -returnCodes error -match glob -result {ss_mhz in *line 4 must be positive: '0'}

test table-negative {a negative dVBE fails} -body {
    table negative
} -returnCodes error -match glob -result {dvbe_mv in *line 3 must be positive: '-40'}

test table-repeated {a repeated temperature fails} -body {
    table repeated
} -returnCodes error -match glob -result {*temperature 125.0 C appears twice}

test table-one-row {a single row fails} -body {
    table one_row
} -returnCodes error -match glob -result {*at least 2 rows needed, found 1}

test table-tt-over-ff {tt above ff fails} -body {
    table unordered
} -returnCodes error -match glob -result {*line 4: frequencies must rise from ss to tt to ff*}

test table-ss-over-tt {ss above tt fails} -body {
    table ss_over_tt
} -returnCodes error -match glob -result {*line 3: frequencies must rise from ss to tt to ff*}

test table-dvbe-falling {dVBE falling with temperature fails} -body {
    table dvbe_falling
} -returnCodes error -match glob -result {*dvbe_mv must rise with temperature*}

test table-short-row {a row with four fields fails} -body {
    table short_row
} -returnCodes error -match glob -result {*line 3: 5 fields expected*}

test measured-garbled {a garbled measured frequency fails} -body {
    readout::corner [table hand] 60 4.5e2x
} -returnCodes error -result {garbled measured freq_mhz: '4.5e2x'}

test measured-dvbe {a non-positive measured dVBE fails} -body {
    readout::corner [table hand] 0 450
} -returnCodes error -result {measured dvbe_mv must be positive: '0'}

puts "readout: command line"

test command-corner {the command line prints the corner} -body {
    set table [file join $cases corner_table_hand.csv]
    list [command $table 60 449.99] [command $table 60 450.01] [command $table 60 900.01]
} -result {{0 ss} {0 tt} {0 ff}}

test command-missing {the command line fails on a missing table} -body {
    command [file join $cases corner_table_missing.csv] 60 450
} -match glob -result {1 {readout: no corner table at *}}

test command-usage {the command line needs three arguments} -body {
    command [file join $cases corner_table_hand.csv] 60
} -match glob -result {1 {usage:*}}

puts "readout: post script"

test log-figures {figures are read from a run log, a repeated equal value allowed} -body {
    set folder [run_log good {"dvbe_mv = 55.15" "freq_low_mhz = 663.2" "freq_high_mhz = 884.8"
        "freq_high_mhz = 884.8" "freq_mhz = 788.6"}]
    ring_margin::figures [file join $folder run.log]
} -result {dvbe_mv 55.15 freq_low_mhz 663.2 freq_high_mhz 884.8}

test log-missing {a missing log fails} -body {
    ring_margin::figures [file join $work nowhere run.log]
} -returnCodes error -match glob -result {no run log at *}

test log-no-figure {a log without freq_high_mhz fails} -body {
    set folder [run_log no_high {"dvbe_mv = 55.15" "freq_low_mhz = 663.2"}]
    ring_margin::figures [file join $folder run.log]
} -returnCodes error -result {no line 'freq_high_mhz = number' in run.log}

test log-garbled {a garbled dVBE fails} -body {
    set folder [run_log garbled {"dvbe_mv = 55.1.5" "freq_low_mhz = 663.2" "freq_high_mhz = 884.8"}]
    ring_margin::figures [file join $folder run.log]
} -returnCodes error -result {garbled dvbe_mv in run.log: '55.1.5'}

test log-empty-value {a figure without its value fails} -body {
    set folder [run_log empty {"dvbe_mv = 55.15" "freq_low_mhz = " "freq_high_mhz = 884.8"}]
    ring_margin::figures [file join $folder run.log]
} -returnCodes error -result {garbled freq_low_mhz in run.log: ''}

test log-twice {a figure printed twice with different values fails} -body {
    set folder [run_log twice {"dvbe_mv = 55.15" "freq_low_mhz = 663.2" "freq_low_mhz = 670"
        "freq_high_mhz = 884.8"}]
    ring_margin::figures [file join $folder run.log]
} -returnCodes error -result {freq_low_mhz printed twice with different values in run.log}

# figures on a row of the project's own table, which reads tt at both supplies
set project_rows [readout::load [file join $root monitor corner_table.csv]]
lassign [lindex $project_rows 1] project_temp project_dvbe project_ss project_tt project_ff

test post-tt {the post script prints the margin and the corners read} -body {
    set folder [run_log post_tt [list "dvbe_mv = $project_dvbe" "freq_low_mhz = $project_tt" \
        "freq_high_mhz = $project_tt"]]
    lassign [post $folder tt] status output
    set lines [split $output \n]
    set expected [expr {min(sqrt($project_tt / $project_ss) - 1, 1 - sqrt($project_tt / $project_ff)) * 100}]
    set read [lindex $lines 1]
    list $status [llength $lines] [regexp {^corner_margin_pct = (\S+)$} [lindex $lines 0] -> margin] \
        [near $margin $expected 1e-4] [string match "corner read: tt at 1.08 V, tt at 1.32 V;*" $read] \
        [string match "*=*" $read]
} -result {0 2 1 1 1 0}

test post-process {an unknown process fails the post script} -body {
    set folder [run_log post_process {"dvbe_mv = 60" "freq_low_mhz = 500" "freq_high_mhz = 500"}]
    lassign [post $folder sf] status output
    list $status $output
} -result {1 {ring_margin: unknown process 'sf': tt, ss or ff expected}}

test post-no-dir {a missing SIGNOFF_DIR fails the post script} -body {
    set saved [array get ::env]
    array unset ::env SIGNOFF_*
    set status [catch {exec tclsh [file join $root monitor ring_margin.tcl] 2>@1} output]
    array set ::env $saved
    list $status [plain $output]
} -result {1 {ring_margin: SIGNOFF_DIR is not set}}

test post-garbled {a garbled log fails the post script} -body {
    lassign [post [file join $work garbled] ff] status output
    list $status $output
} -result {1 {ring_margin: garbled dvbe_mv in run.log: '55.1.5'}}

tcltest::cleanupTests
