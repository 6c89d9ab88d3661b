# TTD output shorted to vdd

package require tcltest 2.5
tcltest::configure -verbose {body error pass skip} {*}$argv
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
set limits [file join $root signoff ttd.limits.toml]
set work [file join $root build tests out_short]
file delete -force $work
file mkdir $work
set env(OMP_NUM_THREADS) 1
source [file join $root checks text.tcl]

# signoff refuses to extract the layout of the fault output_shorted_to_vdd, because its Metal4
# strap joins the ports out and vdd, so spec:supply_current gives no value under it. This check
# stands in. It joins out to vdd inside the ttd subcircuit of a copied schematic and runs the op
# bench on it with signoff sim at every corner of the locked table.
#
# The op bench holds out at vcm through 20 ohm from an ideal source. With out joined to vdd the
# hold carries (vdd - vcm) / 20 ohm, 32 to 52 mA over the corners as this test prints them, and
# that is nearly all of idd_ma. The cell's own share rises by 0.1 to 0.3 mA, because M2 then has
# vdd on its drain while M8 stops, but it stays under the limit. The next stage (the TIA of the
# next release) holds its input at vcm through its own loop and sinks only what its output stage
# can, so with it in place of the hold the short need not lift the supply current over the
# limit. The hold, not the cell, makes this fault visible in supply_current.

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Read one bound of a spec row
proc row_bound {text row bound} {
    foreach table [tables $text] {
        if {[regexp {^spec\]\]} $table] && [regexp "\nname = \"$row\"\n" $table]} {
            if {![regexp "(?n)^$bound = (.*)\$" $table -> value]} {
                error "row $row has no $bound"
            }
            set value [string trim $value]
            if {![is_number $value]} {
                error "row $row has a $bound \"$value\" that is not a number"
            }
            return $value
        }
    }
    error "no row $row"
}

# Read the names of the corners
proc corner_names {text} {
    set names {}
    foreach table [tables $text] {
        if {[regexp {^corner\]\]} $table]} {
            if {![regexp {\nname = "([^"]+)"} $table -> name]} {
                error "a corner has no name"
            }
            lappend names $name
        }
    }
    if {![llength $names]} {
        error "no corners"
    }
    return $names
}

# Read every "NAME = VALUE" line of an ngspice log, exactly count of them
proc log_figures {text name count} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error} $line]} {
            error "ngspice reported: [string trim $line]"
        }
        if {[regexp "^$name = (.*)\$" $line -> value]} {
            set value [string trim $value]
            if {![is_number $value]} {
                error "garbled $name \"$value\""
            }
            lappend values $value
        }
    }
    if {[llength $values] != $count} {
        error "[llength $values] $name lines, expected $count"
    }
    return $values
}

proc least {values} {
    tcl::mathfunc::min {*}$values
}

proc greatest {values} {
    tcl::mathfunc::max {*}$values
}

# Join out to vdd inside the ttd subcircuit
# A 0 V source stands for the strap. The 0.4 um Metal4 strap has 88 mohm per square, and it would
# take hundreds of ohms in series with the 20 ohm hold to bring idd_ma under the limit.
proc strap_netlist {text} {
    set start [string first "\n.subckt ttd " "\n$text"]
    if {$start < 0} {
        error "no .subckt ttd"
    }
    set end [string first "\n.ends" $text $start]
    if {$end < 0} {
        error "no .ends after .subckt ttd"
    }
    set header "* written by tests/out_short.test: ttd/ttd.spice with out joined to vdd\n"
    return "$header[string range $text 0 $end]vstrap out vdd 0[string range $text $end end]"
}

# Print the current of the output hold after each idd_ma of the op bench
proc hold_deck {text} {
    if {![regexp {(?n)^rhold hold out (\S+)\s*$} $text -> ohms] || ![is_number $ohms]} {
        error "no rhold line with a value"
    }
    set idd {echo "idd_ma = $&idd"}
    set lines {}
    foreach line [split $text \n] {
        lappend lines $line
        if {[string trim $line] eq $idd} {
            lappend lines "let ihold = (v(out) - v(hold)) / $ohms * 1e3" {echo "hold_ma = $&ihold"}
        }
    }
    if {[lsearch -exact $lines {echo "hold_ma = $&ihold"}] < 0} {
        error "no idd_ma line"
    }
    set title "[lindex $lines 0] (written by tests/out_short.test with the hold current)"
    join [lreplace $lines 0 0 $title] \n
}

# Copy the configuration, the cells and the op bench into a project of its own
proc make_tree {name strap} {
    set tree [file join $::work $name]
    file mkdir [file join $tree signoff]
    foreach file {ttd.toml ttd.limits.toml} {
        file copy [file join $::root signoff $file] [file join $tree signoff]
    }
    file copy [file join $::root ttd] $tree
    set netlist [file join $tree ttd ttd.spice]
    if {$strap} {
        write_text $netlist [strap_netlist [read_text $netlist]]
    }
    set deck [file join $tree ttd benches op.sp]
    write_text $deck [hold_deck [read_text $deck]]
    return $tree
}

# Run the op bench at one corner and return its idd_ma and hold_ma figures
proc run_corner {tree corner} {
    set count [llength [regexp -all -inline -line {^echo "idd_ma = } \
        [read_text [file join $::root ttd benches op.sp]]]]
    if {!$count} {
        error "the op bench prints no idd_ma"
    }
    cd $tree
    set status [catch {exec signoff sim signoff/ttd.toml op --corner $corner --schematic 2>@1} \
        output options]
    cd $::root
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS" || [lindex $code 2] != 1} {
            error "signoff sim failed at $corner: $output"
        }
    }
    if {![regexp {row supply_current, (?:met|missed) on the schematic: (\S+) mA} $output -> judged]} {
        error "signoff sim gave no supply current at $corner: $output"
    }
    set log [file join $tree build signoff ttd.sim.op spec op $corner run.log]
    set text [read_text $log]
    set idd [log_figures $text idd_ma $count]
    set hold [log_figures $text hold_ma $count]
    if {abs($judged - [greatest $idd]) > 1e-4 * abs($judged)} {
        error "signoff sim judged $judged mA at $corner, the log holds $idd"
    }
    set cell {}
    foreach supply $idd output $hold {
        lappend cell [format %.4g [expr {$supply - $output}]]
    }
    puts "out_short: [file tail $tree] at $corner: idd_ma $idd, hold_ma $hold, cell alone $cell"
    return [list $idd $hold]
}

puts "out_short: reading the limit and the corners"
set limit [row_bound [read_text $limits] supply_current max]
set corners [corner_names [read_text $limits]]
puts "out_short: supply_current at most $limit mA at $corners"

# Limit and corners
test out_short-1.1 {limit of supply_current from the locked table} -body {
    row_bound [read_text $limits] supply_current max
} -result 1.5

test out_short-1.2 {five corners in the locked table} -body {
    llength $corners
} -result 5

test out_short-1.3 {a missing limits file fails} -body {
    row_bound [read_text [file join $work nolimits.toml]] supply_current max
} -returnCodes error -match glob -result {couldn't open *nolimits.toml*}

test out_short-1.4 {a missing row fails} -body {
    row_bound "\[\[spec\]\]\nname = \"gain\"\nmin = -1\n" supply_current max
} -returnCodes error -result {no row supply_current}

test out_short-1.5 {a row without max fails} -body {
    row_bound "\[\[spec\]\]\nname = \"supply_current\"\nfigure = \"op.idd_ma\"\n" supply_current max
} -returnCodes error -result {row supply_current has no max}

test out_short-1.6 {a garbled max fails} -body {
    row_bound "\[\[spec\]\]\nname = \"supply_current\"\nmax = 1.5 mA\n" supply_current max
} -returnCodes error -result {row supply_current has a max "1.5 mA" that is not a number}

test out_short-1.7 {a table without corners fails} -body {
    corner_names "kind = \"analog\"\n\[\[spec\]\]\nname = \"gain\"\n"
} -returnCodes error -result {no corners}

# Figures of a log
test out_short-2.1 {both idd_ma lines are read} -body {
    log_figures "idd_ma = 42.515\nhold_ma = 42.1\nidd_ma = 42.6\n" idd_ma 2
} -result {42.515 42.6}

test out_short-2.2 {a missing figure fails} -body {
    log_figures "iref_ua = 6.5\n" idd_ma 2
} -returnCodes error -result {0 idd_ma lines, expected 2}

test out_short-2.3 {one figure of two fails} -body {
    log_figures "idd_ma = 42.515\n" idd_ma 2
} -returnCodes error -result {1 idd_ma lines, expected 2}

test out_short-2.4 {a garbled figure fails} -body {
    log_figures "idd_ma = 42.515\nidd_ma = nan\n" idd_ma 2
} -returnCodes error -result {garbled idd_ma "nan"}

test out_short-2.5 {an ngspice error fails} -body {
    log_figures "idd_ma = 42.515\nidd_ma = 42.515\nERROR: fatal error in ngspice, exit(1)\n" idd_ma 2
} -returnCodes error -result {ngspice reported: ERROR: fatal error in ngspice, exit(1)}

# Worst of the codes
test out_short-3.1 {a figure just past the limit exceeds it} -body {
    set past [expr {$limit * 1.001}]
    expr {[least [list $past $past]] > $limit}
} -result 1

test out_short-3.2 {a figure at the limit does not exceed it} -body {
    expr {[least [list $limit $limit]] > $limit}
} -result 0

test out_short-3.3 {the lesser code decides, first or last} -body {
    set high [expr {$limit * 20}]
    set past [expr {$limit * 1.001}]
    set short [expr {$limit * 0.999}]
    list [expr {[least [list $high $short]] > $limit}] [expr {[least [list $short $high]] > $limit}] \
        [expr {[least [list $high $past]] > $limit}] [expr {[least [list $past $high]] > $limit}]
} -result {0 0 1 1}

test out_short-3.4 {the greater code decides, first or last} -body {
    set past [expr {$limit * 1.001}]
    set low [expr {$limit * 0.5}]
    list [expr {[greatest [list $low $past]] <= $limit}] [expr {[greatest [list $past $low]] <= $limit}] \
        [expr {[greatest [list $low $limit]] <= $limit}] [expr {[greatest [list $limit $low]] <= $limit}]
} -result {0 0 1 1}

# Copies of the netlist and the deck
test out_short-4.1 {the strap is one line more in the ttd subcircuit} -body {
    set netlist [read_text [file join $root ttd ttd.spice]]
    set lines [split [strap_netlist $netlist] \n]
    set at [lsearch -exact $lines {vstrap out vdd 0}]
    list [string match "* written by tests/out_short.test*" [lindex $lines 0]] \
        [expr {[join [lreplace $lines $at $at] \n] eq "[lindex $lines 0]\n$netlist"}] \
        [lindex $lines [expr {$at + 1}]] \
        [lsearch -exact [lrange $lines 0 $at] ".subckt ttd in out vcm b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 vdd vss"]
} -match glob -result {1 1 .ends [1-9]*}

test out_short-4.2 {a netlist without the ttd subcircuit fails} -body {
    strap_netlist ".subckt ttd_bias vdd vss pb\n.ends\n"
} -returnCodes error -result {no .subckt ttd}

test out_short-4.3 {the deck is the op bench with two lines more after each idd_ma} -body {
    set bench [read_text [file join $root ttd benches op.sp]]
    set lines [split [hold_deck $bench] \n]
    set kept [lsearch -all -inline -not -regexp [lrange $lines 1 end] {ihold}]
    list [expr {[join $kept \n] eq [join [lrange [split $bench \n] 1 end] \n]}] \
        [llength [lsearch -all $lines {echo "hold_ma = $&ihold"}]] \
        [lsearch -inline $lines {let ihold*}]
} -result {1 2 {let ihold = (v(out) - v(hold)) / 20 * 1e3}}

test out_short-4.4 {a deck without the hold resistor fails} -body {
    hold_deck "TTD\nop\necho \"idd_ma = \$&idd\"\n"
} -returnCodes error -result {no rhold line with a value}

# Failed runs
test out_short-5.1 {a simulation that fails makes the run fail} -body {
    set tree [make_tree broken 1]
    set netlist [file join $tree ttd ttd.spice]
    write_text $netlist [string map {"vstrap out vdd 0" "rstrap out vdd {nosuch}"} [read_text $netlist]]
    puts "out_short: running a broken netlist at tt"
    run_corner $tree tt
} -returnCodes error -match glob -result {signoff sim gave no supply current at tt:*}

test out_short-5.2 {a copied project without its limits file fails} -body {
    set tree [make_tree nolimits 1]
    file delete [file join $tree signoff ttd.limits.toml]
    puts "out_short: running without the limits file at tt"
    run_corner $tree tt
} -returnCodes error -match glob -result {signoff sim failed at tt:*}

# Fault and control at every corner
set strap [make_tree strap 1]
set control [make_tree control 0]
set index 0
foreach corner $corners {
    incr index
    test out_short-6.$index "out joined to vdd exceeds the limit at $corner" -body {
        lassign [run_corner $strap $corner] idd hold
        expr {[least $idd] > $limit}
    } -result 1

    test out_short-7.$index "without the strap the limit is met at $corner" -body {
        lassign [run_corner $control $corner] idd hold
        expr {[greatest $idd] <= $limit}
    } -result 1
}

tcltest::cleanupTests
