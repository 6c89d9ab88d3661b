# Monitor dVBE against theory

namespace eval dvbe_theory {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable ratio 8
    variable coldest -40
    variable hottest 125

    # Temperatures closer than this are one temperature, and the ends of the
    # span may be missed by this much, because ngspice rounds what it echoes.
    variable resolution 1e-3

    variable number {^[-+]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable usage "usage: tclsh monitor/dvbe_theory.tcl RUN_LOG"
}

# Stop on input that can't be judged
proc dvbe_theory::refuse {message} {
    return -code error -errorcode {DVBE_THEORY INPUT} $message
}

# Give (k/q) ln 8 in mV/K
proc dvbe_theory::ideal_slope_mv_per_k {} {
    variable boltzmann
    variable charge
    variable ratio
    expr {$boltzmann / $charge * log($ratio) * 1000.0}
}

# Give (kT/q) ln 8 in mV at a temperature in C
proc dvbe_theory::ideal_mv {celsius} {
    variable coldest
    variable hottest
    variable resolution
    if {![string is double -strict $celsius]
            || $celsius < $coldest - $resolution || $celsius > $hottest + $resolution} {
        dvbe_theory::refuse "temperature '$celsius' is outside $coldest to $hottest C"
    }
    expr {[dvbe_theory::ideal_slope_mv_per_k] * ($celsius + 273.15)}
}

# Read the dvbe_table lines of a bench's output as a list of temperature and dVBE pairs
# Every line that starts with dvbe_table is a table line, so a truncated or
# misspelt one is refused rather than passed over.
proc dvbe_theory::parse {text {source "the log"}} {
    variable number
    set table {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {![string match dvbe_table* $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3 || [lindex $fields 0] ne "dvbe_table"
                || ![regexp $number [lindex $fields 1]] || ![regexp $number [lindex $fields 2]]} {
            dvbe_theory::refuse "garbled table line $line_number of $source: '$line'"
        }
        # read as decimal, because expr takes a leading zero for octal
        lappend table [list [scan [lindex $fields 1] %g] [scan [lindex $fields 2] %g]]
    }
    return $table
}

# Check a table against the bench's sweep
proc dvbe_theory::check {table {source "the log"}} {
    variable coldest
    variable hottest
    variable resolution

    # count the points
    if {[llength $table] == 0} {
        dvbe_theory::refuse "no dvbe_table lines in $source"
    }
    if {[llength $table] < 3} {
        dvbe_theory::refuse "only [llength $table] table points in $source, at least 3 needed"
    }

    # check each point
    foreach point $table {
        lassign $point celsius dvbe
        if {$celsius < $coldest - $resolution || $celsius > $hottest + $resolution} {
            dvbe_theory::refuse "table point at [format %g $celsius] C in $source is outside $coldest to $hottest C"
        }
        if {$dvbe <= 0} {
            dvbe_theory::refuse "dVBE is [format %g $dvbe] mV at [format %g $celsius] C in $source, not positive (ports vbe1 and vbe8 swapped?)"
        }
    }

    # check repeats and the span
    set temperatures [lsort -real [lmap point $table {lindex $point 0}]]
    foreach lower [lrange $temperatures 0 end-1] higher [lrange $temperatures 1 end] {
        if {$higher - $lower < $resolution} {
            dvbe_theory::refuse "temperature [format %g $higher] C appears twice in the table of $source"
        }
    }
    if {[lindex $temperatures 0] > $coldest + $resolution
            || [lindex $temperatures end] < $hottest - $resolution} {
        dvbe_theory::refuse "table of $source runs from [format %g [lindex $temperatures 0]] to [format %g [lindex $temperatures end]] C, not $coldest to $hottest C"
    }
    return $table
}

# Give the figures of a checked table as a dict
proc dvbe_theory::figures {table {source "the table"}} {
    dvbe_theory::check $table $source

    # largest relative error
    set error 0.0
    foreach point $table {
        lassign $point celsius dvbe
        set error [expr {max($error, abs($dvbe / [dvbe_theory::ideal_mv $celsius] - 1.0))}]
    }

    # least-squares slope, about the means to keep the sums small
    set count [llength $table]
    set sum_celsius 0.0
    set sum_dvbe 0.0
    foreach point $table {
        lassign $point celsius dvbe
        set sum_celsius [expr {$sum_celsius + $celsius}]
        set sum_dvbe [expr {$sum_dvbe + $dvbe}]
    }
    set mean_celsius [expr {$sum_celsius / $count}]
    set mean_dvbe [expr {$sum_dvbe / $count}]
    set covariance 0.0
    set variance 0.0
    foreach point $table {
        lassign $point celsius dvbe
        set covariance [expr {$covariance + ($celsius - $mean_celsius) * ($dvbe - $mean_dvbe)}]
        set variance [expr {$variance + ($celsius - $mean_celsius) ** 2}]
    }
    set slope [expr {$covariance / $variance}]
    set ideal_slope [dvbe_theory::ideal_slope_mv_per_k]

    dict create \
        points $count \
        ideal_27c_mv [dvbe_theory::ideal_mv 27] \
        ideal_slope_mv_per_k $ideal_slope \
        slope_mv_per_k $slope \
        error_pct [expr {$error * 100.0}] \
        slope_error_pct [expr {abs($slope / $ideal_slope - 1.0) * 100.0}]
}

# Read a run log and give its figures
proc dvbe_theory::read_log {path} {
    if {![file isfile $path] || ![file readable $path]} {
        dvbe_theory::refuse "cannot read run log $path"
    }
    set channel [open $path]
    try {
        set text [read $channel]
    } finally {
        close $channel
    }
    dvbe_theory::figures [dvbe_theory::parse $text $path] $path
}

# Print the figures of one run log, and give the exit status
proc dvbe_theory::main {arguments} {
    variable usage
    if {[llength $arguments] != 1} {
        puts stderr $usage
        return 2
    }
    if {[catch {dvbe_theory::read_log [lindex $arguments 0]} figures options]} {
        if {[dict get $options -errorcode] ne {DVBE_THEORY INPUT}} {
            return -options $options $figures
        }
        puts stderr "dvbe_theory: $figures"
        return 1
    }
    foreach name {points ideal_27c_mv ideal_slope_mv_per_k slope_mv_per_k error_pct slope_error_pct} {
        puts "$name = [format %.6g [dict get $figures $name]]"
    }
    return 0
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    # Exit 3 on an internal error, because 1 means refused input
    if {[catch {dvbe_theory::main $::argv} status]} {
        puts stderr "dvbe_theory: internal error: [lindex [split $status \n] 0]"
        exit 3
    }
    exit $status
}
