# Monitor dVBE theory tests

package require tcltest 2.5
tcltest::configure -verbose {body error pass skip} {*}$argv
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root monitor dvbe_theory.tcl]
set cases [file join $root tests cases]
set work [file join $root build tests dvbe_theory]
source $script
file delete -force $work
file mkdir $work
set serial 0

# Run the script as a child process and give its status, output and error output
proc run {args} {
    lassign [chan pipe] error_read error_write
    set status 0
    if {[catch {exec [info nameofexecutable] $::script {*}$args 2>@ $error_write} out options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            close $error_write
            close $error_read
            return -options $options $out
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $out {} out
    }
    close $error_write
    set errors [read $error_read]
    close $error_read
    list $status $out [string trimright $errors \n]
}

# Sum up a refused run as its status, its output and the number of error lines
proc refusal {args} {
    lassign [run {*}$args] status out errors
    list $status [string length $out] [llength [split $errors \n]] \
        [string match "dvbe_theory: *" $errors]
}

# Read one name = value line, which must appear exactly once
proc field {text name} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^(\S+) = (\S+)\s*$} $line -> key value] && $key eq $name} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] lines for $name"
    }
    set value [lindex $found 0]
    if {![string is double -strict $value]} {
        error "garbled $name: '$value'"
    }
    return $value
}

# Read the max of a locked row
proc row_max {row} {
    set channel [open [file join $::root signoff monitor.limits.toml]]
    set text [read $channel]
    close $channel
    foreach block [lrange [split [string map {\[\[ \x01} $text] \x01] 1 end] {
        if {[regexp "(?m)^name = \"$row\"\\s*$" $block]
                && [regexp {(?m)^max = ([-+0-9.eE]+)\s*$} $block -> high]} {
            return $high
        }
    }
    error "no max for $row in signoff/monitor.limits.toml"
}

# Judge a figure against a row as signoff does, inclusive at the limit
proc judge {row value} {
    expr {$value <= [row_max $row] ? "met" : "failed"}
}

# Build a table from a formula of celsius, every 5 C from -40 to 125
proc table {formula {order rising}} {
    set table {}
    for {set celsius -40} {$celsius <= 125} {incr celsius 5} {
        lappend table [list $celsius [expr $formula]]
    }
    if {$order eq "falling"} {
        set table [lreverse $table]
    }
    return $table
}

# Write a table as a bench log in a number format and give its path
proc write_log {table {format %.12g}} {
    set path [file join $::work table[incr ::serial].log]
    set channel [open $path w]
    puts $channel "error_pct = 0"
    foreach point $table {
        lassign $point celsius dvbe
        puts $channel "dvbe_table [format $format $celsius] [format $format $dvbe]"
    }
    close $channel
    return $path
}

# Give the figures of a formula's table, read back from its log
proc log_figures {formula {order rising} {format %.12g}} {
    dvbe_theory::read_log [write_log [table $formula $order] $format]
}

# Judge one figure of a formula's table in rising and in falling order
proc judged {row name formula} {
    set result {}
    foreach order {rising falling} {
        set value [dict get [log_figures $formula $order] $name]
        lappend result [format %.4f $value] [judge $row $value]
    }
    return $result
}

proc ideal {celsius} {
    dvbe_theory::ideal_mv $celsius
}

proc slope {} {
    dvbe_theory::ideal_slope_mv_per_k
}

# Compare two figures, relative, within a fraction
proc close_to {first second {fraction 0.001}} {
    expr {abs($first - $second) <= $fraction * abs($second) ? "close" : "$first against $second"}
}

puts "dvbe_theory: working folder $work"

# Hand calculation
puts "dvbe_theory: hand calculation"

test hand-1.1 {(kT/q) ln 8 at 27 C is 53.78 mV} -body {
    format %.2f [ideal 27]
} -result 53.78

test hand-1.2 {the command line prints the ideal value at 27 C} -body {
    lassign [run [file join $cases dvbe_valid.txt]] status out
    list $status [format %.2f [field $out ideal_27c_mv]]
} -result {0 53.78}

test hand-1.3 {(k/q) ln 8 is 0.1792 mV/K} -body {
    format %.4f [slope]
} -result 0.1792

test hand-1.4 {the ideal table gives no error and no slope error} -body {
    set figures [log_figures {[ideal $celsius]}]
    list [format %.9f [dict get $figures error_pct]] [format %.9f [dict get $figures slope_error_pct]]
} -result {0.000000000 0.000000000}

test hand-1.5 {no ideal value is given below -40 C} -body {
    ideal -41
} -returnCodes error -result {temperature '-41' is outside -40 to 125 C}

# Error limit
puts "dvbe_theory: error limit of [row_max dvbe_error] %"

test error-1.1 {5.99 % over at -40 C, less elsewhere, meets the limit} -body {
    judged dvbe_error error_pct {[ideal $celsius] + 0.0599 * [ideal -40]}
} -result {5.9900 met 5.9900 met}

test error-1.2 {6.01 % over at -40 C fails the limit} -body {
    judged dvbe_error error_pct {[ideal $celsius] + 0.0601 * [ideal -40]}
} -result {6.0100 failed 6.0100 failed}

test error-1.3 {6.01 % under at -40 C fails the limit} -body {
    judged dvbe_error error_pct {[ideal $celsius] - 0.0601 * [ideal -40]}
} -result {6.0100 failed 6.0100 failed}

test error-1.4 {5.99 % over at 125 C, less elsewhere, meets the limit} -body {
    judged dvbe_error error_pct {[ideal $celsius] * (1 + 0.0599 * ($celsius + 40) / 165.0)}
} -result {5.9900 met 5.9900 met}

test error-1.5 {6.01 % over at 125 C fails the limit} -body {
    judged dvbe_error error_pct {[ideal $celsius] * (1 + 0.0601 * ($celsius + 40) / 165.0)}
} -result {6.0100 failed 6.0100 failed}

# Slope limit
puts "dvbe_theory: slope limit of [row_max slope_error] %"

test slope-1.1 {a slope 1.99 % steep meets the limit} -body {
    judged slope_error slope_error_pct {[ideal 27] + [slope] * 1.0199 * ($celsius - 27)}
} -result {1.9900 met 1.9900 met}

test slope-1.2 {a slope 2.01 % steep fails the limit} -body {
    judged slope_error slope_error_pct {[ideal 27] + [slope] * 1.0201 * ($celsius - 27)}
} -result {2.0100 failed 2.0100 failed}

test slope-1.3 {a slope 2.01 % shallow fails the limit} -body {
    judged slope_error slope_error_pct {[ideal 27] + [slope] * 0.9799 * ($celsius - 27)}
} -result {2.0100 failed 2.0100 failed}

test slope-1.4 {the slope ignores a curvature that is even about the middle} -body {
    set figures [log_figures {[ideal $celsius] + 0.0005 * ($celsius - 42.5) ** 2}]
    format %.6f [dict get $figures slope_error_pct]
} -result 0.000000

# Order of the table
puts "dvbe_theory: order of the table"

foreach {name where formula} {
    cold {-40 C} {[ideal $celsius] + 0.04 * [ideal -40] + 0.001 * sin($celsius)}
    hot {125 C} {[ideal $celsius] * (1 + 0.05 * ($celsius + 40) / 165.0) + 0.001 * cos($celsius)}
    middle {40 C} {[ideal $celsius] * (1 + 0.03 * exp(-((($celsius - 40) / 20.0) ** 2))) * 1.01}
} {
    test order-$name "rising and falling temperatures, worst point at $where, give equal figures" -body {
        set rising [log_figures $formula rising]
        set falling [log_figures $formula falling]
        lmap name {error_pct slope_error_pct} {
            format %.9f [expr {abs([dict get $falling $name] - [dict get $rising $name])}]
        }
    } -result {0.000000000 0.000000000}
}

test order-1.1 {the worst point is found where it is, in both orders} -body {
    set formula {[ideal $celsius] * (1 + 0.03 * exp(-((($celsius - 40) / 20.0) ** 2)))}
    lmap order {rising falling} {
        format %.6f [dict get [log_figures $formula $order] error_pct]
    }
} -result {3.000000 3.000000}

test order-1.2 {ngspice's exponent format reads as the plain one} -body {
    set plain [dvbe_theory::read_log [file join $cases dvbe_valid.txt]]
    set exponent [dvbe_theory::read_log [file join $cases dvbe_exponent.txt]]
    lmap name {error_pct slope_error_pct} {
        close_to [dict get $exponent $name] [dict get $plain $name] 1e-12
    }
} -result {close close}

# Refused tables
puts "dvbe_theory: refused tables"

test refuse-1.1 {swapped ports give a negative table, which is refused} -body {
    dvbe_theory::read_log [write_log [table {-[ideal $celsius] * 1.04}]]
} -returnCodes error -match glob -result {dVBE is -43.4499 mV at -40 C in *, not positive (ports vbe1 and vbe8 swapped?)}

test refuse-1.2 {one dVBE of zero is refused} -body {
    dvbe_theory::read_log [write_log [table {$celsius == 60 ? 0 : [ideal $celsius]}]]
} -returnCodes error -match glob -result {dVBE is 0 mV at 60 C in *}

test refuse-1.3 {swapped ports from the command line: exit 1, one message line} -body {
    refusal [file join $cases dvbe_swapped.txt]
} -result {1 0 1 1}

test refuse-1.4 {a missing file: exit 1, one message line} -body {
    refusal [file join $work no_such.log]
} -result {1 0 1 1}

test refuse-1.5 {a folder in place of the log is refused} -body {
    dvbe_theory::read_log $work
} -returnCodes error -match glob -result {cannot read run log *}

foreach {name message} {
    garbled {garbled table line 4 of *: 'dvbe_table 85 nan'}
    truncated {garbled table line 4 of *: 'dvbe_table 85'}
    no_table {no dvbe_table lines in *}
    two_points {only 2 table points in *, at least 3 needed}
    repeated {temperature 25 C appears twice in the table of *}
    outside {table point at 130 C in * is outside -40 to 125 C}
    narrow {table of * runs from -40 to 100 C, not -40 to 125 C}
} {
    test refuse-$name "the $name case is refused with its reason" -body {
        dvbe_theory::read_log [file join $cases dvbe_$name.txt]
    } -returnCodes error -match glob -result $message

    test refuse-$name-command "the $name case from the command line: exit 1, one message line" -body {
        refusal [file join $cases dvbe_$name.txt]
    } -result {1 0 1 1}
}

test refuse-1.6 {a line that merely starts with dvbe_table is refused} -body {
    set path [write_log [table {[ideal $celsius]}]]
    set channel [open $path a]
    puts $channel "dvbe_table_end"
    close $channel
    dvbe_theory::read_log $path
} -returnCodes error -match glob -result {garbled table line 36 of *: 'dvbe_table_end'}

test order-1.3 {numbers with a leading zero read as decimal} -body {
    set path [file join $work leading_zero.log]
    set channel [open $path w]
    puts $channel "dvbe_table -40 42.3565\ndvbe_table 010 051.8796\ndvbe_table 125 74.3879"
    close $channel
    set decimal [dvbe_theory::figures {{-40 42.3565} {10 51.8796} {125 74.3879}}]
    lassign [run $path] status out errors
    list $status [close_to [field $out slope_error_pct] [dict get $decimal slope_error_pct] 1e-5] $errors
} -result {0 close {}}

test refuse-1.7 {no run log named: exit 2 with the usage} -body {
    lassign [run] status out errors
    list $status $errors
} -result {2 {usage: tclsh monitor/dvbe_theory.tcl RUN_LOG}}

test refuse-1.8 {the four good points are taken, so each refused case fails for its own reason} -body {
    lassign [run [file join $cases dvbe_valid.txt]] status out errors
    list $status [field $out points] $errors
} -result {0 4 {}}

# Bench against the script
puts "dvbe_theory: dvbe bench at tt against the script"

test bench-1.1 {signoff runs the dvbe bench at tt and leaves a fresh run log} -body {
    unset -nocomplain bench_log bench_text script_out
    if {[auto_execok signoff] eq ""} {
        error "signoff is not on PATH"
    }
    set here [pwd]
    cd $root
    set start [clock seconds]
    try {
        set status [catch {exec signoff sim signoff/monitor.toml dvbe --corner tt --schematic 2>@1} output]
    } finally {
        cd $here
    }
    if {$status} {
        error "signoff failed: [lindex [split [string trim $output] \n] end]"
    }
    set folder build/signoff/monitor.sim.dvbe/spec
    regexp {runs in (\S+)} $output -> folder
    set bench_log [file join $root $folder dvbe tt run.log]
    if {![file isfile $bench_log]} {
        error "no run log at $bench_log"
    }
    expr {[file mtime $bench_log] >= $start - 1 ? "fresh" : "older than the run"}
} -result fresh

test bench-1.2 {the bench's error_pct and the script's agree within 0.1 %} -body {
    set channel [open $bench_log]
    set bench_text [read $channel]
    close $channel
    lassign [run $bench_log] status script_out errors
    if {$status} {
        error "dvbe_theory exit $status: $errors"
    }
    puts "dvbe_theory: bench error_pct [field $bench_text error_pct], script [field $script_out error_pct]"
    close_to [field $script_out error_pct] [field $bench_text error_pct]
} -result close

test bench-1.3 {the bench's slope_error_pct and the script's agree within 0.1 %} -body {
    puts "dvbe_theory: bench slope_error_pct [field $bench_text slope_error_pct], script [field $script_out slope_error_pct]"
    close_to [field $script_out slope_error_pct] [field $bench_text slope_error_pct]
} -result close

test bench-1.4 {the bench's table runs from -40 to 125 C in 5 C steps} -body {
    field $script_out points
} -result 34

tcltest::cleanupTests
