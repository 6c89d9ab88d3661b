# danlay shared helpers

namespace eval danlay {
    variable messages {}
    variable pcell_script [file join [file dirname [file normalize [info script]]] pcell.py]
}

# Parse options against a spec of {name default check ...}
proc danlay::options {generator spec arguments} {
    if {[llength $arguments] % 2} {
        error "$generator: options come in pairs, got '[lrange $arguments end end]' without a value"
    }
    set values [dict create]
    foreach {name default check} $spec {
        dict set values $name $default
    }
    foreach {option value} $arguments {
        set name [string range $option 1 end]
        if {[string index $option 0] ne "-" || ![dict exists $values $name]} {
            set known [join [lmap {name default check} $spec {string cat - $name}] ", "]
            error "$generator: unknown option '$option' (known: $known)"
        }
        dict set values $name $value
    }
    foreach {name default check} $spec {
        danlay::check_value $generator $name [dict get $values $name] {*}$check
    }
    return $values
}

# Check one value against a kind and range
proc danlay::check_value {generator name value kind {low ""} {high ""}} {
    switch -- $kind {
        int {
            if {![regexp {^[-+]?[0-9]+$} $value]} {
                error "$generator: -$name must be a whole number from $low to $high, got '$value'"
            }
        }
        number {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                error "$generator: -$name must be a number from $low to $high, got '$value'"
            }
        }
        bool {
            if {$value ni {0 1}} {
                error "$generator: -$name must be 0 or 1, got '$value'"
            }
            return
        }
        name {
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
                error "$generator: -$name must be a net name of letters, digits and underscores, got '$value'"
            }
            return
        }
        any {
            return
        }
    }
    if {($low ne "" && $value < $low) || ($high ne "" && $value > $high)} {
        error "$generator: -$name must be from $low to $high, got '$value'"
    }
}

# Check that a length in um lies on a grid given in nm
proc danlay::check_grid {generator what value {grid_nm 5}} {
    set nm [expr {$value * 1000.0}]
    if {abs($nm - round($nm / $grid_nm) * $grid_nm) > 1e-6} {
        error "$generator: $what must lie on the $grid_nm nm grid, got $value um"
    }
}

# Round a length in um to the 5 nm grid
proc danlay::snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# Paint a rectangle given in um
proc danlay::rect {layer x1 y1 x2 y2} {
    box values [danlay::snap $x1]um [danlay::snap $y1]um [danlay::snap $x2]um [danlay::snap $y2]um
    paint $layer
}

# Place a port label on a metal rectangle
proc danlay::pin {name layer x1 y1 x2 y2 index} {
    box values [danlay::snap $x1]um [danlay::snap $y1]um [danlay::snap $x2]um [danlay::snap $y2]um
    label $name c $layer
    port make $index
}

# Stack vias from metal1 up to metal5 at a centre point
# The centre is snapped first, because a centre on 2.5 nm with each edge snapped
# alone can leave a cut 5 nm short, and Magic then writes no cut at all. A via
# area of 0.2 um holds one cut; 1.02 um holds three by three.
proc danlay::via_stack {x y {from 1} {to 5} {size 0.2}} {
    set x [danlay::snap $x]
    set y [danlay::snap $y]
    set cut [expr {$size / 2.0}]
    set pad [expr {$cut + 0.1}]
    for {set level $from} {$level < $to} {incr level} {
        danlay::rect m$level [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        danlay::rect m[expr {$level + 1}] [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        danlay::rect via$level [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
    }
}

# Refuse cell names that are in memory already
proc danlay::check_free {generator args} {
    foreach cell $args {
        if {$cell in [cellname list allcells]} {
            error "$generator: cell $cell exists already, so it would be drawn over"
        }
    }
}

# Start a new, empty cell and make it the edit cell
# The cell is created before it is loaded, because a bare load reads any
# CELL.mag left in the folder by an earlier run and the new shapes land on top.
proc danlay::new_cell {cell generator} {
    danlay::check_free $generator $cell
    cellname create $cell
    load $cell -quiet
    box values 0 0 0 0
}

# Draw a kit device and return its cell name
# Any line the kit generator prints counts as an error, because it replaces
# an illegal parameter by a legal one and only says so.
proc danlay::device {generator device parameters} {
    variable messages
    set messages {}
    if {"danlay_scratch" ni [cellname list allcells]} {
        cellname create danlay_scratch
    }
    load danlay_scratch -quiet
    rename ::puts ::danlay::_puts
    proc ::puts {args} {
        lappend ::danlay::messages [lindex $args end]
    }
    box values 0 0 0 0
    set failed [catch {magic::gencell sg13g2::$device danlay_scratch {*}$parameters} result]
    rename ::puts {}
    rename ::danlay::_puts ::puts
    if {$failed} {
        error "$generator: the kit generator for $device failed: $result"
    }
    if {[llength $messages]} {
        catch {
            set name [instance list celldef danlay_scratch]
            select cell danlay_scratch
            delete
            cellname delete $name
        }
        error "$generator: the kit generator for $device printed '[string trim [lindex $messages 0]]'"
    }
    set name [instance list celldef danlay_scratch]
    select cell danlay_scratch
    delete
    select clear
    return $name
}

# Place a cell with its origin at a point in um
proc danlay::place {cell instance x y} {
    box values [danlay::snap $x]um [danlay::snap $y]um [danlay::snap $x]um [danlay::snap $y]um
    getcell $cell child 0 0 parent [danlay::snap $x]um [danlay::snap $y]um
    identify $instance
    select clear
}

# Return the bounding box of a cell
proc danlay::bounds {cell} {
    load $cell
    select top cell
    return [box values]
}

# Read the labels of a cell as name and box, the first of each name
proc danlay::labels {cell} {
    load $cell
    select top cell
    select area labels
    set found [dict create]
    foreach text [setlabel text] box [setlabel box] {
        if {![dict exists $found $text]} {
            dict set found $text $box
        }
    }
    select clear
    return $found
}

# Prepare build folders for a layout script and return the GDS folder
# The seed is fixed so that the kit generator's cell names, and so the GDS, repeat.
proc danlay::workspace {root} {
    random seed 1
    set output [file join $root build gds]
    file mkdir $output [file join $root build mag]
    cd [file join $root build mag]
    return $output
}

# Write a drawn cell as GDS
proc danlay::write_gds {cell output} {
    load $cell
    gds write [file join $output $cell.gds]
}

# Draw a device through the kit's KLayout PCell and read it into Magic
# The script runs on every call, so a broken Python set-up shows at once and not
# only in a fresh session. The cell is read once a session and keeps its GDS
# layers (readonly), because Magic's own npn13G2 and rppd fail the kit's decks.
proc danlay::kit_pcell {generator cell device marker parameters} {
    variable pcell_script
    global env

    if {![info exists env(PYTHON_EXE)] || $env(PYTHON_EXE) eq ""} {
        error "$generator: PYTHON_EXE is not set, so the $device PCell cannot be drawn"
    }
    set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]
    set output [file join [pwd] $cell.gds]
    set scratch [file join [pwd] ${cell}_scratch]
    file delete -force $scratch
    file mkdir $scratch
    set draft [file join $scratch $cell.gds]

    # run the PCell script with its own temporary folder
    # The kit's PCell library writes preprocessed modules under TMPDIR with fixed
    # names, so runs sharing /tmp could read each other's files.
    set failed [catch {
        exec env KLAYOUT_PATH=$kit TMPDIR=$scratch PYTHONDONTWRITEBYTECODE=1 \
            $env(PYTHON_EXE) $pcell_script $draft $cell $device $marker {*}$parameters
    } reply]
    set lines [split [string trim $reply] \n]
    if {$failed} {
        set reason [string trim [lindex $lines end]]
    } elseif {$reply eq ""} {
        set reason "it printed nothing"
    } elseif {$reply ne "pcell.py: wrote $cell to $draft"} {
        set reason "it printed '[string trim [lindex $lines 0]]'"
    } elseif {![file exists $draft]} {
        set reason "it wrote no GDS"
    }
    if {[info exists reason]} {
        file delete -force $scratch
        error "$generator: the $device PCell script failed: $reason"
    }

    # read it once a session, keeping its layers
    if {$cell ni [cellname list allcells]} {
        file rename -force $draft $output
        set readonly [gds readonly]
        gds readonly true
        set status [catch {gds read $output} message]
        gds readonly $readonly
        if {$status || $cell ni [cellname list allcells]} {
            file delete -force $output $scratch
            error "$generator: Magic could not read $output: $message"
        }
    }
    file delete -force $scratch
    return $cell
}
