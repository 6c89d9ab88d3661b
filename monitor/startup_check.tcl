# Monitor start-up check

# Signoff judges no own row of a cell without a layout, so the start-up rows of
# signoff/monitor.toml stay stretch rows and no fault can be judged on them. This check runs the
# startup bench with signoff sim and holds every ramp to those rows' limits. It is the command of
# the fault startup_removed until the monitor has a layout (issue 17).

source [file join [file dirname [file normalize [info script]]] .. checks text.tcl]

# Read the figure and the max of one spec row
proc row_limit {text row} {
    foreach table [tables $text] {
        if {![regexp {^spec\]\]} $table] || ![regexp "\nname = \"$row\"\n" $table]} {
            continue
        }
        if {![regexp {(?n)^figure = "startup\.([a-z_]+)"$} $table -> figure]} {
            error "row $row has no figure of the startup bench"
        }
        if {![regexp {(?n)^max = (.*)$} $table -> value]} {
            error "row $row has no max"
        }
        set value [string trim $value]
        if {![is_number $value]} {
            error "row $row has a max \"$value\" that is not a number"
        }
        return [list $figure $value]
    }
    error "no row $row"
}

# Read every value of one figure from a run log, one for each ramp
proc log_values {text figure ramps} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error} $line]} {
            error "the run reported: [string trim $line]"
        }
        if {[regexp "^$figure = (.*)\$" $line -> value]} {
            set value [string trim $value]
            if {![is_number $value]} {
                error "garbled $figure \"$value\""
            }
            lappend values $value
        }
    }
    if {[llength $values] != $ramps} {
        error "[llength $values] $figure lines, expected $ramps"
    }
    return $values
}

# Count the ramps of a run from all-zero nodes, one dvbe_mv line each
proc ramp_count {text} {
    set count [llength [regexp -all -inline -line {^dvbe_mv = } $text]]
    if {!$count} {
        error "no ramp in the run log"
    }
    return $count
}

# Name each value over its limit, the greatest first
proc misses {values limit} {
    set over {}
    foreach value [lsort -real -decreasing $values] {
        if {$value > $limit} {
            lappend over $value
        }
    }
    return $over
}

# Check one corner's run log against the rows, and return the lines of each miss
proc check_log {text rows} {
    set ramps [ramp_count $text]
    set found {}
    foreach {row figure limit} $rows {
        set values [log_values $text $figure $ramps]
        foreach value [misses $values $limit] {
            lappend found "$row: $figure = $value, over $limit"
        }
    }
    return $found
}

proc main {corners} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    cd $root
    set config [read_text signoff/monitor.toml]
    set rows {}
    foreach row {startup_dvbe startup_ring startup_time} {
        lassign [row_limit $config $row] figure limit
        lappend rows $row $figure $limit
    }

    # Run the bench on the schematic
    set out build/startup_check
    puts "startup check: signoff sim startup at $corners"
    set status [catch {exec signoff sim signoff/monitor.toml startup --schematic \
        --corner [join $corners ,] --out $out 2>@1} output]
    if {$status && ![string match "*CHILDSTATUS*" $::errorCode]} {
        error "signoff sim did not run: $output"
    }

    # Hold every ramp at every corner to the rows
    set failed 0
    foreach corner $corners {
        set log [file join $out spec startup $corner run.log]
        if {[catch {check_log [read_text $log] $rows} found]} {
            puts "startup check: $corner: $found"
            incr failed
            continue
        }
        foreach line $found {
            puts "startup check: $corner: $line"
        }
        if {[llength $found]} {
            incr failed
        } else {
            puts "startup check: $corner: every ramp within the start-up rows"
        }
    }
    if {$failed} {
        puts "startup check: start-up failed at $failed of [llength $corners] corners"
        exit 1
    }
    puts "startup check: passed at [llength $corners] corners"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![llength $argv]} {
        puts "usage: tclsh monitor/startup_check.tcl CORNER ..."
        exit 2
    }
    if {[catch {main $argv} message]} {
        puts "startup check: $message"
        puts "startup check: start-up failed"
        exit 1
    }
}
