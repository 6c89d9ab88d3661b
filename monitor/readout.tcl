# Monitor corner read-out

namespace eval readout {
    variable header {temp_c dvbe_mv ss_mhz tt_mhz ff_mhz}
    variable processes {ss tt ff}
    variable usage "usage: tclsh monitor/readout.tcl TABLE DVBE_MV FREQ_MHZ"
}

# Accept a plain decimal number only, so Inf, NaN, hex and octal are refused
proc readout::number {text what} {
    set text [string trim $text]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "garbled $what: '$text'"
    }
    return [expr {double($text)}]
}

proc readout::positive {text what} {
    set value [number $text $what]
    if {$value <= 0} {
        error "$what must be positive: '[string trim $text]'"
    }
    return $value
}

# Read a corner table into rows {temp_c dvbe_mv ss_mhz tt_mhz ff_mhz}, coldest first
proc readout::load {path} {
    variable header
    if {![file isfile $path]} {
        error "no corner table at $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    # skip comments and blank lines, then take the header
    set rows {}
    set seen_header 0
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [split $line ,]
        if {!$seen_header} {
            if {[lmap field $fields {string trim $field}] ne $header} {
                error "$path line $number: header must be '[join $header ,]', not '$line'"
            }
            set seen_header 1
            continue
        }
        if {[llength $fields] != 5} {
            error "$path line $number: 5 fields expected, not '$line'"
        }
        set where "$path line $number"
        set row [list [number [lindex $fields 0] "temp_c in $where"]]
        foreach field [lrange $fields 1 end] name [lrange $header 1 end] {
            lappend row [positive $field "$name in $where"]
        }
        lassign $row temp dvbe ss tt ff
        if {!($ss < $tt && $tt < $ff)} {
            error "$where: frequencies must rise from ss to tt to ff, not $ss $tt $ff"
        }
        lappend rows $row
    }
    if {!$seen_header} {
        error "$path: no header"
    }
    if {[llength $rows] < 2} {
        error "$path: at least 2 rows needed, found [llength $rows]"
    }

    # order by temperature; dVBE must then rise, or it could not name a row pair
    set rows [lsort -real -index 0 $rows]
    foreach lower [lrange $rows 0 end-1] upper [lrange $rows 1 end] {
        if {[lindex $lower 0] == [lindex $upper 0]} {
            error "$path: temperature [lindex $lower 0] C appears twice"
        }
        if {[lindex $lower 1] >= [lindex $upper 1]} {
            error "$path: dvbe_mv must rise with temperature, but [lindex $lower 1] at [lindex $lower 0] C\
                is not below [lindex $upper 1] at [lindex $upper 0] C"
        }
    }
    return $rows
}

# Interpolate the three frequencies linearly in dVBE
# Outside the table the end pair is extrapolated, because a corner's dVBE can lie a
# little beyond the tt rows at -40 C and 125 C. The result must still be ordered.
proc readout::frequencies {rows dvbe} {
    set dvbe [positive $dvbe "measured dvbe_mv"]
    set index 1
    while {$index < [llength $rows] - 1 && $dvbe > [lindex $rows $index 1]} {
        incr index
    }
    set lower [lindex $rows $index-1]
    set upper [lindex $rows $index]
    set weight [expr {($dvbe - [lindex $lower 1]) / ([lindex $upper 1] - [lindex $lower 1])}]
    set result {}
    foreach index {2 3 4} {
        set low [lindex $lower $index]
        lappend result [expr {$low + $weight * ([lindex $upper $index] - $low)}]
    }
    lassign $result ss tt ff
    if {!(0 < $ss && $ss < $tt && $tt < $ff)} {
        error "dvbe_mv $dvbe lies too far outside the table: extrapolated frequencies $ss $tt $ff"
    }
    return $result
}

# Return the ss/tt and tt/ff boundaries, geometric means of neighbouring corners
proc readout::boundaries {rows dvbe} {
    lassign [frequencies $rows $dvbe] ss tt ff
    return [list [expr {sqrt($ss * $tt)}] [expr {sqrt($tt * $ff)}]]
}

# Name the corner whose window holds the frequency; a boundary belongs to tt
proc readout::corner {rows dvbe freq} {
    set freq [positive $freq "measured freq_mhz"]
    lassign [boundaries $rows $dvbe] low high
    if {$freq < $low} {
        return ss
    }
    if {$freq > $high} {
        return ff
    }
    return tt
}

# Return the margin in % of the nearest boundary to a wrong corner, negative when misread
proc readout::margin {rows dvbe freq process} {
    set freq [positive $freq "measured freq_mhz"]
    lassign [boundaries $rows $dvbe] low high
    switch -- $process {
        ss {
            return [expr {($low - $freq) / $low * 100}]
        }
        tt {
            return [expr {min(($freq - $low) / $low, ($high - $freq) / $high) * 100}]
        }
        ff {
            return [expr {($freq - $high) / $high * 100}]
        }
    }
    error "unknown process '$process': tt, ss or ff expected"
}

# Return the least of several margins
proc readout::worst {margins} {
    if {[llength $margins] == 0} {
        error "no margin to compare"
    }
    set result [lindex $margins 0]
    foreach margin [lrange $margins 1 end] {
        if {$margin < $result} {
            set result $margin
        }
    }
    return $result
}

# Print the corner for a table, a dVBE and a frequency
proc readout::main {arguments} {
    variable usage
    if {[llength $arguments] != 3} {
        puts stderr $usage
        exit 2
    }
    lassign $arguments path dvbe freq
    if {[catch {corner [load $path] $dvbe $freq} name]} {
        puts stderr "readout: $name"
        exit 1
    }
    puts $name
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    readout::main $argv
}
