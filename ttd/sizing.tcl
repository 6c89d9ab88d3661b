#!/usr/bin/env tclsh
# TTD tuning capacitor sizing

namespace eval sizing {
    # cap_cmim model
    # Take the edge term from the ngspice model (CJSW). The Magic dialog uses 0.19 fF/um
    # and so reports a larger value than simulation gives. Only the area term follows
    # the cap corner.
    variable area_ff_um2 1.5
    variable edge_ff_um 0.04
    variable area_scale {typ 1.0 wcs 1.1 bcs 0.9}

    # Corners of the locked table
    variable corners {tt typ ss_cold wcs ss_hot wcs ff_cold bcs ff_hot bcs}

    # Binding rows
    variable codes 10
    variable step_min_ps 6.0
    variable step_max_ps 18.0
    variable delay_full_min_ps 100.0
    variable flatness_max_pct 5.0
    variable band_mhz {1.0 50.0}

    # Drawing limits
    # Keep the side inside the Magic generator's cap_cmim range, because it clamps
    # anything outside 2 to 30 um to the limit.
    variable grid_um 0.01
    variable side_min_um 2.0
    variable side_max_um 30.0

    # Hold R_in to 1 ohm and up, and every input to 1e6 at most, so that the bounds
    # and the squares in the group delay stay finite
    variable rin_least 1.0
    variable value_max 1e6

    variable defaults {rin 245 unit_ff 50 c0_ff 330 cres_ff 3}
    variable flags {-rin -unit_ff -c0_ff -cres_ff -side_um}
}

# Report usage errors
proc sizing::usage_error {message} {
    return -code error -errorcode {SIZING USAGE} $message
}

proc sizing::is_number {text} {
    regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text
}

# Describe the allowed range
proc sizing::allowed {flag} {
    variable corners
    variable side_min_um
    variable side_max_um
    variable rin_least
    variable value_max
    switch -- $flag {
        -rin {
            return "-rin takes R_in in ohm, from [format %g $rin_least] to $value_max, as one number\
                    or as a dict giving every corner of [join [dict keys $corners] {, }]"
        }
        -unit_ff {
            set low [format %.2f [unit_cap_ff $side_min_um typ]]
            set high [format %.2f [unit_cap_ff $side_max_um typ]]
            return [format "-unit_ff takes the unit capacitance in fF, from %s to %s\
                    (a side of %.2f to %.2f um)" $low $high $side_min_um $side_max_um]
        }
        -c0_ff {
            return "-c0_ff takes C_0 in fF, from 0 to $value_max"
        }
        -cres_ff {
            return "-cres_ff takes C_res in fF, from 0 to $value_max"
        }
        -side_um {
            return [format "-side_um takes the unit side in um, from %.2f to %.2f\
                    on the 0.01 um grid" $side_min_um $side_max_um]
        }
    }
}

# Check one number
proc sizing::checked_number {flag text low high {label ""}} {
    if {$label eq ""} {
        set label $flag
    }
    if {![is_number $text]} {
        usage_error "$label \"$text\" is not a number. [allowed $flag]"
    }
    set value [expr {double($text)}]
    if {!($value >= $low && $value <= $high)} {
        usage_error "$label $text is out of range. [allowed $flag]"
    }
    return $value
}

# Read -rin as one number or a corner dict
proc sizing::parse_rin {text} {
    variable corners
    variable rin_least
    variable value_max
    if {[is_number $text]} {
        set value [checked_number -rin $text $rin_least $value_max]
        set rin {}
        foreach corner [dict keys $corners] {
            dict set rin $corner $value
        }
        return $rin
    }

    if {[catch {llength $text} count] || $count == 0 || $count % 2} {
        usage_error "-rin \"$text\" is neither a number nor a corner dict. [allowed -rin]"
    }
    set given {}
    foreach {corner value} $text {
        if {![dict exists $corners $corner]} {
            usage_error "-rin names an unknown corner \"$corner\". [allowed -rin]"
        }
        if {[dict exists $given $corner]} {
            usage_error "-rin gives corner $corner twice. [allowed -rin]"
        }
        dict set given $corner [checked_number -rin $value $rin_least $value_max "-rin $corner"]
    }

    set rin {}
    set missing {}
    foreach corner [dict keys $corners] {
        if {[dict exists $given $corner]} {
            dict set rin $corner [dict get $given $corner]
        } else {
            lappend missing $corner
        }
    }
    if {[llength $missing]} {
        usage_error "-rin is missing corner [join $missing {, }]. [allowed -rin]"
    }
    return $rin
}

# Parse the command line
proc sizing::parse_options {arguments} {
    variable defaults
    variable flags
    variable side_min_um
    variable side_max_um
    variable grid_um
    variable value_max

    set options [dict replace $defaults rin [parse_rin [dict get $defaults rin]]]
    set seen {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments flag]
        if {$flag ni $flags} {
            usage_error "unknown option \"$flag\". The options are [join $flags {, }]"
        }
        if {$flag in $seen} {
            usage_error "$flag is given twice. [allowed $flag]"
        }
        lappend seen $flag
        if {![llength $arguments] || [lindex $arguments 0] in $flags} {
            usage_error "$flag needs a value. [allowed $flag]"
        }
        set arguments [lassign $arguments text]

        switch -- $flag {
            -rin {
                dict set options rin [parse_rin $text]
            }
            -unit_ff {
                set low [unit_cap_ff $side_min_um typ]
                set high [unit_cap_ff $side_max_um typ]
                dict set options unit_ff [checked_number $flag $text $low $high]
            }
            -c0_ff {
                dict set options c0_ff [checked_number $flag $text 0.0 $value_max]
            }
            -cres_ff {
                dict set options cres_ff [checked_number $flag $text 0.0 $value_max]
            }
            -side_um {
                set side [checked_number $flag $text $side_min_um $side_max_um]
                set steps [expr {$side / $grid_um}]
                if {abs($steps - round($steps)) > 1e-6} {
                    usage_error "-side_um $text is off the 0.01 um grid. [allowed $flag]"
                }
                dict set options side_um [expr {round($steps) * $grid_um}]
            }
        }
    }
    return $options
}

# Unit capacitance at a cap corner
proc sizing::unit_cap_ff {side_um cap} {
    variable area_ff_um2
    variable edge_ff_um
    variable area_scale
    set area [expr {$area_ff_um2 * [dict get $area_scale $cap]}]
    expr {$area * $side_um ** 2 + $edge_ff_um * 4.0 * $side_um}
}

# Solve the side at typical
proc sizing::solve_side_um {unit_ff} {
    variable area_ff_um2
    variable edge_ff_um
    variable grid_um
    set perimeter [expr {4.0 * $edge_ff_um}]
    set side [expr {(sqrt($perimeter ** 2 + 4.0 * $area_ff_um2 * $unit_ff) - $perimeter)
                    / (2.0 * $area_ff_um2)}]
    # Round to 10 nm. The generator draws the unit about its centre, so this keeps
    # every edge on the 5 nm manufacturing grid.
    expr {round($side / $grid_um) * $grid_um}
}

proc sizing::off_cap_ff {on_ff res_ff} {
    expr {$on_ff * $res_ff / ($on_ff + $res_ff)}
}

# Input node capacitance C_0
proc sizing::input_cap_ff {options corner} {
    return [dict get $options c0_ff]
}

# Group delay of the first-order cell
proc sizing::group_delay_ps {tau_ps f_mhz} {
    set omega [expr {2.0 * acos(-1.0) * $f_mhz * 1e-6}]
    expr {$tau_ps / (1.0 + ($omega * $tau_ps) ** 2)}
}

# Group-delay change over the band
proc sizing::gd_change_pct {tau_ps} {
    variable band_mhz
    lassign $band_mhz low high
    # Group delay falls monotonically with frequency, so the band edges hold the
    # maximum and the minimum.
    set first [group_delay_ps $tau_ps $low]
    set last [group_delay_ps $tau_ps $high]
    expr {100.0 * ($first - $last) / $first}
}

# Solve the flatness limit for tau
proc sizing::tau_max_ps {} {
    variable band_mhz
    variable flatness_max_pct
    lassign $band_mhz low high
    set fraction [expr {$flatness_max_pct / 100.0}]
    set low_sq [expr {(2.0 * acos(-1.0) * $low * 1e-6) ** 2}]
    set high_sq [expr {(2.0 * acos(-1.0) * $high * 1e-6) ** 2}]
    expr {sqrt($fraction / ((1.0 - $fraction) * $high_sq - $low_sq))}
}

# Pick the tightest value over corners
proc sizing::tightest {sense values} {
    set best {}
    dict for {corner value} $values {
        if {$best eq ""
            || ($sense eq "max" && $value > [lindex $best 1])
            || ($sense eq "min" && $value < [lindex $best 1])} {
            set best [list $corner $value]
        }
    }
    return $best
}

# Size one corner
proc sizing::corner_window {options side_um corner} {
    variable corners
    variable codes
    variable step_min_ps
    variable step_max_ps
    variable delay_full_min_ps

    set cap [dict get $corners $corner]
    set rin [dict get $options rin $corner]
    set c0 [input_cap_ff $options $corner]
    set c_on [unit_cap_ff $side_um $cap]
    set c_off [off_cap_ff $c_on [dict get $options cres_ff]]
    set dc [expr {$c_on - $c_off}]
    set c_full [expr {$c0 + $codes * $c_on}]
    set tau_max [tau_max_ps]
    set full_ps [expr {$rin * $c_full / 1000.0}]

    set row [dict create corner $corner cap $cap rin $rin c0 $c0 \
        c_on $c_on c_off $c_off dc $dc c_full $c_full \
        step_ps [expr {$rin * $dc / 1000.0}] \
        full_ps $full_ps \
        gd_pct [gd_change_pct $full_ps] \
        rin_step_min [expr {1000.0 * $step_min_ps / $dc}] \
        rin_full_min [expr {1000.0 * $delay_full_min_ps / $c_full}] \
        rin_step_max [expr {1000.0 * $step_max_ps / $dc}] \
        rin_flat_max [expr {1000.0 * $tau_max / $c_full}] \
        c0_low [expr {1000.0 * $delay_full_min_ps / $rin - $codes * $c_on}] \
        c0_high [expr {1000.0 * $tau_max / $rin - $codes * $c_on}]]

    dict with row {
        set rin_min [expr {max($rin_step_min, $rin_full_min)}]
        set rin_max [expr {min($rin_step_max, $rin_flat_max)}]
        set c0_min [expr {max(0.0, $c0_low)}]
        set c0_max $c0_high
    }
    dict set row rin_min $rin_min
    dict set row rin_max $rin_max
    dict set row c0_min $c0_min
    dict set row c0_max $c0_max

    # Compare so that a NaN fails every check
    dict set row rin_inside [expr {$rin >= $rin_min && $rin <= $rin_max}]
    dict set row c0_inside [expr {$c0 >= $c0_min && $c0 <= $c0_max}]
    return $row
}

# List the bounds a corner breaks
proc sizing::violations {row} {
    variable step_min_ps
    variable step_max_ps
    variable delay_full_min_ps
    variable flatness_max_pct

    # Negate each pass test so that a NaN is reported as outside
    set lines {}
    dict with row {
        if {!($rin >= $rin_step_min)} {
            lappend lines [format "%s step_min: R_in*dC = %.3f ps, below %g ps (R_in must be at least %.2f ohm)" \
                $corner $step_ps $step_min_ps $rin_step_min]
        }
        if {!($rin <= $rin_step_max)} {
            lappend lines [format "%s step_max: R_in*dC = %.3f ps, above %g ps (R_in must be at most %.2f ohm)" \
                $corner $step_ps $step_max_ps $rin_step_max]
        }
        if {!($rin >= $rin_full_min && $c0 >= $c0_low)} {
            lappend lines [format "%s delay_full_min: R_in*C_full = %.3f ps, below %g ps (R_in must be at least %.2f ohm or C_0 at least %.2f fF)" \
                $corner $full_ps $delay_full_min_ps $rin_full_min $c0_low]
        }
        if {!($rin <= $rin_flat_max && $c0 <= $c0_high)} {
            lappend lines [format "%s flatness_max: group-delay change %.3f %%, above %g %% (R_in must be at most %.2f ohm or C_0 at most %.2f fF)" \
                $corner $gd_pct $flatness_max_pct $rin_flat_max $c0_high]
        }
    }
    return $lines
}

proc sizing::report {name value} {
    puts "$name = $value"
}

# Print the per-corner table
proc sizing::print_table {rows} {
    set format "%-8s %-4s %8s %8s %7s %7s %9s %8s %8s %7s %19s %19s %4s %4s"
    puts [format $format corner cap R_in C_0 C_on C_off C_full step full gd \
        "R_in window" "C_0 window" R_in C_0]
    puts [format $format "" "" ohm fF fF fF fF ps ps % ohm fF ok ok]
    foreach row $rows {
        dict with row {
            puts [format $format $corner $cap [format %.1f $rin] [format %.1f $c0] \
                [format %.3f $c_on] [format %.3f $c_off] [format %.2f $c_full] \
                [format %.3f $step_ps] [format %.2f $full_ps] [format %.3f $gd_pct] \
                [format "%.1f .. %.1f" $rin_min $rin_max] \
                [format "%.1f .. %.1f" $c0_min $c0_max] \
                [expr {$rin_inside ? "yes" : "no"}] [expr {$c0_inside ? "yes" : "no"}]]
        }
    }
}

proc sizing::main {arguments} {
    variable corners
    variable area_scale
    variable codes

    if {[catch {parse_options $arguments} options failure]} {
        if {[lindex [dict get $failure -errorcode] 0] eq "SIZING"} {
            puts stderr "sizing: $options"
            return 2
        }
        return -options $failure $options
    }

    # Size the unit capacitor
    puts "-- unit capacitor (cap_cmim)"
    if {[dict exists $options side_um]} {
        set side [dict get $options side_um]
    } else {
        set side [solve_side_um [dict get $options unit_ff]]
        report unit_target_ff [format %g [dict get $options unit_ff]]
    }
    report side_um [format %.2f $side]
    foreach cap [dict keys $area_scale] {
        report unit_${cap}_ff [format %.3f [unit_cap_ff $side $cap]]
    }
    report c0_ff [format %g [dict get $options c0_ff]]
    report cres_ff [format %g [dict get $options cres_ff]]
    report tau_max_ps [format %.2f [tau_max_ps]]

    # Sweep the code at tt
    puts "-- code sweep at tt"
    set row [corner_window $options $side tt]
    set rin [dict get $row rin]
    set c0 [dict get $row c0]
    set c_on [dict get $row c_on]
    set c_off [dict get $row c_off]
    report tt.rin_ohm [format %g $rin]
    set previous {}
    set steps {}
    for {set code 0} {$code <= $codes} {incr code} {
        set c_tune [expr {$c0 + $code * $c_on + ($codes - $code) * $c_off}]
        set delay [expr {$rin * $c_tune / 1000.0}]
        report [format tt.delay%02d_ps $code] [format %.3f $delay]
        if {$previous ne ""} {
            lappend steps [format tt.step%02d_ps $code] [format %.3f [expr {$delay - $previous}]]
        }
        set previous $delay
    }
    foreach {name value} $steps {
        report $name $value
    }
    report tt.gd_change_pct [format %.3f [dict get $row gd_pct]]

    # Size every corner
    puts "-- window per corner"
    set rows {}
    foreach corner [dict keys $corners] {
        lappend rows [corner_window $options $side $corner]
    }
    print_table $rows
    foreach row $rows {
        set corner [dict get $row corner]
        report $corner.cap [dict get $row cap]
        report $corner.rin_ohm [format %g [dict get $row rin]]
        foreach {key name pattern} {
            c_on c_on_ff %.3f  c_off c_off_ff %.3f  dc dc_ff %.3f  c_full c_full_ff %.3f
            step_ps step_ps %.3f  full_ps delay_full_ps %.3f  gd_pct gd_change_pct %.3f
            rin_min rin_min_ohm %.2f  rin_max rin_max_ohm %.2f
            c0_min c0_min_ff %.2f  c0_max c0_max_ff %.2f
        } {
            report $corner.$name [format $pattern [dict get $row $key]]
        }
        report $corner.rin_inside [expr {[dict get $row rin_inside] ? "yes" : "no"}]
        report $corner.c0_inside [expr {[dict get $row c0_inside] ? "yes" : "no"}]
    }

    # Intersect the corner windows
    puts "-- common window"
    foreach {key sense name} {
        rin_min max rin_min_ohm  rin_max min rin_max_ohm
        c0_low max c0_min_ff  c0_max min c0_max_ff
    } {
        set values {}
        foreach row $rows {
            dict set values [dict get $row corner] [dict get $row $key]
        }
        lassign [tightest $sense $values] corner value
        if {$key eq "c0_low"} {
            set value [expr {max(0.0, $value)}]
        }
        report $name [format %.2f $value]
        report [regsub {_(ohm|ff)$} $name _corner] $corner
    }

    # Judge the request
    set failures {}
    foreach row $rows {
        lappend failures {*}[violations $row]
    }
    foreach line $failures {
        puts "outside: $line"
    }
    report result [expr {[llength $failures] ? "fail" : "pass"}]
    return [expr {[llength $failures] ? 1 : 0}]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    # Exit 3 on an internal error, because 1 means a request outside the window
    if {[catch {sizing::main $::argv} status]} {
        puts stderr "sizing: internal error: [lindex [split $status \n] 0]"
        exit 3
    }
    exit $status
}
