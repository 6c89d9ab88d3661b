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

    # Conditions of the locked table
    variable conditions {
        tt      {process tt temp 27  vdd 1.2  res typ}
        ss_cold {process ss temp -40 vdd 1.08 res wcs}
        ss_hot  {process ss temp 125 vdd 1.08 res wcs}
        ff_cold {process ff temp -40 vdd 1.32 res bcs}
        ff_hot  {process ff temp 125 vdd 1.32 res bcs}
    }

    # PSP 103.6 cards of sg13g2_moslv_parm.lib, only the parameters used here
    variable cards {
        sg13_lv_nmos {
            type 1 tr 27.0 epsroxo 3.9 toxo 2.2404e-09 toxovo 2.2404e-09
            lap 2.9423e-08 wot -1e-08 dlq -1.3721e-08 dwq -1e-08 lov 2.9423e-08 cfrw 2e-16
            vfbo -0.94312 vfbl 0.013965 vfbw -0.027122 vfblw 0.0044814
            stvfbo 0.00068785 stvfbl 2.8624e-05 stvfbw -1.8689e-05 stvfblw 5.1435e-07
            nsubo 1.0483e+23 nsubw 7.5708 wseg 5.3426e-06
            npck 1.743e+21 npckw -1.484 wsegp 1e-08 lpck 3.171e-07 lpckw 0.0
            fol1 -0.0091066 fol2 0.0021139
            dphibo -0.25737 dphibl 0.24027 dphiblexp 0.068979 dphibw 0.0168 dphiblw -0.0036959
            cto 0.054556 ctl 0.015058 ctlexp 0.85719 ctw -0.096878 ctlw 0.008767 stcto 1.0
            uo 0.045582 fbet1 12.168 fbet1w 0.38931 lp1 5.1674e-09 lp1w -0.1544
            fbet2 -2.302 lp2 1.9441e-08 betw1 -0.020925 betw2 0.0087681 wbet 5.9171e-08
            stbeto 2.4165 stbetl -0.036997 stbetw 0.0046613 stbetlw 0.0062828
            mueo 0.77874 muew 0.030943 stmueo 0.98971 themuo 2.0546 stthemuo 4.441e-15 fetao 1.0
            cso 0.3164 csl 0.12341 cslexp 1.1398 csw 0.19805 cslw -0.00044184 stcso 2.9406
            thecso 1.1822 stthecso 0.0
            alpl 0.0088345 alplexp 0.68143 alpw 1.0825
            alp1l1 0.021138 alp1lexp 0.25 alp1l2 0.04044 alp1w -0.077622
            alp2l1 2.6817 alp2lexp 0.25 alp2l2 0.0 alp2w -0.13012 vpo 0.32224
            trj 21.0 cjorbot 0.00097636 cjorsti 2.5279e-11 cjorgat 3e-11
            vbirbot 0.70829 vbirsti 0.79368 vbirgat 2.0 pbot 0.31309 psti 0.27362 pgat 0.5424
        }
        sg13_lv_pmos {
            type -1 tr 27.0 epsroxo 3.9 toxo 1.9704e-09 toxovo 1.9704e-09
            lap 2.5254e-08 wot 1.5e-08 dlq -9.5922e-08 dwq 1.5e-08 lov 2.5254e-08 cfrw 1e-16
            trj 21.0 cjorbot 0.00086306 cjorsti 3.1915e-11 cjorgat 2.7474e-11
            vbirbot 0.7686 vbirsti 1.7036 vbirgat 1.399 pbot 0.3618 psti 0.2548 pgat 0.6475
        }
    }

    # Process factors of cornerMOSlv.lib
    # The card multiplies each named parameter by sg13g2_lv_<device>_<name>.
    variable process_factors {
        tt {
            sg13_lv_nmos {vfbo 1.0 ctl 1.2080 muew 0.8500 dphibo 0.9915 dphibl 0.9693
                dphibw 0.9749 dphiblw 0.9754 themuo 0.8757 toxo 1.0 toxovo 1.0
                cjorbot 1.0 cjorsti 1.0 cjorgat 1.0}
            sg13_lv_pmos {toxo 1.0 toxovo 1.0 cjorbot 1.0 cjorsti 1.0 cjorgat 1.0}
        }
        ss {
            sg13_lv_nmos {vfbo 1.0 ctl 0.4939 muew 0.9700 dphibo 1.2070 dphibl 1.3360
                dphibw 1.3290 dphiblw 1.0110 themuo 0.8866 toxo 1.04 toxovo 1.04
                cjorbot 1.08 cjorsti 1.08 cjorgat 1.08}
            sg13_lv_pmos {toxo 1.04 toxovo 1.04 cjorbot 1.08 cjorsti 1.08 cjorgat 1.08}
        }
        ff {
            sg13_lv_nmos {vfbo 1.0 ctl 1.4310 muew 0.7780 dphibo 0.8137 dphibl 0.6550
                dphibw 0.6105 dphiblw 0.9300 themuo 0.8708 toxo 0.96 toxovo 0.96
                cjorbot 0.92 cjorsti 0.92 cjorgat 0.92}
            sg13_lv_pmos {toxo 0.96 toxovo 0.96 cjorbot 0.92 cjorsti 0.92 cjorgat 0.92}
        }
    }

    # Layout terms of the sg13_lv_* subcircuits in sg13g2_moslv_mod.lib
    variable z1_um 0.34
    variable z2_um 0.38
    variable wmin_um 0.15

    # Input devices of ttd.spice, as type, total width and length in um, and fingers
    variable device_roles {m1 sg13_lv_nmos m2 sg13_lv_nmos m5 sg13_lv_pmos pcdec sg13_lv_pmos}
    variable device_defaults {
        m1 {sg13_lv_nmos 80 0.3 20}
        m2 {sg13_lv_nmos 84 0.3 21}
        m5 {sg13_lv_pmos 32 0.5 8}
        pcdec {sg13_lv_pmos 80 10 8}
    }

    # Keep each finger inside the valid range stated in the card header
    variable finger_w_um {0.15 10.0}
    variable length_um {0.13 10.0}
    variable fingers_max 1000

    # Bias through M1, PTAT from an rppd core
    # Hold the current under the 1.5 mA supply row.
    variable bias_ua_tt 214.0
    variable bias_range_ua {1.0 1500.0}
    variable rppd_rsh {typ 260.0 wcs 286.0 bcs 234.0}
    variable rppd_tc1 170e-6
    variable rppd_tc2 0.4e-6

    variable bank_units 10

    # Bank switch of ttd_capbank.spice, as type, total width and length in um, and fingers
    variable bank_switch {sg13_lv_nmos 3 0.13 2}

    # Small-signal conductances around the M5 cascode, ngspice operating point at tt
    # (signoff sim signoff/ttd.toml gate_line --corner tt --schematic)
    # They are calibrated rather than computed, because M7 sits near the edge of saturation
    # where the saturated-channel terms of nmos_point do not hold, and the script has no
    # PMOS channel model. g_pc is g_m + g_ds of the diode M15 plus g_ds of M16. The same
    # values are used at every corner, because g_ds7 and g_pc both follow the PTAT bias
    # and only their ratio enters.
    variable gate_line {gm5 1.3832e-3 gmb5 2.3927e-4 gds5 2.7049e-5 gds7 4.5310e-5 g_pc 2.3727e-5}

    # Frequency at which the ac testbench reads C_0
    variable bench_mhz 10.0

    variable defaults {unit_ff 50}
    variable flags {-rin -unit_ff -c0_ff -cres_ff -side_um -bias_ua -m1 -m2 -m5 -pcdec}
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
                    or as a dict giving every corner of [join [dict keys $corners] {, }],\
                    in place of the device model"
        }
        -unit_ff {
            set low [format %.2f [unit_cap_ff $side_min_um typ]]
            set high [format %.2f [unit_cap_ff $side_max_um typ]]
            return [format "-unit_ff takes the unit capacitance in fF, from %s to %s\
                    (a side of %.2f to %.2f um)" $low $high $side_min_um $side_max_um]
        }
        -c0_ff {
            return "-c0_ff takes C_0 in fF, from 0 to $value_max, in place of the device model"
        }
        -bias_ua {
            variable bias_range_ua
            lassign $bias_range_ua low high
            return "-bias_ua takes the M1 bias in uA, from [format %g $low] to [format %g $high], as one\
                    number or as a dict giving every corner of [join [dict keys $corners] {, }]"
        }
        -m1 - -m2 - -m5 - -pcdec {
            variable device_roles
            variable finger_w_um
            variable length_um
            variable fingers_max
            set role [string range $flag 1 end]
            set text [format "%s takes \"type w l ng\" with type %s, w and l in um, l from %g to %g,\
                    ng a whole number from 1 to %d and w/ng from %g to %g" $flag \
                    [dict get $device_roles $role] {*}$length_um $fingers_max {*}$finger_w_um]
            if {$flag eq "-pcdec"} {
                append text ", or 0 or none for no capacitor on pc"
            }
            return $text
        }
        -cres_ff {
            return "-cres_ff takes C_res in fF, from 0 to $value_max, in place of the switch model"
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

# Read a per-corner option as one number or a corner dict
proc sizing::parse_corner_value {flag text low high} {
    variable corners
    if {[is_number $text]} {
        set value [checked_number $flag $text $low $high]
        set values {}
        foreach corner [dict keys $corners] {
            dict set values $corner $value
        }
        return $values
    }

    if {[catch {llength $text} count] || $count == 0 || $count % 2} {
        usage_error "$flag \"$text\" is neither a number nor a corner dict. [allowed $flag]"
    }
    set given {}
    foreach {corner value} $text {
        if {![dict exists $corners $corner]} {
            usage_error "$flag names an unknown corner \"$corner\". [allowed $flag]"
        }
        if {[dict exists $given $corner]} {
            usage_error "$flag gives corner $corner twice. [allowed $flag]"
        }
        dict set given $corner [checked_number $flag $value $low $high "$flag $corner"]
    }

    set values {}
    set missing {}
    foreach corner [dict keys $corners] {
        if {[dict exists $given $corner]} {
            dict set values $corner [dict get $given $corner]
        } else {
            lappend missing $corner
        }
    }
    if {[llength $missing]} {
        usage_error "$flag is missing corner [join $missing {, }]. [allowed $flag]"
    }
    return $values
}

proc sizing::parse_rin {text} {
    variable rin_least
    variable value_max
    parse_corner_value -rin $text $rin_least $value_max
}

# Read one device as type, width, length and fingers
proc sizing::parse_device {flag text} {
    variable device_roles
    variable finger_w_um
    variable length_um
    variable fingers_max
    if {[catch {llength $text} count] || $count != 4} {
        usage_error "$flag \"$text\" is not four fields. [allowed $flag]"
    }
    lassign $text type w l ng
    set expected [dict get $device_roles [string range $flag 1 end]]
    if {$type ne $expected} {
        usage_error "$flag has device type \"$type\", not $expected. [allowed $flag]"
    }
    foreach {label field} [list width $w length $l] {
        if {![is_number $field]} {
            usage_error "$flag $label \"$field\" is not a number. [allowed $flag]"
        }
    }
    if {![regexp {^[0-9]+$} $ng] || $ng < 1 || $ng > $fingers_max} {
        usage_error "$flag fingers \"$ng\" is not a whole number from 1 to $fingers_max. [allowed $flag]"
    }
    set ng [scan $ng %d]
    lassign $length_um low high
    set l [expr {double($l)}]
    if {!($l >= $low && $l <= $high)} {
        usage_error "$flag length $l um is out of range. [allowed $flag]"
    }
    lassign $finger_w_um low high
    set finger [expr {double($w) / $ng}]
    if {!($finger >= $low && $finger <= $high)} {
        usage_error "$flag finger width [format %g $finger] um is out of range. [allowed $flag]"
    }
    list $type [expr {double($w)}] $l $ng
}

# Parse the command line
proc sizing::parse_options {arguments} {
    variable defaults
    variable flags
    variable side_min_um
    variable side_max_um
    variable grid_um
    variable value_max

    variable corners
    variable device_defaults
    set options [dict merge $defaults $device_defaults]
    foreach corner [dict keys $corners] {
        dict set options bias_ua $corner [ptat_bias_ua $corner]
    }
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
            -bias_ua {
                variable bias_range_ua
                dict set options bias_ua [parse_corner_value $flag $text {*}$bias_range_ua]
            }
            -m1 - -m2 - -m5 {
                dict set options [string range $flag 1 end] [parse_device $flag $text]
            }
            -pcdec {
                if {$text in {0 none}} {
                    dict set options pcdec none
                } else {
                    dict set options pcdec [parse_device $flag $text]
                }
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

# Return the given side, or the one solved from the unit value
proc sizing::unit_side_um {options} {
    if {[dict exists $options side_um]} {
        return [dict get $options side_um]
    }
    solve_side_um [dict get $options unit_ff]
}

proc sizing::off_cap_ff {on_ff res_ff} {
    expr {$on_ff * $res_ff / ($on_ff + $res_ff)}
}

# Physical constants as in PSP 103
namespace eval sizing {
    variable boltzmann 1.3806505e-23
    variable charge 1.6021918e-19
    variable eps0 8.8541878176e-12
    variable eps_si [expr {11.8 * 8.8541878176e-12}]
}

# Card value with its process factor
proc sizing::card {device process name} {
    variable cards
    variable process_factors
    set value [dict get $cards $device $name]
    if {[dict exists $process_factors $process $device $name]} {
        set value [expr {$value * [dict get $process_factors $process $device $name]}]
    }
    return $value
}

# Drain area and perimeter from the sg13_lv_* subcircuit
proc sizing::drain_geometry {w_um ng} {
    variable z1_um
    variable z2_um
    variable wmin_um
    set finger [expr {max(double($w_um) / $ng, $wmin_um)}]
    # Odd finger counts put a drain at one end, even counts share every drain
    if {$ng % 2} {
        set area [expr {$finger * ($z1_um + ($ng - 1) / 2.0 * $z2_um)}]
        set perimeter [expr {2.0 * ($finger * (($ng - 1) / 2.0 + 1) + $z1_um + ($ng - 1) / 2.0 * $z2_um)}]
    } else {
        set area [expr {$finger * $z2_um / 2.0 * $ng}]
        set perimeter [expr {($finger + $z2_um) * $ng}]
    }
    list [expr {$area * 1e-12}] [expr {$perimeter * 1e-6}]
}

# JUNCAP2 drain junction at reverse bias
# Use the reference-temperature built-in voltages (VBIR*) at every corner. Only the
# corner factor of CJOR* is applied, which moves the result by a few percent at most.
proc sizing::junction_cap_f {device process w_um ng reverse_v} {
    lassign [drain_geometry $w_um $ng] area perimeter
    # swjuncap = 3: gate edge is W*ng, the rest of PD faces the STI
    set gate_edge [expr {$w_um * 1e-6}]
    set sti_edge [expr {max(0.0, $perimeter - $gate_edge)}]
    set reverse [expr {max(0.0, $reverse_v)}]
    set total 0.0
    foreach {part size} [list bot $area sti $sti_edge gat $gate_edge] {
        set zero [card $device $process cjor$part]
        set built [card $device $process vbir$part]
        set grade [card $device $process p$part]
        set total [expr {$total + $zero * $size * (1.0 + $reverse / $built) ** (-$grade)}]
    }
    return $total
}

# Effective geometry per finger (PSP local parameters LE, WE, LEcv, WEcv)
proc sizing::geometry {device process w_um l_um ng} {
    set w [expr {$w_um * 1e-6 / $ng}]
    set l [expr {$l_um * 1e-6}]
    set le [expr {$l - 2.0 * [card $device $process lap]}]
    set we [expr {$w - 2.0 * [card $device $process wot]}]
    dict create le $le we $we \
        le_cv [expr {$le + [card $device $process dlq]}] \
        we_cv [expr {$we + [card $device $process dwq]}]
}

# Overlap and fringe capacitance of one gate edge (CGOV from LOV and TOXOVO, CFR from CFRW)
proc sizing::overlap_cap_f {device process w_um l_um ng} {
    variable eps0
    set size [geometry $device $process $w_um $l_um $ng]
    set cox_ov [expr {$eps0 * [card $device $process epsroxo] / [card $device $process toxovo]}]
    set overlap [expr {$cox_ov * [dict get $size we_cv] * [card $device $process lov]}]
    # The card gives CFRW as 2e-16/ng (1e-16/ng for PMOS) per um of finger
    set fringe [expr {[card $device $process cfrw] / $ng * [dict get $size we_cv] / 1e-6}]
    expr {$ng * ($overlap + $fringe)}
}

# Capacitance on the bottom plate of an off bank unit
# The switch drain sits at 0 V with its gate low, so the drain junction is at zero
# bias and one gate edge (overlap and fringe) goes to the bit line.
proc sizing::switch_cap_f {process} {
    variable bank_switch
    lassign $bank_switch type w l ng
    expr {[junction_cap_f $type $process $w $ng 0.0] + [overlap_cap_f $type $process $w $l $ng]}
}

# Capacitance of the MOS capacitor that holds pc to vdd
# Source, drain and bulk sit on vdd and V_SG is near 0.9 V, so the channel is
# inverted and the full Cox area counts, with both gate edges. The script has no
# PMOS charge model, so the QM and poly-depletion reductions are left out and the
# value is an upper bound.
proc sizing::pc_cap_f {process pcdec} {
    variable eps0
    if {$pcdec eq "none"} {
        return 0.0
    }
    lassign $pcdec type w l ng
    set size [geometry $type $process $w $l $ng]
    set cox [expr {$eps0 * [card $type $process epsroxo] / [card $type $process toxo]}]
    set channel [expr {$ng * $cox * [dict get $size we_cv] * [dict get $size le_cv]}]
    expr {$channel + 2.0 * [overlap_cap_f $type $process $w $l $ng]}
}

# Input capacitance added by the cascode gate line pc
# The gate-drain capacitance of M5 drives pc, whose admittance is g_pc of the diode
# M15 and M16 plus j*omega*C_pc of the capacitor, so pc moves by
# j*omega*C_gd/(g_pc + j*omega*C_pc). The source s7 follows the gate, and the output
# conductance of M7 turns that motion into a current into in. The testbench reads
# Im(Y)/omega as capacitance, which is C_gd g_ds7 g_pc/(g_pc^2 + (omega C_pc)^2) times
# the follower gain. Without C_pc this is C_gd g_ds7/g_pc times the follower gain.
# Gate capacitance of the other devices on pc is left out. It moves the term by
# less than 0.01 fF next to the capacitor.
proc sizing::gate_line_cap_f {gate_drain {c_pc 0.0}} {
    variable gate_line
    variable bench_mhz
    dict with gate_line {}
    set omega [expr {2.0 * acos(-1.0) * $bench_mhz * 1e6}]
    set follower [expr {$gm5 / ($gm5 + $gmb5 + $gds5 + $gds7)}]
    expr {$gate_drain * $gds7 * $follower * $g_pc / ($g_pc ** 2 + ($omega * $c_pc) ** 2)}
}

# EKV interpolation of g_m from the inversion coefficient
proc sizing::ekv_gm {current slope thermal spec} {
    set coefficient [expr {$current / $spec}]
    expr {$current / ($slope * $thermal) * 2.0 / (1.0 + sqrt(1.0 + 4.0 * $coefficient))}
}

# Normalized source charge q_s of EKV in saturation
proc sizing::source_charge {coefficient} {
    expr {(sqrt(1.0 + 4.0 * $coefficient) - 1.0) / 2.0}
}

# Intrinsic gate-to-source share of Cox*W*L in saturation (charge-sheet, q_d = 0)
proc sizing::gate_share {qs} {
    expr {$qs * (2.0 * $qs + 3.0) / (3.0 * ($qs + 1.0) ** 2)}
}

# Drain share of the same charge by Ward-Dutton partition, dQ_D/dV_G
proc sizing::drain_share {qs} {
    expr {$qs * (4.0 * $qs ** 2 + 10.0 * $qs + 5.0) / (15.0 * ($qs + 1.0) ** 3)}
}

# NMOS operating point from the PSP card
# This follows the PSP 103 scaling rules (NSUB with pocket, DPHIB, CT, BETN with GPE and
# GWE, MUE/THEMU and CS mobility terms, QM correction of phi_B and G) and replaces the
# surface-potential solution by the EKV charge interpolation. Velocity saturation and
# series resistance are left out, as each moves g_m by less than 1 % at these sizes.
proc sizing::nmos_point {process temp_c w_um l_um ng current} {
    variable boltzmann
    variable charge
    variable eps0
    variable eps_si
    set device sg13_lv_nmos
    foreach name {tr epsroxo toxo vfbo vfbl vfbw vfblw stvfbo stvfbl stvfbw stvfblw
        nsubo nsubw wseg npck npckw wsegp lpck lpckw fol1 fol2
        dphibo dphibl dphiblexp dphibw dphiblw cto ctl ctlexp ctw ctlw stcto
        uo fbet1 fbet1w lp1 lp1w fbet2 lp2 betw1 betw2 wbet stbeto stbetl stbetw stbetlw
        mueo muew stmueo themuo stthemuo fetao cso csl cslexp csw cslw stcso thecso stthecso
        alpl alplexp alpw alp1l1 alp1lexp alp1l2 alp1w alp2l1 alp2lexp alp2l2 alp2w vpo} {
        set $name [card $device $process $name]
    }

    # Geometry (LEN = WEN = 1 um)
    set size [geometry $device $process $w_um $l_um $ng]
    dict with size {}
    set ile [expr {1e-6 / $le}]
    set iwe [expr {1e-6 / $we}]

    # Temperature
    set kelvin [expr {$temp_c + 273.15}]
    set reference [expr {$tr + 273.15}]
    set ratio [expr {$reference / $kelvin}]
    set thermal [expr {$boltzmann * $kelvin / $charge}]
    set gap [expr {1.179 - 9.025e-5 * $kelvin - 3.05e-7 * $kelvin ** 2}]
    set phib_factor [expr {max(1e-3, (1.045 + 4.5e-4 * $kelvin)
        * (0.523 + 1.4e-3 * $kelvin - 1.48e-6 * $kelvin ** 2) * $kelvin ** 2 / 9e4)}]

    # Doping with pockets (NSUBO, NPCK, LPCK, FOL1, FOL2)
    set nsub0 [expr {$nsubo * max(1.0 + $nsubw * $iwe * log(1.0 + $we / $wseg), 1e-3)}]
    set npck_e [expr {$npck * max(1.0 + $npckw * $iwe * log(1.0 + $we / $wsegp), 1e-3)}]
    set lpck_e [expr {$lpck * max(1.0 + $lpckw * $iwe * log(1.0 + $we / $wsegp), 1e-3)}]
    if {$le > 2.0 * $lpck_e} {
        set spread 7.5e10
        set rise [expr {sqrt($nsub0 + 0.5 * $npck_e) - sqrt($nsub0)}]
        set nsub [expr {(sqrt($nsub0) + $spread * log(1.0 + 2.0 * $lpck_e / $le
            * (exp($rise / $spread) - 1.0))) ** 2}]
    } elseif {$le >= $lpck_e} {
        set nsub [expr {$nsub0 + $npck_e * $lpck_e / $le}]
    } else {
        set nsub [expr {$nsub0 + $npck_e * (2.0 - $le / $lpck_e)}]
    }
    set neff [expr {$nsub * (1.0 - $fol1 * $ile - $fol2 * $ile ** 2)}]

    # Oxide, body factor and phi_B with the QM correction (QMC = 1, QMN = 5.951993)
    set cox [expr {$eps0 * $epsroxo / $toxo}]
    set dphib [expr {$dphibo + $dphibl * $ile ** $dphiblexp + $dphibw * $iwe + $dphiblw * $ile * $iwe}]
    set phib [expr {$gap + $dphib + 2.0 * $thermal * log($neff * $phib_factor ** -0.75 * 4e-26)}]
    set body [expr {sqrt(2.0 * $charge * $neff * $eps_si) / $cox}]
    set qm [expr {0.4 * 5.951993 * $cox ** (2.0 / 3.0)}]
    set bulk0 [expr {$body * sqrt($phib)}]
    set shift [expr {0.75 * $qm * $bulk0 ** (2.0 / 3.0)}]
    set phib [expr {$phib + $shift}]
    set body [expr {$body * (1.0 + 4.0 / 3.0 * $shift / $bulk0)}]

    # Slope factor from depletion and interface states (CTO, CTL, CTLEXP)
    set ct [expr {($cto + $ctl * $ile ** $ctlexp) * (1.0 + $ctw * $iwe) * (1.0 + $ctlw * $ile * $iwe)
        * $ratio ** $stcto}]
    set depletion [expr {1.0 + $body / (2.0 * sqrt($phib))}]
    set slope [expr {$depletion + $ct}]

    # Low-field beta (UO, GPE, GWE, STBET)
    set fbet1_e [expr {$fbet1 * (1.0 + $fbet1w * $iwe)}]
    set lp1_e [expr {$lp1 * max(1.0 + $lp1w * $iwe, 1e-3)}]
    set pocket [expr {max(1e-15, 1.0 + $fbet1_e * $lp1_e / $le * (1.0 - exp(-$le / $lp1_e))
        + $fbet2 * $lp2 / $le * (1.0 - exp(-$le / $lp2)))}]
    set width [expr {1.0 + $betw1 * $iwe + $betw2 * $iwe * log(1.0 + $we / $wbet)}]
    set stbet [expr {$stbeto + $stbetl * $ile + $stbetw * $iwe + $stbetlw * $ile * $iwe}]
    set beta [expr {$ng * $uo * $we / ($pocket * $le) * $width * $ratio ** $stbet * $cox}]

    # Mobility reduction (MUE, THEMU, CS, THECS) at the midpoint charge
    set mue [expr {$mueo * (1.0 + $muew * $iwe) * $ratio ** $stmueo}]
    set themu [expr {$themuo * $ratio ** $stthemuo}]
    set cs [expr {($cso + $csl * $ile ** $cslexp) * (1.0 + $csw * $iwe) * (1.0 + $cslw * $ile * $iwe)
        * $ratio ** $stcso}]
    set thecs [expr {$thecso * $ratio ** $stthecso}]
    set field0 [expr {1e-8 * $cox / $eps_si}]
    set bulk [expr {$body * sqrt($phib)}]
    set qs 1.0
    for {set step 0} {$step < 50} {incr step} {
        # Midpoint charge in saturation is half the source charge 2 n U_T q_s
        set inversion [expr {$slope * $thermal * $qs}]
        set field [expr {$field0 * ($bulk + 0.5 * $fetao * $inversion)}]
        set coulomb [expr {$cs * (1.0 + $inversion / $bulk) ** (-$thecs)}]
        set mobility [expr {1.0 + ($field * $mue) ** $themu + $coulomb}]
        set spec [expr {2.0 * $slope * $beta / $mobility * $thermal ** 2}]
        set qs [source_charge [expr {$current / $spec}]]
    }
    set coefficient [expr {$current / $spec}]
    set gm [ekv_gm $current $slope $thermal $spec]

    # Threshold and V_GS (VFB, STVFB)
    set vfb [expr {$vfbo + $vfbl * $ile + $vfbw * $iwe + $vfblw * $ile * $iwe
        + ($stvfbo + $stvfbl * $ile + $stvfbw * $iwe + $stvfblw * $ile * $iwe) * ($kelvin - $reference)}]
    set threshold [expr {$vfb + $phib + $body * sqrt($phib)}]
    set vgs [expr {$threshold + $slope * $thermal * (2.0 * $qs + log($qs))}]

    # Output conductance from the PSP length-modulation terms (ALP, ALP1, ALP2)
    # The diode has V_DS = V_GS. The saturation voltage is the EKV estimate.
    set alp [expr {$alpl * $ile ** $alplexp * (1.0 + $alpw * $iwe)}]
    set power [expr {$ile ** $alp1lexp}]
    set alp1 [expr {max(0.0, $alp1l1 * $power * (1.0 + $alp1w * $iwe) / (1.0 + $alp1l2 * $ile * $power))}]
    set power [expr {$ile ** $alp2lexp}]
    set alp2 [expr {max(0.0, $alp2l1 * $power * (1.0 + $alp2w * $iwe) / (1.0 + $alp2l2 * $ile * $power))}]
    set saturation [expr {2.0 * $thermal * sqrt($coefficient + 0.25) + 3.0 * $thermal}]
    set beyond [expr {max(0.0, $vgs - $saturation)}]
    set charge1 [expr {$inversion + $thermal * $depletion}]
    set r1 [expr {$inversion / $charge1}]
    set r2 [expr {$thermal * $depletion / $charge1}]
    set per_volt [expr {($alp + $alp1 * $r1 / $charge1) / ($vpo + $beyond)
        + $alp2 * $bulk * $r2 ** 2 / ($vpo + $vgs)}]
    set gds [expr {$current * $per_volt}]

    # Gate charge with the QM-reduced oxide capacitance (COX_qm)
    set qlim [expr {100.0 * $thermal ** 2}]
    set effective [expr {$bulk + 0.5 * $inversion}]
    set cox_area [expr {$ng * $cox * $we_cv * $le_cv / (1.0 + $qm * ($effective ** 2 + $qlim) ** (-1.0 / 6.0))}]
    set c_gs [expr {[gate_share $qs] * $cox_area}]
    set c_gb [expr {($depletion - 1.0) / $depletion * (1.0 - [gate_share $qs]) * $cox_area}]
    set c_dg [expr {[drain_share $qs] * $cox_area}]

    dict create slope $slope spec $spec coefficient $coefficient qs $qs gm $gm gds $gds \
        vgs $vgs threshold $threshold mobility $mobility c_gs $c_gs c_gb $c_gb c_dg $c_dg \
        cox_area $cox_area
}

# Bias current from the PTAT law, I = (kT/q) ln 8 / R, scaled from 214 uA at tt
proc sizing::ptat_bias_ua {corner} {
    variable conditions
    variable bias_ua_tt
    variable rppd_rsh
    variable rppd_tc1
    variable rppd_tc2
    set temp [dict get $conditions $corner temp]
    set res [dict get $conditions $corner res]
    set delta [expr {$temp - 27.0}]
    set resistance [expr {[dict get $rppd_rsh $res] / [dict get $rppd_rsh typ]
        * (1.0 + $rppd_tc1 * $delta + $rppd_tc2 * $delta ** 2)}]
    expr {$bias_ua_tt * ($temp + 273.15) / 300.15 / $resistance}
}

# R_in and C_0 of one corner from the devices
proc sizing::input_model {options corner} {
    variable conditions
    set process [dict get $conditions $corner process]
    set temp [dict get $conditions $corner temp]
    set vdd [dict get $conditions $corner vdd]
    set current [expr {[dict get $options bias_ua $corner] * 1e-6}]

    lassign [dict get $options m1] type1 w1 l1 ng1
    lassign [dict get $options m2] type2 w2 l2 ng2
    lassign [dict get $options m5] type5 w5 l5 ng5
    set first [nmos_point $process $temp $w1 $l1 $ng1 $current]
    set mirror [expr {$current * ($w2 / $l2) / ($w1 / $l1)}]
    set second [nmos_point $process $temp $w2 $l2 $ng2 $mirror]
    set vin [dict get $first vgs]

    # Diode M1: gate and drain on in, so the drain share of the channel charge subtracts
    set parts [dict create \
        m1_gate [expr {[dict get $first c_gs] + [dict get $first c_gb] - [dict get $first c_dg]}] \
        m1_overlap [overlap_cap_f $type1 $process $w1 $l1 $ng1] \
        m1_junction [junction_cap_f $type1 $process $w1 $ng1 $vin] \
        m2_gate [expr {[dict get $second c_gs] + [dict get $second c_gb]}] \
        m2_overlap [expr {2.0 * [overlap_cap_f $type2 $process $w2 $l2 $ng2]}] \
        m5_overlap [overlap_cap_f $type5 $process $w5 $l5 $ng5] \
        m5_junction [junction_cap_f $type5 $process $w5 $ng5 [expr {$vdd - $vin}]]]
    set c_pc [pc_cap_f $process [dict get $options pcdec]]
    dict set parts m5_gate_line [gate_line_cap_f [dict get $parts m5_overlap] $c_pc]
    set c0 0.0
    dict for {name value} $parts {
        set c0 [expr {$c0 + $value}]
    }

    dict create gm [dict get $first gm] gds [dict get $first gds] \
        rin [expr {1.0 / ([dict get $first gm] + [dict get $first gds])}] \
        c0 [expr {$c0 * 1e15}] vin $vin slope [dict get $first slope] \
        coefficient [dict get $first coefficient] c_pc $c_pc parts $parts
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
    variable conditions
    variable codes
    variable step_min_ps
    variable step_max_ps
    variable delay_full_min_ps

    set cap [dict get $corners $corner]
    set model [input_model $options $corner]
    set rin [dict get $model rin]
    if {[dict exists $options rin]} {
        set rin [dict get $options rin $corner]
    }
    set c0 [dict get $model c0]
    if {[dict exists $options c0_ff]} {
        set c0 [dict get $options c0_ff]
    }
    set c_on [unit_cap_ff $side_um $cap]
    if {[dict exists $options cres_ff]} {
        set c_res [dict get $options cres_ff]
    } else {
        set c_res [expr {[switch_cap_f [dict get $conditions $corner process]] * 1e15}]
    }
    set c_off [off_cap_ff $c_on $c_res]
    set dc [expr {$c_on - $c_off}]
    set c_full [expr {$c0 + $codes * $c_on}]
    set tau_max [tau_max_ps]
    set full_ps [expr {$rin * $c_full / 1000.0}]

    set row [dict create corner $corner cap $cap rin $rin c0 $c0 model $model c_res $c_res \
        c_in [expr {$c0 + $codes * $c_off}] tune_ps [expr {$rin * $codes * $dc / 1000.0}] \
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
    set side [unit_side_um $options]
    if {![dict exists $options side_um]} {
        report unit_target_ff [format %g [dict get $options unit_ff]]
    }
    report side_um [format %.2f $side]
    foreach cap [dict keys $area_scale] {
        report unit_${cap}_ff [format %.3f [unit_cap_ff $side $cap]]
    }
    report cres_source [expr {[dict exists $options cres_ff] ? "option" : "model"}]
    report rin_source [expr {[dict exists $options rin] ? "option" : "model"}]
    report c0_source [expr {[dict exists $options c0_ff] ? "option" : "model"}]
    report tau_max_ps [format %.2f [tau_max_ps]]

    # Model the input node
    puts "-- input node from the device model"
    foreach device {m1 m2 m5 pcdec} {
        if {[dict get $options $device] eq "none"} {
            report $device none
            continue
        }
        lassign [dict get $options $device] type w l ng
        report $device [format "%s %g %g %d" $type $w $l $ng]
    }
    foreach corner [dict keys $corners] {
        set row [corner_window $options $side $corner]
        set model [dict get $row model]
        report $corner.bias_ua [format %.2f [dict get $options bias_ua $corner]]
        report $corner.vin_v [format %.3f [dict get $model vin]]
        report $corner.slope [format %.4f [dict get $model slope]]
        report $corner.inversion [format %.4f [dict get $model coefficient]]
        report $corner.gm1_ms [format %.4f [expr {[dict get $model gm] * 1e3}]]
        report $corner.gds1_us [format %.2f [expr {[dict get $model gds] * 1e6}]]
        report $corner.rin_model_ohm [format %.2f [dict get $model rin]]
        report $corner.c_pc_pf [format %.3f [expr {[dict get $model c_pc] * 1e12}]]
        dict for {part value} [dict get $model parts] {
            report $corner.${part}_ff [format %.2f [expr {$value * 1e15}]]
        }
        report $corner.c0_model_ff [format %.2f [dict get $model c0]]
        report $corner.cres_ff [format %.3f [dict get $row c_res]]
        report $corner.c0_ff [format %.2f [dict get $row c_in]]
        report $corner.tune_ps [format %.3f [dict get $row tune_ps]]
    }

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
