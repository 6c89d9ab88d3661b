#!/usr/bin/env tclsh
# TTD input topology study

namespace eval topology {
    variable studies [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $studies]]
    variable decks {comp topology_comp.sp nmos topology_nmos.sp}
    variable corners {
        tt      {mos mos_tt cap cap_typ temp 27 rfactor 1}
        ss_cold {mos mos_ss cap cap_wcs temp -40 rfactor 1.15}
        ff_hot  {mos mos_ff cap cap_bcs temp 125 rfactor 0.85}
    }
    variable supplies {1.08 1.2 1.32}
    variable choices {bias {0 1} regulator {1 2}}
    variable table {}
    variable nominal 1.2
    variable change_max_pct 5.0

    variable figures {
        idd_ma vcm_v vin_v vds2_v margin2_v vsd8_v margin8_v rin_ohm rin_abs_ohm c0_ff
        delay_full_ps step_min_ps step_max_ps gain0_db gain10_db gain_min_db gd_change_pct
        delay_full_wide_ps
    }
    variable rail_figures {
        ipair_ua vr_v dropout_v zrail_1mhz_ohm zrail_10mhz_ohm zrail_50mhz_ohm zrail_peak_ohm
    }
    variable columns {
        rin_ohm 6 %.1f c0_ff 6 %.0f dropout_v 7 %.3f zrail_1mhz_ohm 5 %.1f
        zrail_10mhz_ohm 5 %.1f zrail_50mhz_ohm 5 %.1f vds2_v 6 %.3f margin2_v 6 %.3f
        vsd8_v 6 %.3f margin8_v 6 %.3f gd_change_pct 6 %.2f delay_full_ps 6 %.1f
        step_min_ps 6 %.2f step_max_ps 6 %.2f gain0_db 6 %.2f gain10_db 6 %.2f idd_ma 6 %.3f
        delay_full_wide_ps 6 %.1f
    }
}

proc topology::fail {message} {
    return -code error -errorcode {TOPOLOGY} $message
}

# Replace one deck line that must appear exactly once
proc topology::replace_line {text pattern line} {
    set lines [split $text \n]
    set hits [lsearch -all -regexp $lines $pattern]
    if {[llength $hits] != 1} {
        fail "deck line matching \"$pattern\" found [llength $hits] times, expected once"
    }
    return [join [lreplace $lines [lindex $hits 0] [lindex $hits 0] $line] \n]
}

# Set one .param value, which must exist
proc topology::set_param {text name value} {
    set lines [split $text \n]
    set found 0
    set result {}
    foreach line $lines {
        if {[string match .param* $line] && [regsub "(\\s)$name=\\S+" $line "\\1$name=$value" line]} {
            incr found
        }
        lappend result $line
    }
    if {$found != 1} {
        fail "parameter $name set in $found .param lines, expected one"
    }
    return [join $result \n]
}

# Write the deck text for one corner and supply
proc topology::deck_text {text corner vdd overrides} {
    variable corners
    variable choices
    variable root
    if {![dict exists $corners $corner]} {
        fail "unknown corner $corner"
    }
    set settings [dict get $corners $corner]
    set temp [dict get $settings temp]
    set text [replace_line $text {^\.lib cornerMOSlv\.lib } ".lib cornerMOSlv.lib [dict get $settings mos]"]
    set text [replace_line $text {^\.lib cornerCAP\.lib } ".lib cornerCAP.lib [dict get $settings cap]"]
    set text [replace_line $text {^\.temp } ".temp $temp"]
    set text [replace_line $text {^\.include \.\./ttd_capbank\.spice$} ".include [file join $root ttd ttd_capbank.spice]"]
    set text [replace_line $text {^\.param vdd=\S+ tcelsius=\S+ rfactor=\S+$} \
                  ".param vdd=$vdd tcelsius=$temp rfactor=[dict get $settings rfactor]"]
    foreach {name value} $overrides {
        if {[dict exists $choices $name] && $value ni [dict get $choices $name]} {
            fail "parameter $name=$value, expected one of [dict get $choices $name]"
        }
        set text [set_param $text $name $value]
    }
    return $text
}

# Return the run folder of a tag, directly under build/topology
proc topology::run_folder {tag} {
    variable root
    if {![regexp {^[A-Za-z0-9_][A-Za-z0-9_.-]*$} $tag]} {
        fail "tag \"$tag\" is not a plain folder name"
    }
    return [file join $root build topology $tag]
}

# Read the name = value lines of one log
proc topology::parse {log keys} {
    foreach line [split $log \n] {
        if {[regexp -nocase {error|singular|timestep too small|no convergence} $line]} {
            fail "simulator reported: [string trim $line]"
        }
    }
    set values {}
    foreach key $keys {
        set hits [regexp -all -inline -line "^$key = (\\S+)\\s*$" $log]
        if {[llength $hits] != 2} {
            fail "figure $key printed [expr {[llength $hits] / 2}] times, expected once"
        }
        set value [lindex $hits 1]
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
            fail "figure $key is not a number: $value"
        }
        dict set values $key $value
    }
    return $values
}

# Full-code delay change over the supply, in percent of the nominal value
proc topology::delay_change {delays} {
    variable nominal
    if {![dict exists $delays $nominal]} {
        fail "no delay at the nominal supply $nominal V"
    }
    set reference [dict get $delays $nominal]
    if {![string is double -strict $reference] || $reference <= 0} {
        fail "delay at the nominal supply is not positive: $reference"
    }
    set values [dict values $delays]
    foreach value $values {
        if {![string is double -strict $value]} {
            fail "delay is not a number: $value"
        }
    }
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    return [expr {double($high - $low) / $reference * 100.0}]
}

proc topology::verdict {change} {
    variable change_max_pct
    expr {$change <= $change_max_pct ? "pass" : "FAIL"}
}

# Run one deck in the run folder
proc topology::simulate {candidate corner vdd overrides folder} {
    variable decks
    variable studies
    variable figures
    variable rail_figures
    set source [file join $studies [dict get $decks $candidate]]
    set handle [open $source]
    set text [read $handle]
    close $handle

    set name ${candidate}_${corner}_$vdd
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts -nonewline $handle [deck_text $text $corner $vdd $overrides]
    close $handle

    set log [file join $folder $name.log]
    set status [catch {exec ngspice -b $deck >& $log} message]
    set handle [open $log]
    set output [read $handle]
    close $handle
    if {$status && ![string match {*child process exited abnormally*} $message]} {
        fail "ngspice did not run for $name: $message"
    }
    if {$status} {
        fail "ngspice exited abnormally for $name, see $log"
    }
    set keys $figures
    if {$candidate eq "comp"} {
        lappend keys {*}$rail_figures
    }
    if {[catch {parse $output $keys} message]} {
        fail "$name: $message"
    }
    return $message
}

# Print one table line and keep it for the run folder
proc topology::report {line} {
    variable table
    puts $line
    lappend table $line
}

# Write the table and its command to the run folder
proc topology::save_table {folder command} {
    variable table
    set path [file join $folder table.txt]
    set handle [open $path w]
    puts $handle "\$ $command"
    puts $handle [join $table \n]
    close $handle
    return $path
}

proc topology::header {} {
    variable columns
    set line [format "%-5s %-8s %-5s" cand corner vdd]
    foreach {key width form} $columns {
        regsub {_(ohm|ff|v|pct|ps|db|ma)$} $key {} label
        set label [string map {zrail_ z delay_full_wide delay_x4 delay_full delay margin m
                                 _mhz "" gain g} $label]
        append line [format " %*s" $width $label]
    }
    return $line
}

proc topology::row {candidate corner vdd values} {
    variable columns
    set line [format "%-5s %-8s %-5s" $candidate $corner $vdd]
    foreach {key width form} $columns {
        if {[dict exists $values $key]} {
            append line [format " %*s" $width [format $form [dict get $values $key]]]
        } else {
            append line [format " %*s" $width -]
        }
    }
    return $line
}

# Check the parser and the supply figure
proc topology::self_test {} {
    set count 0
    set failures 0
    set check {{name expected script} {
        upvar count count failures failures
        incr count
        set status [catch {uplevel 1 $script} result]
        set outcome [expr {$status ? "error" : $result}]
        if {$expected eq "error" ? $status : (!$status && abs($result - $expected) < 1e-9)} {
            puts "ok    $name"
        } else {
            incr failures
            puts "FAIL  $name: got $outcome, expected $expected"
        }
    }}

    set good "idd_ma = 0.5\nrin_ohm = 245.2\n"
    apply $check "parse reads a figure" 245.2 {dict get [topology::parse $good {idd_ma rin_ohm}] rin_ohm}
    apply $check "parse fails on a missing figure" error {topology::parse $good {idd_ma c0_ff}}
    apply $check "parse fails on a garbled figure" error {topology::parse "rin_ohm = 24x5\n" rin_ohm}
    apply $check "parse fails on an empty figure" error {topology::parse "rin_ohm = \n" rin_ohm}
    apply $check "parse fails on nan" error {topology::parse "rin_ohm = nan\n" rin_ohm}
    apply $check "parse fails on a repeated figure" error {topology::parse "rin_ohm = 1\nrin_ohm = 2\n" rin_ohm}
    apply $check "parse fails on a simulator error" error \
        {topology::parse "Error: no such vector\nrin_ohm = 245\n" rin_ohm}
    apply $check "parse fails on an empty log" error {topology::parse "" rin_ohm}

    apply $check "change with delay rising" 4.0 {topology::delay_change {1.08 98 1.2 100 1.32 102}}
    apply $check "change with delay falling" 4.0 {topology::delay_change {1.08 102 1.2 100 1.32 98}}
    apply $check "change with the extreme in the middle" 5.0 {topology::delay_change {1.08 100 1.2 100 1.32 95}}
    apply $check "change fails without the nominal supply" error {topology::delay_change {1.08 100 1.32 101}}
    apply $check "change fails on a zero nominal delay" error {topology::delay_change {1.08 1 1.2 0 1.32 1}}
    apply $check "change fails on a garbled delay" error {topology::delay_change {1.08 x 1.2 100 1.32 101}}
    apply $check "verdict at the limit" 1 {expr {[topology::verdict 5.0] eq "pass"}}
    apply $check "verdict just past the limit" 1 {expr {[topology::verdict 5.01] eq "FAIL"}}

    set deck ".lib cornerMOSlv.lib mos_tt\n.lib cornerCAP.lib cap_typ\n.temp 27\n.param vdd=1.2 tcelsius=27 rfactor=1\n.include ../ttd_capbank.spice\n.param kbias=1\n.param bias=0 lmirror=2u\n"
    apply $check "deck takes the corner" 1 {
        set text [topology::deck_text $deck ss_cold 1.08 {kbias 0.8}]
        expr {[string match "*mos_ss*cap_wcs*.temp -40*vdd=1.08 tcelsius=-40 rfactor=1.15*kbias=0.8*" $text]}
    }
    apply $check "deck fails without a .temp line" error {
        topology::deck_text [string map {".temp 27\n" ""} $deck] tt 1.2 {}
    }
    apply $check "deck fails on an unknown parameter" error {topology::deck_text $deck tt 1.2 {width 2}}
    apply $check "deck fails on an unknown corner" error {topology::deck_text $deck sf 1.2 {}}
    apply $check "deck takes the mirror bias" 1 {
        set text [topology::deck_text $deck tt 1.2 {bias 1 lmirror 1u}]
        expr {[string match "*\n.param kbias=1\n.param bias=1 lmirror=1u\n*" $text]}
    }
    apply $check "deck keeps the last of two settings" 1 {
        set text [topology::deck_text $deck tt 1.2 {lmirror 1u lmirror 3u}]
        expr {[string match "*.param bias=0 lmirror=3u\n*" $text]}
    }
    apply $check "deck fails on a bias mode past the list" error {topology::deck_text $deck tt 1.2 {bias 2}}
    apply $check "deck fails on a garbled bias mode" error {topology::deck_text $deck tt 1.2 {bias on}}

    apply $check "tag names a folder under build/topology" 1 {
        string equal [file tail [file dirname [topology::run_folder mirror_l2u]]] topology
    }
    apply $check "tag fails with a path" error {topology::run_folder ../topology2/run}
    apply $check "tag fails as a parent folder" error {topology::run_folder ..}
    apply $check "tag fails when empty" error {topology::run_folder ""}

    set scratch [file join $topology::root build topology self_test]
    file mkdir $scratch
    set topology::table {"cand  corner" "comp  tt"}
    apply $check "table file holds the command and the lines" 1 {
        set handle [open [topology::save_table $scratch "-tag self_test"]]
        set text [read $handle]
        close $handle
        string equal $text "\$ -tag self_test\ncand  corner\ncomp  tt\n"
    }
    set topology::table {}
    apply $check "table file fails in a missing folder" error {
        topology::save_table [file join $scratch missing] "-tag missing"
    }
    file delete -force $scratch

    puts "$count checks, $failures failed"
    return [expr {$failures == 0}]
}

proc topology::usage {} {
    puts stderr "usage: topology.tcl ?-candidate comp|nmos? ?-corner name? ?-set name=value? ?-tag folder? | -test"
    exit 2
}

proc topology::main {arguments} {
    variable root
    variable decks
    variable corners
    variable supplies

    set command $arguments

    set candidates [dict keys $decks]
    set chosen {ss_cold ff_hot tt}
    set overrides {}
    set tag run
    while {[llength $arguments]} {
        set arguments [lassign $arguments flag]
        switch -- $flag {
            -test {
                exit [expr {[self_test] ? 0 : 1}]
            }
            -candidate {
                set arguments [lassign $arguments candidates]
            }
            -corner {
                set arguments [lassign $arguments chosen]
            }
            -set {
                set arguments [lassign $arguments setting]
                if {![regexp {^(\w+)=(\S+)$} $setting -> name value]} {
                    usage
                }
                lappend overrides $name $value
            }
            -tag {
                set arguments [lassign $arguments tag]
            }
            default {
                usage
            }
        }
    }
    foreach candidate $candidates {
        if {![dict exists $decks $candidate]} {
            usage
        }
    }

    # Prepare the run folder
    if {[catch {run_folder $tag} folder]} {
        puts stderr $folder
        exit 2
    }
    file mkdir $folder
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    set init [file join $pdk ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file exists $init]} {
        fail "no .spiceinit at $init"
    }
    file copy -force $init [file join $folder .spiceinit]
    set ::env(PDK) ihp-sg13g2
    cd $folder

    # Run every candidate, corner and supply
    report "runs in $folder[expr {[llength $overrides] ? ", with $overrides" : ""}]"
    report [header]
    set broken 0
    set delays {}
    foreach candidate $candidates {
        foreach corner $chosen {
            foreach vdd $supplies {
                if {[catch {simulate $candidate $corner $vdd $overrides $folder} values]} {
                    report "[format "%-5s %-8s %-5s" $candidate $corner $vdd] FAILED: $values"
                    incr broken
                    continue
                }
                report [row $candidate $corner $vdd $values]
                dict set delays $candidate $corner $vdd [dict get $values delay_full_ps]
            }
        }
    }

    # Report the supply figure of each corner
    report ""
    report "full-code delay change for VDD 1.08 to 1.32 V"
    foreach candidate $candidates {
        foreach corner $chosen {
            if {![dict exists $delays $candidate $corner]} {
                report [format "%-5s %-8s FAILED: no delays" $candidate $corner]
                incr broken
                continue
            }
            if {[catch {delay_change [dict get $delays $candidate $corner]} change]} {
                report [format "%-5s %-8s FAILED: %s" $candidate $corner $change]
                incr broken
                continue
            }
            report [format "%-5s %-8s %6.2f %% %s" $candidate $corner $change [verdict $change]]
        }
    }
    puts "table in [save_table $folder "tclsh ttd/studies/topology.tcl $command"]"
    exit [expr {$broken ? 1 : 0}]
}

topology::main $argv
