# Monitor corner table generator

source [file join [file dirname [file normalize [info script]]] readout.tcl]

namespace eval corner_table {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable output monitor/corner_table.csv
    variable corners {ss ss_cold tt tt ff ff_cold}
    variable supply 1.2
    variable temps {-40 -25 -10 5 20 35 50 65 80 95 110 125}
    variable command [list signoff sim signoff/monitor.toml ring_table \
        --corner tt,ss_cold,ff_cold --schematic --at vdd=$supply \
        --at temp=[join $temps ,] -j 3 --out build/corner_table]
}

# Run a command in the project and return its trimmed output
proc corner_table::query {args} {
    if {[catch {exec {*}$args 2>@1} output]} {
        error "[join $args] failed: $output"
    }
    return [string trim $output]
}

# Describe the source tree and the tool for the table's first line
proc corner_table::provenance {} {
    variable command
    set commit [query git rev-parse HEAD]
    set state clean
    if {[query git status --porcelain] ne ""} {
        set state dirty
    }
    set version [query signoff --version]
    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    return "# monitor/corner_table.tcl wrote this from '[join $command]'\
        at commit $commit (tree $state), $date, $version"
}

# Collect dvbe_mv and freq_mhz of every corner and temperature from signoff's lines
proc corner_table::collect {output} {
    variable corners
    variable supply
    variable temps
    set corner_names [dict values $corners]
    set figures [dict create]
    foreach line [split $output \n] {
        if {![regexp {^ring_table (\S+) ([^:]*): (.*)$} $line -> corner where values]} {
            continue
        }
        if {$corner ni $corner_names} {
            error "unexpected corner in '$line'"
        }
        set settings [dict create]
        foreach pair [split $where] {
            if {![regexp {^(\w+)=(\S+)$} $pair -> name value]} {
                error "unread setting '$pair' in '$line'"
            }
            dict set settings $name [readout::number $value "$name in '$line'"]
        }
        if {![dict exists $settings temp] || ![dict exists $settings vdd]} {
            error "no temp and vdd in '$line'"
        }
        if {[dict get $settings vdd] != $supply} {
            error "run at [dict get $settings vdd] V, not $supply V: '$line'"
        }
        set key [list $corner [dict get $settings temp]]
        if {[dict exists $figures $key]} {
            error "$corner at [dict get $settings temp] C reported twice"
        }
        set found [dict create]
        foreach pair [split $values ,] {
            if {[regexp {^\s*(dvbe_mv|freq_mhz)=(.*)$} $pair -> name value]} {
                dict set found $name [readout::positive $value "$name of $corner at [dict get $settings temp] C"]
            }
        }
        foreach name {dvbe_mv freq_mhz} {
            if {![dict exists $found $name]} {
                error "no $name for $corner at [dict get $settings temp] C: '$line'"
            }
        }
        dict set figures $key $found
    }
    foreach corner $corner_names {
        foreach temp $temps {
            if {![dict exists $figures [list $corner [expr {double($temp)}]]]} {
                error "signoff gave no figures for $corner at $temp C"
            }
        }
    }
    return $figures
}

# Write the table, coldest row first
# Every process's dVBE must rise with temperature, which shows that each run took its own.
proc corner_table::write {figures title path} {
    variable corners
    variable temps
    set lines [list $title temp_c,dvbe_mv,ss_mhz,tt_mhz,ff_mhz]
    set previous [dict create]
    foreach temp $temps {
        set row [list $temp]
        set dvbe [dict get $figures [list tt [expr {double($temp)}]] dvbe_mv]
        lappend row [format %.5g $dvbe]
        foreach {process corner} $corners {
            set found [dict get $figures [list $corner [expr {double($temp)}]]]
            if {[dict exists $previous $corner] && [dict get $found dvbe_mv] <= [dict get $previous $corner]} {
                error "dVBE of $corner does not rise at $temp C: the temperature may not have been applied"
            }
            dict set previous $corner [dict get $found dvbe_mv]
            set freq($process) [dict get $found freq_mhz]
        }
        foreach process {ss tt ff} {
            lappend row [format %.5g $freq($process)]
        }
        puts "corner_table: [join $row {  }]"
        lappend lines [join $row ,]
    }

    # check the new table with the read-out before it replaces the old one
    set draft $path.new
    set channel [open $draft w]
    puts $channel [join $lines \n]
    close $channel
    if {[catch {readout::load $draft} message]} {
        error "the new table fails the read-out's checks: $message (kept at $draft)"
    }
    file rename -force $draft $path
}

proc corner_table::main {} {
    variable root
    variable command
    variable output
    cd $root
    set started [clock milliseconds]
    set title [provenance]
    puts "corner_table: [join $command]"
    set status [catch {exec {*}$command 2>@1} text]
    puts $text
    if {$status} {
        error "signoff sim failed"
    }
    write [collect $text] $title $output
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts "corner_table: wrote $output in [format %.0f $seconds] s"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch corner_table::main message]} {
        puts stderr "corner_table: $message"
        exit 1
    }
}
