# Monitor start-up check

package require tcltest 2.5
tcltest::configure -verbose {body error pass skip} {*}$argv
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root monitor startup_check.tcl]
set config [read_text [file join $root signoff monitor.toml]]

# Write a run log with one line of each figure per ramp
proc run_log {dvbe ring settle} {
    set lines {"dvbe_op_mv = 53.3648" "ring_ref_mhz = 100.737"}
    foreach d $dvbe r $ring s $settle {
        lappend lines "ring_mhz = 100.766" "ring_error_pct = $r" "dvbe_mv = 53.3648" \
            "dvbe_error_pct = $d" "settle_us = $s"
    }
    join $lines \n
}

set rows {}
foreach row {startup_dvbe startup_ring startup_time} {
    lappend rows $row {*}[row_limit $config $row]
}
puts "startup_check: rows $rows"

# Rows of signoff/monitor.toml
test startup_check-1.1 {limits of the three start-up rows} -body {
    set rows
} -result {startup_dvbe dvbe_error_pct 1 startup_ring ring_error_pct 5 startup_time settle_us 20}

test startup_check-1.2 {a missing configuration fails} -body {
    read_text [file join $root signoff nomonitor.toml]
} -returnCodes error -match glob -result {couldn't open *nomonitor.toml*}

test startup_check-1.3 {a missing row fails} -body {
    row_limit "\[\[spec\]\]\nname = \"startup_ring\"\nfigure = \"startup.ring_error_pct\"\nmax = 5\n" startup_dvbe
} -returnCodes error -result {no row startup_dvbe}

test startup_check-1.4 {a row without max fails} -body {
    row_limit "\[\[spec\]\]\nname = \"startup_dvbe\"\nfigure = \"startup.dvbe_error_pct\"\nmin = 0\n" startup_dvbe
} -returnCodes error -result {row startup_dvbe has no max}

test startup_check-1.5 {a garbled max fails} -body {
    row_limit "\[\[spec\]\]\nname = \"startup_dvbe\"\nfigure = \"startup.dvbe_error_pct\"\nmax = 1 %\n" startup_dvbe
} -returnCodes error -result {row startup_dvbe has a max "1 %" that is not a number}

test startup_check-1.6 {a row of another bench fails} -body {
    row_limit "\[\[spec\]\]\nname = \"startup_dvbe\"\nfigure = \"dvbe.error_pct\"\nmax = 1\n" startup_dvbe
} -returnCodes error -result {row startup_dvbe has no figure of the startup bench}

# Reading a run log
test startup_check-2.1 {one value a ramp, in the order printed} -body {
    log_values [run_log {7e-05 3.1} {0.03 0.2} {0.57 7.2}] dvbe_error_pct 2
} -result {7e-05 3.1}

test startup_check-2.2 {ramps are counted from dvbe_mv} -body {
    ramp_count [run_log {1 2 3} {1 2 3} {1 2 3}]
} -result 3

test startup_check-2.3 {a log without a ramp fails} -body {
    ramp_count "dvbe_op_mv = 53.3648\nring_ref_mhz = 100.737\n"
} -returnCodes error -result {no ramp in the run log}

test startup_check-2.4 {a missing figure fails} -body {
    set text [string map {"settle_us = 7.2" ""} [run_log {0.1 0.1} {0.1 0.1} {0.57 7.2}]]
    log_values $text settle_us 2
} -returnCodes error -result {1 settle_us lines, expected 2}

test startup_check-2.5 {a garbled figure fails} -body {
    log_values [run_log {0.1 nan} {0.1 0.1} {0.5 0.5}] dvbe_error_pct 2
} -returnCodes error -result {garbled dvbe_error_pct "nan"}

test startup_check-2.6 {an error line of the bench fails} -body {
    set text "[run_log 0.1 0.1 0.5]\nerror: dVBE leaves the 1 % band inside the window, after the 10n ramp"
    log_values $text dvbe_error_pct 1
} -returnCodes error -result {the run reported: error: dVBE leaves the 1 % band inside the window, after the 10n ramp}

test startup_check-2.7 {an empty log fails} -body {
    check_log "" $rows
} -returnCodes error -result {no ramp in the run log}

# Limits
test startup_check-3.1 {a value just past the limit is a miss, one at the limit is not} -body {
    list [misses {1.001} 1] [misses {1} 1] [misses {20.01} 20] [misses {20} 20]
} -result {1.001 {} 20.01 {}}

test startup_check-3.2 {the worse ramp is found first or last} -body {
    list [misses {0.2 1.5} 1] [misses {1.5 0.2} 1]
} -result {1.5 1.5}

test startup_check-3.3 {misses are listed greatest first} -body {
    list [misses {2 691} 1] [misses {691 2} 1]
} -result {{691 2} {691 2}}

test startup_check-3.4 {a clean log has no miss} -body {
    check_log [run_log {7e-05 8.8e-05} {0.03 0.16} {0.57 7.16}] $rows
} -result {}

test startup_check-3.5 {each row just past its limit in the second ramp} -body {
    check_log [run_log {0.1 1.01} {0.1 5.01} {0.5 20.1}] $rows
} -result {{startup_dvbe: dvbe_error_pct = 1.01, over 1} {startup_ring: ring_error_pct = 5.01, over 5} {startup_time: settle_us = 20.1, over 20}}

test startup_check-3.6 {each row just past its limit in the first ramp} -body {
    check_log [run_log {1.01 0.1} {5.01 0.1} {20.1 0.5}] $rows
} -result {{startup_dvbe: dvbe_error_pct = 1.01, over 1} {startup_ring: ring_error_pct = 5.01, over 5} {startup_time: settle_us = 20.1, over 20}}

tcltest::cleanupTests
