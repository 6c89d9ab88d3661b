# Corner margin of a ring bench run

source [file join [file dirname [file normalize [info script]]] readout.tcl]

namespace eval ring_margin {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable table [file join $root monitor corner_table.csv]
    variable names {freq_low_mhz freq_high_mhz dvbe_mv}
    variable supplies {freq_low_mhz 1.08 freq_high_mhz 1.32}
}

# Read the bench's figures from its log
# A figure printed twice must carry the same value both times.
proc ring_margin::figures {path} {
    variable names
    if {![file isfile $path]} {
        error "no run log at $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set figures [dict create]
    foreach line $lines {
        if {![regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> name text]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        set value [readout::positive $text "$name in [file tail $path]"]
        if {[dict exists $figures $name] && [dict get $figures $name] != $value} {
            error "$name printed twice with different values in [file tail $path]"
        }
        dict set figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "no line '$name = number' in [file tail $path]"
        }
    }
    return $figures
}

# Judge both supplies against the table and keep the worse margin
proc ring_margin::assess {rows process figures} {
    variable supplies
    set dvbe [dict get $figures dvbe_mv]
    set margins {}
    set reads {}
    foreach {name volts} $supplies {
        set freq [dict get $figures $name]
        lappend margins [readout::margin $rows $dvbe $freq $process]
        lappend reads "[readout::corner $rows $dvbe $freq] at $volts V"
    }
    return [dict create margin [readout::worst $margins] margins $margins reads $reads]
}

# Print the margin line and the read-out line for the run in SIGNOFF_DIR
proc ring_margin::main {} {
    variable table
    foreach name {SIGNOFF_DIR SIGNOFF_PROCESS} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set process $::env(SIGNOFF_PROCESS)
    if {$process ni {tt ss ff}} {
        error "unknown process '$process': tt, ss or ff expected"
    }
    set figures [figures [file join $::env(SIGNOFF_DIR) run.log]]
    set result [assess [readout::load $table] $process $figures]
    puts [format "corner_margin_pct = %.3f" [dict get $result margin]]
    set margins [lmap margin [dict get $result margins] {format %.2f $margin}]
    puts "corner read: [join [dict get $result reads] {, }]; process $process;\
        margins [join $margins { and }] %"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch ring_margin::main message]} {
        puts stderr "ring_margin: $message"
        exit 1
    }
}
