# TTD sizing tests

package require tcltest 2.5
tcltest::configure -verbose {body error pass skip} {*}$argv
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root ttd sizing.tcl]
source $script

# Run the script as a child process
proc run {args} {
    lassign [chan pipe] error_read error_write
    set status 0
    if {[catch {exec [info nameofexecutable] $::script {*}$args 2>@ $error_write} out options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            close $error_write
            close $error_read
            return -options $options $out
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $out {} out
    }
    close $error_write
    set errors [read $error_read]
    close $error_read
    list $status $out [string trimright $errors \n]
}

# Read one name = value line
proc field {out name} {
    foreach line [split $out \n] {
        if {[regexp {^(\S+) = (.*)$} $line -> key value] && $key eq $name} {
            return $value
        }
    }
    error "no line for $name"
}

# List the corner and bound of every outside line
proc outside {out} {
    set found {}
    foreach line [split $out \n] {
        if {[regexp {^outside: (\S+) (\S+):} $line -> corner bound]} {
            lappend found $corner $bound
        }
    }
    return $found
}

proc near {value expected {tolerance 0.005}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc number {value} {
    format %.9g $value
}

# Size every corner in this process, as the script does
proc window_rows {arguments} {
    set options [sizing::parse_options $arguments]
    set side [sizing::unit_side_um $options]
    set rows {}
    foreach corner [dict keys $sizing::corners] {
        dict set rows $corner [sizing::corner_window $options $side $corner]
    }
    return $rows
}

# Read one bound back as text that parses to the identical double
proc exact_bound {arguments corner key} {
    format %.17g [dict get [window_rows $arguments] $corner $key]
}

# List every bound that the request meets exactly
proc tied {arguments} {
    set found {}
    dict for {corner row} [window_rows $arguments] {
        foreach {key quantity} {
            rin_step_min rin  rin_step_max rin  rin_full_min rin  rin_flat_max rin
            c0_low c0  c0_high c0  c0_min c0
        } {
            if {[dict get $row $quantity] == [dict get $row $key]} {
                lappend found $corner.$key
            }
        }
    }
    return $found
}

# Run a request at one bound and read the verdict of one corner
proc at_bound {corner arguments} {
    lassign [run {*}$arguments] status out errors
    list $status [outside $out] $errors [field $out $corner.rin_inside] \
        [field $out $corner.c0_inside] [tied $arguments]
}

# Run a request that lacks a value and read the first error line
proc missing_value {arguments} {
    lassign [run {*}$arguments] status out errors
    list $status [expr {$out eq ""}] [lindex [split $errors \n] 0]
}

# Hand calculation
# Unit of side 5.72 um, CJ 1.5 fF/um^2 scaled by the cap corner, CJSW 0.04 fF/um.
proc hand_unit {scale} {
    expr {1.5 * $scale * 5.72 * 5.72 + 0.04 * 4 * 5.72}
}

proc hand_step_cap {scale {cres 3.0}} {
    set on [hand_unit $scale]
    expr {$on - $on * $cres / ($on + $cres)}
}

proc hand_full {scale c0} {
    expr {$c0 + 10 * [hand_unit $scale]}
}

proc hand_change {tau_ps} {
    set pi [expr {acos(-1.0)}]
    set low [expr {$tau_ps / (1.0 + (2 * $pi * 1e6 * $tau_ps * 1e-12) ** 2)}]
    set high [expr {$tau_ps / (1.0 + (2 * $pi * 50e6 * $tau_ps * 1e-12) ** 2)}]
    expr {($low - $high) / $low}
}

# Bisect eq. (10) for a 5 % change
proc hand_tau_max {} {
    set low 1.0
    set high 10000.0
    for {set count 0} {$count < 100} {incr count} {
        set middle [expr {($low + $high) / 2.0}]
        if {[hand_change $middle] < 0.05} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

set typ 1.0
set wcs 1.1
set bcs 0.9
set tau_max [hand_tau_max]

puts "running the default case"
lassign [run] default_status default_out default_errors

# The hand checks below hold R_in, C_0 and C_res fixed, so they run with all three given
puts "running the fixed case"
lassign [run -rin 245 -c0_ff 330 -cres_ff 3] fixed_status fixed_out fixed_errors

puts "running the case without the pc capacitor"
lassign [run -pcdec none] bare_status bare_out bare_errors

# Default run against the hand calculation
test sizing-1.1 {default run passes quietly} -body {
    list $default_status $default_errors [field $default_out result]
} -result {0 {} pass}

test sizing-1.2 {side solved and rounded to 5.72 um} -body {
    field $default_out side_um
} -result 5.72

test sizing-1.3 {unit value at every cap corner} -body {
    list [near [field $default_out unit_typ_ff] 49.99] \
        [near [field $default_out unit_typ_ff] [hand_unit $typ]] \
        [near [field $default_out unit_wcs_ff] [hand_unit $wcs]] \
        [near [field $default_out unit_bcs_ff] [hand_unit $bcs]]
} -result {1 1 1 1}

test sizing-1.4 {tau_max near 730 ps} -body {
    list [near [field $default_out tau_max_ps] 730] \
        [near [field $default_out tau_max_ps] $tau_max]
} -result {1 1}

test sizing-1.5 {full-code delay at tt near 203 ps} -body {
    list [near [field $fixed_out tt.delay_full_ps] 203] \
        [near [field $fixed_out tt.delay_full_ps] [expr {245 * [hand_full $typ 330] / 1000.0}]] \
        [near [field $fixed_out tt.delay10_ps] [expr {245 * [hand_full $typ 330] / 1000.0}]]
} -result {1 1 1}

test sizing-1.6 {code 0 carries the off residue of all ten units} -body {
    set on [hand_unit $typ]
    set off [expr {$on * 3.0 / ($on + 3.0)}]
    near [field $fixed_out tt.delay00_ps] [expr {245 * (330 + 10 * $off) / 1000.0}]
} -result 1

test sizing-1.7 {every code step equals R_in*dC} -body {
    set expected [expr {245 * [hand_step_cap $typ] / 1000.0}]
    set wrong {}
    for {set code 1} {$code <= 10} {incr code} {
        set name [format tt.step%02d_ps $code]
        if {![near [field $fixed_out $name] $expected]} {
            lappend wrong $name
        }
    }
    return $wrong
} -result {}

test sizing-1.8 {group-delay change at full code at tt} -body {
    near [field $fixed_out tt.gd_change_pct] \
        [expr {100 * [hand_change [expr {245 * [hand_full $typ 330] / 1000.0}]]}]
} -result 1

test sizing-1.9 {per-corner step and full-code delay} -body {
    set result {}
    foreach {corner scale} [list tt $typ ss_cold $wcs ss_hot $wcs ff_cold $bcs ff_hot $bcs] {
        lappend result [near [field $fixed_out $corner.step_ps] \
                [expr {245 * [hand_step_cap $scale] / 1000.0}]] \
            [near [field $fixed_out $corner.delay_full_ps] \
                [expr {245 * [hand_full $scale 330] / 1000.0}]]
    }
    return $result
} -result {1 1 1 1 1 1 1 1 1 1}

test sizing-1.10 {per-corner R_in window} -body {
    set result {}
    foreach {corner scale} [list tt $typ ss_cold $wcs ff_hot $bcs] {
        set low [expr {max(6000.0 / [hand_step_cap $scale], 100000.0 / [hand_full $scale 330])}]
        set high [expr {min(18000.0 / [hand_step_cap $scale], 1000.0 * $tau_max / [hand_full $scale 330])}]
        lappend result [near [field $fixed_out $corner.rin_min_ohm] $low] \
            [near [field $fixed_out $corner.rin_max_ohm] $high]
    }
    return $result
} -result {1 1 1 1 1 1}

test sizing-1.11 {per-corner C_0 window at 245 ohm} -body {
    set result {}
    foreach {corner scale} [list tt $typ ss_hot $wcs ff_cold $bcs] {
        set low [expr {max(0.0, 100000.0 / 245 - 10 * [hand_unit $scale])}]
        set high [expr {1000.0 * $tau_max / 245 - 10 * [hand_unit $scale]}]
        lappend result [field $fixed_out $corner.c0_min_ff] \
            [near [field $fixed_out $corner.c0_max_ff] $high]
    }
    return $result
} -result {0.00 1 0.00 1 0.00 1}

test sizing-1.12 {common R_in window from the fast and slow corners} -body {
    list [field $fixed_out rin_min_corner] \
        [near [field $fixed_out rin_min_ohm] [expr {6000.0 / [hand_step_cap $bcs]}]] \
        [field $fixed_out rin_max_corner] \
        [near [field $fixed_out rin_max_ohm] [expr {18000.0 / [hand_step_cap $wcs]}]]
} -result {ff_cold 1 ss_cold 1}

test sizing-1.13 {closed-form tau_max gives exactly the flatness limit} -body {
    format %.6f [sizing::gd_change_pct [sizing::tau_max_ps]]
} -result 5.000000

test sizing-1.14 {a given side replaces the solved one} -body {
    lassign [run -side_um 6.00] status out
    list $status [field $out side_um] [near [field $out unit_typ_ff] [expr {1.5 * 36 + 0.04 * 24}]]
} -result {0 6.00 1}

test sizing-1.15 {-unit_ff moves the solved side} -body {
    lassign [run -unit_ff 100] status out
    set side [field $out side_um]
    list [expr {abs($side * 100 - round($side * 100)) < 1e-9}] \
        [near [field $out unit_typ_ff] 100 0.002]
} -result {1 1}

# Bounds, just inside and just outside
test sizing-2.1 {step_min: just above the bound passes} -body {
    set bound [expr {6000.0 / [hand_step_cap $bcs]}]
    lassign [run -cres_ff 3 -rin [number [expr {$bound * 1.001}]]] status out
    list $status [outside $out]
} -result {0 {}}

test sizing-2.2 {step_min: just below the bound fails at the fast corners} -body {
    set bound [expr {6000.0 / [hand_step_cap $bcs]}]
    lassign [run -cres_ff 3 -rin [number [expr {$bound * 0.999}]]] status out
    list $status [outside $out]
} -result {1 {ff_cold step_min ff_hot step_min}}

test sizing-2.3 {step_max: just below the bound passes} -body {
    set bound [expr {18000.0 / [hand_step_cap $wcs]}]
    lassign [run -cres_ff 3 -rin [number [expr {$bound * 0.999}]]] status out
    list $status [outside $out]
} -result {0 {}}

test sizing-2.4 {step_max: just above the bound fails at the slow corners} -body {
    set bound [expr {18000.0 / [hand_step_cap $wcs]}]
    lassign [run -cres_ff 3 -rin [number [expr {$bound * 1.001}]]] status out
    list $status [outside $out]
} -result {1 {ss_cold step_max ss_hot step_max}}

test sizing-2.5 {delay_full_min: just above the bound passes} -body {
    set bound [expr {100000.0 / [hand_full $bcs 0]}]
    lassign [run -c0_ff 0 -rin [number [expr {$bound * 1.001}]]] status out
    list $status [outside $out]
} -result {0 {}}

test sizing-2.6 {delay_full_min: just below the bound fails at the fast corners} -body {
    set bound [expr {100000.0 / [hand_full $bcs 0]}]
    lassign [run -c0_ff 0 -rin [number [expr {$bound * 0.999}]]] status out
    list $status [outside $out]
} -result {1 {ff_cold delay_full_min ff_hot delay_full_min}}

test sizing-2.7 {flatness_max: just below the bound passes} -body {
    set bound [expr {1000.0 * $tau_max / [hand_full $wcs 2000]}]
    lassign [run -c0_ff 2000 -rin [number [expr {$bound * 0.999}]]] status out
    list $status [outside $out]
} -result {0 {}}

test sizing-2.8 {flatness_max: just above the bound fails at the slow corners} -body {
    set bound [expr {1000.0 * $tau_max / [hand_full $wcs 2000]}]
    lassign [run -c0_ff 2000 -rin [number [expr {$bound * 1.001}]]] status out
    list $status [outside $out]
} -result {1 {ss_cold flatness_max ss_hot flatness_max}}

test sizing-2.9 {C_0 minimum: just above the bound passes} -body {
    set bound [expr {100000.0 / 150 - 10 * [hand_unit $bcs]}]
    lassign [run -rin 150 -c0_ff [number [expr {$bound * 1.001}]]] status out
    list $status [outside $out] [near [field $out c0_min_ff] $bound] [field $out c0_min_corner]
} -result {0 {} 1 ff_cold}

test sizing-2.10 {C_0 minimum: just below the bound fails at the fast corners} -body {
    set bound [expr {100000.0 / 150 - 10 * [hand_unit $bcs]}]
    lassign [run -rin 150 -c0_ff [number [expr {$bound * 0.999}]]] status out
    list $status [outside $out] [field $out ff_cold.c0_inside] [field $out tt.c0_inside]
} -result {1 {ff_cold delay_full_min ff_hot delay_full_min} no yes}

test sizing-2.11 {C_0 maximum: just below the bound passes} -body {
    set bound [expr {1000.0 * $tau_max / 300 - 10 * [hand_unit $wcs]}]
    lassign [run -rin 300 -c0_ff [number [expr {$bound * 0.999}]]] status out
    list $status [outside $out] [near [field $out c0_max_ff] $bound] [field $out c0_max_corner]
} -result {0 {} 1 ss_cold}

test sizing-2.12 {C_0 maximum: just above the bound fails at the slow corners} -body {
    set bound [expr {1000.0 * $tau_max / 300 - 10 * [hand_unit $wcs]}]
    lassign [run -rin 300 -c0_ff [number [expr {$bound * 1.001}]]] status out
    list $status [outside $out] [field $out ss_hot.c0_inside] [field $out tt.c0_inside]
} -result {1 {ss_cold flatness_max ss_hot flatness_max} no yes}

# Bounds, exactly at the bound
# The script checks each delay_full_min and flatness_max bound twice, once solved for R_in
# and once for C_0, and at some inputs the two forms land one ulp apart (with -c0_ff 2000,
# R_in equal to rin_flat_max fails flatness_max). The inputs here are picked where both
# forms meet exactly, as the last field of each result shows.
puts "running the cases at exactly each bound"

test sizing-2.13 {C_0 exactly at the ff_cold minimum passes} -body {
    at_bound ff_cold [list -rin 150 -c0_ff [exact_bound {-rin 150} ff_cold c0_low]]
} -result {0 {} {} yes yes {ff_cold.rin_full_min ff_cold.c0_low ff_cold.c0_min ff_hot.rin_full_min ff_hot.c0_low ff_hot.c0_min}}

test sizing-2.14 {R_in exactly at the ss_cold maximum passes} -body {
    at_bound ss_cold [list -rin [exact_bound {} ss_cold rin_max]]
} -result {0 {} {} yes yes {ss_cold.rin_step_max ss_hot.rin_step_max}}

test sizing-2.15 {R_in exactly at the step_min bound passes} -body {
    at_bound ff_cold [list -rin [exact_bound {} ff_cold rin_step_min]]
} -result {0 {} {} yes yes {ff_cold.rin_step_min ff_hot.rin_step_min}}

test sizing-2.16 {R_in exactly at the delay_full_min bound passes} -body {
    at_bound ff_cold [list -c0_ff 100 -rin [exact_bound {-c0_ff 100} ff_cold rin_full_min]]
} -result {0 {} {} yes yes {ff_cold.rin_full_min ff_cold.c0_low ff_cold.c0_min ff_hot.rin_full_min ff_hot.c0_low ff_hot.c0_min}}

test sizing-2.17 {C_0 exactly at the flatness_max bound passes} -body {
    at_bound ss_cold [list -rin 300 -c0_ff [exact_bound {-rin 300} ss_cold c0_high]]
} -result {0 {} {} yes yes {ss_cold.rin_flat_max ss_cold.c0_high ss_hot.rin_flat_max ss_hot.c0_high}}

test sizing-2.18 {R_in exactly at the flatness_max bound passes} -body {
    at_bound ss_cold [list -c0_ff 2500 -rin [exact_bound {-c0_ff 2500} ss_cold rin_flat_max]]
} -result {0 {} {} yes yes {ss_cold.rin_flat_max ss_cold.c0_high ss_hot.rin_flat_max ss_hot.c0_high}}

test sizing-2.19 {C_0 of zero sits on the zero floor of every C_0 window} -body {
    set arguments {-rin 245 -c0_ff 0}
    lassign [run {*}$arguments] status out
    list $status [outside $out] [field $out tt.c0_inside] [field $out tt.c0_min_ff] \
        [field $out c0_min_ff] [tied $arguments]
} -result {0 {} yes 0.00 0.00 {tt.c0_min ss_cold.c0_min ss_hot.c0_min ff_cold.c0_min ff_hot.c0_min}}

# Worst-corner picks in both orders
test sizing-3.1 {tightest maximum first} -body {
    sizing::tightest max {tt 5 ss_cold 1 ss_hot 2 ff_cold 3 ff_hot 4}
} -result {tt 5}

test sizing-3.2 {tightest maximum last} -body {
    sizing::tightest max {tt 1 ss_cold 2 ss_hot 3 ff_cold 4 ff_hot 5}
} -result {ff_hot 5}

test sizing-3.3 {tightest minimum first} -body {
    sizing::tightest min {tt -1 ss_cold 2 ss_hot 3 ff_cold 4 ff_hot 5}
} -result {tt -1}

test sizing-3.4 {tightest minimum last} -body {
    sizing::tightest min {tt 5 ss_cold 4 ss_hot 3 ff_cold 2 ff_hot -1}
} -result {ff_hot -1}

test sizing-3.5 {C_0 minimum from the first corner} -body {
    lassign [run -rin {tt 150 ss_cold 245 ss_hot 245 ff_cold 245 ff_hot 245}] status out
    list $status [field $out c0_min_corner] \
        [near [field $out c0_min_ff] [expr {100000.0 / 150 - 10 * [hand_unit $typ]}]]
} -result {0 tt 1}

test sizing-3.6 {C_0 minimum from the last corner, dict written out of order} -body {
    lassign [run -rin {ff_hot 150 ff_cold 245 ss_hot 245 ss_cold 245 tt 245}] status out
    list $status [field $out c0_min_corner] \
        [near [field $out c0_min_ff] [expr {100000.0 / 150 - 10 * [hand_unit $bcs]}]]
} -result {0 ff_hot 1}

test sizing-3.7 {C_0 maximum from the first corner} -body {
    lassign [run -rin {tt 340 ss_cold 245 ss_hot 245 ff_cold 245 ff_hot 245}] status out
    list $status [field $out c0_max_corner] \
        [near [field $out c0_max_ff] [expr {1000.0 * $tau_max / 340 - 10 * [hand_unit $typ]}]]
} -result {0 tt 1}

test sizing-3.8 {C_0 maximum from the last corner} -body {
    lassign [run -rin {tt 245 ss_cold 245 ss_hot 245 ff_cold 245 ff_hot 400}] status out
    list $status [field $out c0_max_corner] \
        [near [field $out c0_max_ff] [expr {1000.0 * $tau_max / 400 - 10 * [hand_unit $bcs]}]]
} -result {0 ff_hot 1}

test sizing-3.9 {failure at the first corner only} -body {
    lassign [run -rin {tt 100 ss_cold 245 ss_hot 245 ff_cold 245 ff_hot 245}] status out
    list $status [outside $out] [field $out result]
} -result {1 {tt step_min tt delay_full_min} fail}

test sizing-3.10 {failure at the last corner only} -body {
    lassign [run -rin {tt 245 ss_cold 245 ss_hot 245 ff_cold 245 ff_hot 500}] status out
    list $status [outside $out] [field $out result]
} -result {1 {ff_hot step_max} fail}

test sizing-3.11 {dict order does not change the result} -body {
    lassign [run -rin {tt 243 ss_cold 262 ss_hot 262 ff_cold 230 ff_hot 230}] first_status first
    lassign [run -rin {ff_hot 230 ff_cold 230 ss_hot 262 ss_cold 262 tt 243}] second_status second
    list $first_status $second_status [expr {$first eq $second}] [field $first ss_hot.rin_ohm]
} -result {0 0 1 262}

# Usage errors
proc usage_summary {arguments option} {
    lassign [run {*}$arguments] status out errors
    set lines [split $errors \n]
    list $status [expr {$out eq ""}] [llength $lines] \
        [expr {[string first $option $errors] >= 0}] \
        [regexp {takes|options are} $errors]
}

set index 0
foreach {name arguments option} {
    "missing value at the end"           {-rin}                      -rin
    "missing value before an option"     {-rin -c0_ff 330}           -rin
    "missing value for -side_um"         {-c0_ff 330 -side_um}       -side_um
    "unknown option"                     {-foo 1}                    -foo
    "bare number"                        {245}                       245
    "option given twice"                 {-rin 245 -rin 250}         -rin
    "-rin abc"                           {-rin abc}                  -rin
    "-rin 1e"                            {-rin 1e}                   -rin
    "-unit_ff abc"                       {-unit_ff abc}              -unit_ff
    "-c0_ff 1e"                          {-c0_ff 1e}                 -c0_ff
    "-cres_ff abc"                       {-cres_ff abc}              -cres_ff
    "-side_um 1e"                        {-side_um 1e}               -side_um
    "-rin hexadecimal"                   {-rin 0x10}                 -rin
    "-rin Inf"                           {-rin Inf}                  -rin
    "-rin NaN"                           {-rin NaN}                  -rin
    "-rin overflow"                      {-rin 1e400}                -rin
    "-rin negative"                      {-rin -245}                 -rin
    "-rin zero"                          {-rin 0}                    -rin
    "-rin below 1 ohm"                   {-rin 0.5}                  -rin
    "-rin above 1e6 ohm"                 {-rin 2e6}                  -rin
    "-unit_ff negative"                  {-unit_ff -50}              -unit_ff
    "-unit_ff zero"                      {-unit_ff 0}                -unit_ff
    "-unit_ff below the side range"      {-unit_ff 6}                -unit_ff
    "-unit_ff above the side range"      {-unit_ff 2000}             -unit_ff
    "-c0_ff negative"                    {-c0_ff -1}                 -c0_ff
    "-cres_ff negative"                  {-cres_ff -3}               -cres_ff
    "-c0_ff above the range"             {-c0_ff 2e6}                -c0_ff
    "-side_um zero"                      {-side_um 0}                -side_um
    "-side_um negative"                  {-side_um -5.72}            -side_um
    "-side_um off grid"                  {-side_um 5.725}            -side_um
    "-side_um just off grid"             {-side_um 5.7201}           -side_um
    "-side_um above the range"           {-side_um 30.01}            -side_um
    "dict missing a corner"              {-rin {tt 243 ss_cold 262 ss_hot 262 ff_cold 230}} -rin
    "dict naming an unknown corner"      {-rin {tt 243 ss_cold 262 ss_hot 262 ff_cold 230 ff_hot 230 sf 240}} -rin
    "dict with an odd length"            {-rin {tt 243 ss_cold 262 ss_hot 262 ff_cold 230 ff_hot}} -rin
    "dict naming a corner twice"         {-rin {tt 243 tt 243 ss_cold 262 ss_hot 262 ff_cold 230 ff_hot 230}} -rin
    "dict with a non-number"             {-rin {tt 243 ss_cold abc ss_hot 262 ff_cold 230 ff_hot 230}} -rin
    "dict with a zero"                   {-rin {tt 243 ss_cold 262 ss_hot 262 ff_cold 0 ff_hot 230}} -rin
} {
    incr index
    test sizing-4.$index "usage error: $name" \
        -body [list usage_summary $arguments $option] \
        -result {2 1 1 1 1}
}

# Model and table cross-checks
# a missing model or limits file fails these cases, never skips them
set models [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/nonexistent"}] \
    ihp-sg13g2 libs.tech ngspice models]
set limits [file join $root signoff ttd.limits.toml]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

test sizing-5.1 {cap corners match cornerCAP.lib} -body {
    set text [read_text [file join $models cornerCAP.lib]]
    set result {}
    foreach cap {typ wcs bcs} {
        regexp "\\.LIB cap_$cap\\n\\.param cap_carea = (\[^\\n\]+)" $text -> carea
        set carea_ff [expr "([string map {E e} $carea]) * 1e15"]
        lappend result [near $carea_ff \
            [expr {$sizing::area_ff_um2 * [dict get $sizing::area_scale $cap]}] 1e-9]
    }
    return $result
} -result {1 1 1}

test sizing-5.2 {edge term is the unscaled CJSW of cmim_core} -body {
    set text [read_text [file join $models capacitors_mod.lib]]
    regexp {\.model cmim_core C \(([^)]*)\)} $text -> model
    regexp {CJ=(\S+)} $model -> area
    regexp {CJSW=(\S+)} $model -> edge
    list $area [near [expr {$edge * 1e15}] $sizing::edge_ff_um 1e-9]
} -result {cap_carea 1}

test sizing-5.3 {corners match the locked table} -body {
    set found {}
    foreach block [lrange [split [string map {"\[\[" \x01} [read_text $limits]] \x01] 1 end] {
        if {[regexp {^corner\]\]} $block]
            && [regexp {name = "([^"]+)"} $block -> corner]} {
            if {![regexp {cap = "([^"]+)"} $block -> cap]} {
                set cap typ
            }
            lappend found $corner $cap
        }
    }
    expr {$found eq $sizing::corners}
} -result 1

test sizing-5.4 {binding limits match the locked table} -body {
    set rows {}
    foreach block [lrange [split [string map {"\[\[" \x01} [read_text $limits]] \x01] 1 end] {
        if {[regexp {^spec\]\]} $block] && [regexp {name = "([^"]+)"} $block -> name]} {
            foreach bound {min max} {
                if {[regexp "\n$bound = (\[0-9.\]+)" $block -> value]} {
                    dict set rows $name $bound $value
                }
            }
        }
    }
    list [expr {[dict get $rows step min] == $sizing::step_min_ps}] \
        [expr {[dict get $rows step max] == $sizing::step_max_ps}] \
        [expr {[dict get $rows delay_full min] == $sizing::delay_full_min_ps}] \
        [expr {[dict get $rows gd_flatness max] == $sizing::flatness_max_pct}]
} -result {1 1 1 1}

# Device model of the input node
puts "running the device model cases"

proc card_values {text model} {
    set start [string first ".model $model " $text]
    set end [string first ".model " $text [expr {$start + 1}]]
    set block [string range $text $start [expr {$end < 0 ? "end" : $end - 1}]]
    set values {}
    foreach {-> name value} [regexp -all -inline {\+?\s([a-z0-9_]+)\s*=\s*('[^']*'|\S+)} $block] {
        if {[regexp {^'?\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)} $value -> number]} {
            dict set values $name $number
        }
    }
    return $values
}

test sizing-6.1 {gate overlap and fringe of M1, hand calculation} -body {
    # Cox_ov = 8.8541878176e-12 * 3.9 / 2.2404e-9 (EPSROXO, TOXOVO) = 15.413 fF/um^2.
    # WEcv = 80/20 um - 2 WOT + DWQ = 4 + 0.02 - 0.01 = 4.01 um, LOV = 0.029423 um,
    # so one edge is 20 * 15.413 * 4.01 * 0.029423 = 36.370 fF. CFRW = 2e-16/ng F per um
    # of finger adds 20 * 1e-17 * 4.01 = 0.802 fF. Together 37.172 fF.
    set hand [expr {20 * 8.8541878176e-12 * 3.9 / 2.2404e-9 * 4.01e-6 * 2.9423e-8 + 2e-16 * 4.01}]
    list [near [sizing::overlap_cap_f sg13_lv_nmos tt 80 0.3 20] $hand 1e-6] \
        [near [field $default_out tt.m1_overlap_ff] 37.172 0.001] \
        [near [field $default_out tt.m2_overlap_ff] [expr {2 * (21 * 37.172 / 20 + 0.802 * 20 / 21 - 0.802)}] 0.001]
} -result {1 1 1}

test sizing-6.2 {drain area and perimeter as the kit computes them} -body {
    # AD and PD printed by ngspice for the three devices (build/sizing/input_tt.sp)
    set result {}
    foreach {w ng ad pd} {80 20 1.52e-11 8.76e-05  84 21 1.656e-11 9.628e-05  32 4 6.08e-12 3.352e-05} {
        lassign [sizing::drain_geometry $w $ng] area perimeter
        lappend result [near $area $ad 1e-6] [near $perimeter $pd 1e-6]
    }
    return $result
} -result {1 1 1 1 1 1}

test sizing-6.3 {g_m in deep weak inversion is I/(n U_T)} -body {
    set current 1e-9
    set spec 1e-3
    set weak [expr {$current / (1.25 * 0.025865)}]
    list [near [sizing::ekv_gm $current 1.25 0.025865 $spec] $weak 1e-5] \
        [expr {[sizing::ekv_gm $current 1.25 0.025865 $spec] < $weak}]
} -result {1 1}

test sizing-6.4 {g_m in deep strong inversion is sqrt(I I_spec)/(n U_T)} -body {
    set current 1e-3
    set spec 1e-9
    set strong [expr {sqrt($current * $spec) / (1.25 * 0.025865)}]
    list [near [sizing::ekv_gm $current 1.25 0.025865 $spec] $strong 1e-3] \
        [expr {[sizing::ekv_gm $current 1.25 0.025865 $spec] < $strong}]
} -result {1 1}

test sizing-6.5 {charge shares reach their weak and strong inversion limits} -body {
    list [near [sizing::gate_share 1e-6] 1e-6 1e-4] \
        [near [sizing::gate_share 1e6] [expr {2.0 / 3}] 1e-4] \
        [near [expr {[sizing::drain_share 1e-6] / [sizing::gate_share 1e-6]}] [expr {1.0 / 3}] 1e-4] \
        [near [expr {[sizing::drain_share 1e6] / [sizing::gate_share 1e6]}] 0.4 1e-4] \
        [near [sizing::source_charge 1e-6] 1e-6 1e-4] \
        [near [sizing::source_charge 1e6] 1000 1e-3]
} -result {1 1 1 1 1 1}

test sizing-6.6 {default bias follows the PTAT law with the rppd corner} -body {
    # I = 214 uA * T/300.15 K / (rsh/260 * (1 + TC1 dT + TC2 dT^2)), TC1 170e-6, TC2 0.4e-6
    set result {}
    foreach {corner temp rsh} {tt 27 260 ss_cold -40 286 ss_hot 125 286 ff_cold -40 234 ff_hot 125 234} {
        set delta [expr {$temp - 27.0}]
        set hand [expr {214.0 * ($temp + 273.15) / 300.15
            / ($rsh / 260.0 * (1 + 170e-6 * $delta + 0.4e-6 * $delta ** 2))}]
        lappend result [near [field $default_out $corner.bias_ua] $hand 1e-4]
    }
    return $result
} -result {1 1 1 1 1}

# ac testbench of the ttd cell with xcpc at tt (signoff sim signoff/ttd.toml ac --corner tt
# --schematic --samples 0 --out build/sizing3/sim): rin_ohm 248.84, c0_ff 327.92 fF, tune_ps 119.17 ps
test sizing-6.7 {model at tt within 10 % of the ac testbench} -body {
    list [near [field $default_out tt.rin_model_ohm] 248.84 0.10] \
        [near [field $default_out tt.c0_ff] 327.92 0.10] \
        [near [field $default_out tt.tune_ps] 119.17 0.10]
} -result {1 1 1}

test sizing-6.8 {reported C_in and tune follow C_0, C_off and R_in} -body {
    set c_in [expr {[field $default_out tt.c0_model_ff] + 10 * [field $default_out tt.c_off_ff]}]
    set tune [expr {10 * [field $default_out tt.rin_ohm] * [field $default_out tt.dc_ff] / 1000.0}]
    list [field $default_out rin_source] [field $default_out c0_source] \
        [near [field $default_out tt.c0_ff] $c_in 1e-4] [near [field $default_out tt.tune_ps] $tune 1e-4] \
        [near [field $default_out tt.rin_ohm] [field $default_out tt.rin_model_ohm] 1e-4]
} -result {model model 1 1 1}

test sizing-6.9 {options replace the model values} -body {
    list [field $fixed_out rin_source] [field $fixed_out c0_source] \
        [field $fixed_out tt.rin_ohm] [near [field $fixed_out tt.c0_ff] \
            [expr {330 + 10 * [field $fixed_out tt.c_off_ff]}] 1e-4]
} -result {option option 245 1}

test sizing-6.10 {more bias lowers R_in and raises the inversion level} -body {
    lassign [run -bias_ua 448] status out
    list [expr {$status in {0 1}}] [expr {[field $out tt.rin_model_ohm] < [field $default_out tt.rin_model_ohm]}] \
        [expr {[field $out tt.inversion] > [field $default_out tt.inversion]}] \
        [field $out ss_hot.bias_ua]
} -result {1 1 1 448.00}

test sizing-6.11 {bias limits are inclusive} -body {
    lassign [run -bias_ua 1] low_status
    lassign [run -bias_ua 1500] high_status
    # Both are far outside the window, but neither is a usage or internal error
    list [expr {$low_status in {0 1}}] [expr {$high_status in {0 1}}]
} -result {1 1}

test sizing-6.12 {device limits are inclusive} -body {
    lassign [run -m1 {sg13_lv_nmos 3 0.13 20}] narrow_status
    lassign [run -m2 {sg13_lv_nmos 10 10 1}] wide_status
    list [expr {$narrow_status in {0 1}}] [expr {$wide_status in {0 1}}]
} -result {1 1}

test sizing-6.13 {a wider M1 moves C_0 by its own gate and junction} -body {
    lassign [run -m1 {sg13_lv_nmos 160 0.3 40}] status out
    list [expr {[field $out tt.c0_model_ff] > [field $default_out tt.c0_model_ff]}] \
        [near [field $out tt.m1_junction_ff] [expr {2 * [field $default_out tt.m1_junction_ff]}] 0.05] \
        [field $out m1]
} -result {1 1 {sg13_lv_nmos 160 0.3 40}}

test sizing-6.14 {off switch capacitance, hand calculation} -body {
    # Drain of w=3u ng=2: AD = 1.5 * 0.38 / 2 * 2 = 0.57 um^2, PD = (1.5 + 0.38) * 2 = 3.76 um,
    # 3 um of it on the gate. At 0 V, CJORBOT 0.00097636 * 0.57e-12 + CJORSTI 2.5279e-11 * 0.76e-6
    # + CJORGAT 3e-11 * 3e-6 = 0.6657 fF. One gate edge of WEcv = 1.5 + 0.02 - 0.01 = 1.51 um
    # per finger: 2 * (15.413 fF/um^2 * 1.51 * 0.029423 + 1e-16 F/um * 1.51) = 1.6716 fF.
    # ngspice gives cjd 0.681 fF and cgdol 1.520 fF (build/sizing2/op_tt.sp).
    set hand [expr {0.00097636 * 0.57e-12 + 2.5279e-11 * 0.76e-6 + 3e-11 * 3e-6
        + 2 * (8.8541878176e-12 * 3.9 / 2.2404e-9 * 1.51e-6 * 2.9423e-8 + 1e-16 * 1.51)}]
    list [near [sizing::switch_cap_f tt] $hand 1e-6] [near [field $default_out tt.cres_ff] 2.337 0.001] \
        [near [field $default_out tt.cres_ff] [expr {0.681 + 1.520}] 0.10] \
        [field $default_out cres_source]
} -result {1 1 1 model}

test sizing-6.15 {-cres_ff replaces the switch model at every corner} -body {
    set off [expr {[hand_unit $typ] * 3.0 / ([hand_unit $typ] + 3.0)}]
    list [field $fixed_out cres_source] [field $fixed_out tt.cres_ff] [field $fixed_out ff_hot.cres_ff] \
        [near [field $fixed_out tt.c_off_ff] $off 1e-3]
} -result {option 3.000 3.000 1}

test sizing-6.16 {gate-line capacitance, hand calculation} -body {
    # C_gd * g_ds7 / g_pc * g_m5 / (g_m5 + g_mb5 + g_ds5 + g_ds7) with the tt operating point
    # 1.3832 mS, 0.23927 mS, 27.049 uS, 45.310 uS and g_pc 23.727 uS: 10 fF gives 15.585 fF.
    set hand [expr {10.0 * 45.310 / 23.727 * 1383.2 / (1383.2 + 239.27 + 27.049 + 45.310)}]
    list [near [expr {[sizing::gate_line_cap_f 10e-15] * 1e15}] $hand 1e-4] \
        [near $hand 15.585 1e-3] [sizing::gate_line_cap_f 0.0] \
        [near [field $bare_out tt.m5_gate_line_ff] \
            [expr {[field $bare_out tt.m5_overlap_ff] * $hand / 10.0}] 1e-3]
} -result {1 1 0.0 1}

# Run without the capacitor, because with it the term prints as a few hundredths of a fF
test sizing-6.17 {a wider M5 scales the gate-line term with its gate-drain edge} -body {
    lassign [run -m5 {sg13_lv_pmos 64 0.5 16} -pcdec none] status out
    set ratio [expr {[field $out tt.m5_gate_line_ff] / [field $out tt.m5_overlap_ff]}]
    set bare_ratio [expr {[field $bare_out tt.m5_gate_line_ff] / [field $bare_out tt.m5_overlap_ff]}]
    list [expr {$status in {0 1}}] [near $ratio $bare_ratio 1e-3] \
        [expr {[field $out tt.m5_gate_line_ff] > [field $bare_out tt.m5_gate_line_ff]}]
} -result {1 1 1}

test sizing-6.18 {drain geometry takes a whole-number width} -body {
    # w=3 ng=2 must give 1.5 um fingers, not the integer quotient 1
    lassign [sizing::drain_geometry 3 2] area perimeter
    list [near $area 0.57e-12 1e-9] [near $perimeter 3.76e-6 1e-9]
} -result {1 1}

test sizing-6.19 {pc capacitor, hand calculation} -body {
    # w=80u l=10u ng=8: WEcv = 10 - 2 * 0.015 + 0.015 = 9.985 um, LEcv = 10 - 2 * 0.025254
    # - 0.095922 = 9.85357 um, Cox = 3.9 eps0 / 1.9704 nm, plus two gate edges of LOV 25.254 nm
    # and CFRW 1e-16 F/um. ss divides both oxide terms by its TOXO factor of 1.04.
    set cox [expr {8.8541878176e-12 * 3.9 / 1.9704e-9}]
    set oxide [expr {8 * $cox * 9.985e-6 * (9.85357e-6 + 2 * 2.5254e-8)}]
    set fringe [expr {2 * 1e-16 * 9.985}]
    set hand [expr {$oxide + $fringe}]
    list [near [sizing::pc_cap_f tt {sg13_lv_pmos 80 10 8}] $hand 1e-6] \
        [near [sizing::pc_cap_f ss {sg13_lv_pmos 80 10 8}] [expr {$oxide / 1.04 + $fringe}] 1e-6] \
        [near [field $default_out tt.c_pc_pf] [expr {$hand * 1e12}] 1e-3] \
        [sizing::pc_cap_f tt none] [field $default_out pcdec] [field $bare_out tt.c_pc_pf]
} -result {1 1 1 0.0 {sg13_lv_pmos 80 10 8} 0.000}

test sizing-6.20 {gate-line term with the capacitor, hand calculation} -body {
    # 10 fF * g_ds7 * follower * g_pc / (g_pc^2 + (omega C_pc)^2) at 10 MHz with C_pc 10 pF:
    # omega C_pc = 628.32 uS, so the term falls to 0.0222 fF from 15.585 fF.
    set omega_c [expr {2 * acos(-1.0) * 10e6 * 10e-12 * 1e6}]
    set follower [expr {1383.2 / (1383.2 + 239.27 + 27.049 + 45.310)}]
    set hand [expr {10.0 * 45.310 * $follower * 23.727 / (23.727 ** 2 + $omega_c ** 2)}]
    set options [sizing::parse_options {}]
    set model [sizing::input_model $options tt]
    set gate_drain [dict get $model parts m5_overlap]
    set c_pc [dict get $model c_pc]
    set term_hand [expr {$gate_drain * 45.310 * $follower * 23.727
        / (23.727 ** 2 + (2 * acos(-1.0) * 10e6 * $c_pc * 1e6) ** 2)}]
    list [near [expr {[sizing::gate_line_cap_f 10e-15 10e-12] * 1e15}] $hand 1e-4] \
        [near $hand 0.022193 1e-3] \
        [near [dict get $model parts m5_gate_line] $term_hand 1e-4] \
        [expr {[dict get $model parts m5_gate_line] < 1e-15}]
} -result {1 1 1 1}

test sizing-6.21 {no capacitor gives the resistive gate-line term} -body {
    set old [expr {10e-15 * 45.310 / 23.727 * 1383.2 / (1383.2 + 239.27 + 27.049 + 45.310)}]
    lassign [run -pcdec 0] zero_status zero_out
    list [near [sizing::gate_line_cap_f 10e-15 0.0] $old 1e-4] \
        [expr {[sizing::gate_line_cap_f 10e-15 0.0] == [sizing::gate_line_cap_f 10e-15]}] \
        [field $bare_out pcdec] [field $bare_out tt.m5_gate_line_ff] [field $bare_out tt.c0_ff] \
        [expr {$zero_out eq $bare_out}]
} -result {1 1 none 22.61 364.96 1}

test sizing-6.22 {a larger capacitor lowers the gate-line term} -body {
    set small [sizing::gate_line_cap_f 10e-15 1e-12]
    set large [sizing::gate_line_cap_f 10e-15 2e-12]
    list [expr {$large < $small}] [expr {$small < [sizing::gate_line_cap_f 10e-15 0.0]}]
} -result {1 1}

test sizing-6.23 {pc capacitor limits are inclusive} -body {
    lassign [run -pcdec {sg13_lv_pmos 0.15 0.13 1}] small_status small_out
    lassign [run -pcdec {sg13_lv_pmos 10000 10 1000}] large_status large_out
    list [expr {$small_status in {0 1}}] [expr {$large_status in {0 1}}] [field $small_out pcdec] \
        [field $large_out pcdec]
} -result {1 1 {sg13_lv_pmos 0.15 0.13 1} {sg13_lv_pmos 10000 10 1000}}

# Input limits, exactly at each end
puts "running the input limit cases"

test sizing-6.24 {R_in limits are inclusive, as one number and in a corner dict} -body {
    set low [format %.17g $sizing::rin_least]
    set high [format %.17g $sizing::value_max]
    lassign [run -rin $low] low_status low_out
    lassign [run -rin $high] high_status high_out
    lassign [run -rin [list tt $low ss_cold $high ss_hot 245 ff_cold 245 ff_hot 245]] \
        dict_status dict_out
    list [expr {$low_status in {0 1}}] [field $low_out tt.rin_ohm] \
        [expr {$high_status in {0 1}}] [field $high_out ff_hot.rin_ohm] \
        [expr {$dict_status in {0 1}}] [field $dict_out tt.rin_ohm] [field $dict_out ss_cold.rin_ohm]
} -result {1 1 1 1e+06 1 1 1e+06}

test sizing-6.25 {bias limits are inclusive in a corner dict} -body {
    lassign $sizing::bias_range_ua low high
    set values [list tt $low ss_cold $high ss_hot 214 ff_cold 214 ff_hot 214]
    lassign [run -bias_ua $values] status out
    list [expr {$status in {0 1}}] [field $out tt.bias_ua] [field $out ss_cold.bias_ua]
} -result {1 1.00 1500.00}

test sizing-6.26 {C_0 and C_res limits are inclusive} -body {
    set high [format %.17g $sizing::value_max]
    lassign [run -c0_ff $high] c0_status c0_out
    lassign [run -cres_ff 0] bare_status bare_out
    lassign [run -cres_ff $high] full_status full_out
    list [expr {$c0_status in {0 1}}] [field $c0_out c0_source] \
        [expr {$bare_status in {0 1}}] [field $bare_out tt.cres_ff] \
        [expr {$full_status in {0 1}}] [field $full_out tt.cres_ff]
} -result {1 option 1 0.000 1 1000000.000}

test sizing-6.27 {unit capacitance limits are inclusive} -body {
    set low [format %.17g [sizing::unit_cap_ff $sizing::side_min_um typ]]
    set high [format %.17g [sizing::unit_cap_ff $sizing::side_max_um typ]]
    lassign [run -unit_ff $low] low_status low_out
    lassign [run -unit_ff $high] high_status high_out
    list [expr {$low_status in {0 1}}] [field $low_out side_um] \
        [expr {$high_status in {0 1}}] [field $high_out side_um]
} -result {1 2.00 1 30.00}

# No case can sit on the grid tolerance of 1e-6 step, because an accepted side lies a
# whole multiple of 2^-45 step from the grid and 1e-6 is not such a multiple.
test sizing-6.28 {side limits are inclusive and on the grid} -body {
    lassign [run -side_um [format %.17g $sizing::side_min_um]] low_status low_out
    lassign [run -side_um [format %.17g $sizing::side_max_um]] high_status high_out
    list [expr {$low_status in {0 1}}] [field $low_out side_um] [field $low_out unit_typ_ff] \
        [expr {$high_status in {0 1}}] [field $high_out side_um] [field $high_out unit_typ_ff]
} -result {1 2.00 6.320 1 30.00 1354.800}

set index 0
foreach {name arguments option} {
    "unknown device type"                {-m1 {sg13_hv_nmos 80 0.3 20}}     -m1
    "PMOS type for M2"                   {-m2 {sg13_lv_pmos 84 0.3 21}}     -m2
    "NMOS type for M5"                   {-m5 {sg13_lv_nmos 32 0.5 4}}      -m5
    "missing size"                       {-m1 {sg13_lv_nmos 80 0.3}}        -m1
    "size with a unit"                   {-m1 {sg13_lv_nmos 80u 0.3 20}}    -m1
    "garbled length"                     {-m5 {sg13_lv_pmos 32 0..5 4}}     -m5
    "fractional fingers"                 {-m2 {sg13_lv_nmos 84 0.3 2.5}}    -m2
    "zero fingers"                       {-m1 {sg13_lv_nmos 80 0.3 0}}      -m1
    "fingers just past the limit"        {-m1 {sg13_lv_nmos 1001 0.3 1001}} -m1
    "length just under the limit"        {-m1 {sg13_lv_nmos 80 0.129 20}}   -m1
    "length just over the limit"         {-m5 {sg13_lv_pmos 32 10.01 4}}    -m5
    "finger just under the limit"        {-m2 {sg13_lv_nmos 2.99 0.3 20}}   -m2
    "finger just over the limit"         {-m5 {sg13_lv_pmos 40.04 0.5 4}}   -m5
    "unbalanced braces"                  {-m1 "sg13_lv_nmos \{80 0.3 20"}   -m1
    "-bias_ua just under the limit"      {-bias_ua 0.999}                   -bias_ua
    "-bias_ua just over the limit"       {-bias_ua 1500.1}                  -bias_ua
    "-bias_ua abc"                       {-bias_ua abc}                     -bias_ua
    "-bias_ua dict missing a corner"     {-bias_ua {tt 224 ss_cold 160 ss_hot 265 ff_cold 195}} -bias_ua
    "-bias_ua dict with a zero"          {-bias_ua {tt 224 ss_cold 160 ss_hot 0 ff_cold 195 ff_hot 324}} -bias_ua
    "-m1 given twice"                    {-m1 {sg13_lv_nmos 80 0.3 20} -m1 {sg13_lv_nmos 80 0.3 20}} -m1
    "-m5 without a value"                {-m5}                              -m5
    "-pcdec abc"                         {-pcdec abc}                       -pcdec
    "-pcdec bare nonzero number"         {-pcdec 1}                         -pcdec
    "-pcdec zero written as 0.0"         {-pcdec 0.0}                       -pcdec
    "-pcdec NMOS type"                   {-pcdec {sg13_lv_nmos 80 10 8}}    -pcdec
    "-pcdec missing fingers"             {-pcdec {sg13_lv_pmos 80 10}}      -pcdec
    "-pcdec size with a unit"            {-pcdec {sg13_lv_pmos 80u 10 8}}   -pcdec
    "-pcdec unbalanced braces"           {-pcdec "sg13_lv_pmos \{80 10 8"}  -pcdec
    "-pcdec length just over the limit"  {-pcdec {sg13_lv_pmos 80 10.01 8}} -pcdec
    "-pcdec length just under the limit" {-pcdec {sg13_lv_pmos 80 0.129 8}} -pcdec
    "-pcdec finger just over the limit"  {-pcdec {sg13_lv_pmos 80.08 10 8}} -pcdec
    "-pcdec finger just under the limit" {-pcdec {sg13_lv_pmos 1.192 10 8}} -pcdec
    "-pcdec fingers just past the limit" {-pcdec {sg13_lv_pmos 10010 10 1001}} -pcdec
    "-pcdec zero fingers"                {-pcdec {sg13_lv_pmos 80 10 0}}    -pcdec
    "-pcdec given twice"                 {-pcdec none -pcdec none}          -pcdec
    "-pcdec without a value"             {-pcdec}                           -pcdec
} {
    incr index
    test sizing-7.$index "usage error: $name" \
        -body [list usage_summary $arguments $option] \
        -result {2 1 1 1 1}
}

test sizing-8.1 {card values match sg13g2_moslv_parm.lib} -body {
    set text [read_text [file join $models sg13g2_moslv_parm.lib]]
    set wrong {}
    foreach {device model} {sg13_lv_nmos sg13g2_lv_nmos_psp sg13_lv_pmos sg13g2_lv_pmos_psp} {
        set values [card_values $text $model]
        dict for {name value} [dict get $sizing::cards $device] {
            if {![dict exists $values $name] || ![near [dict get $values $name] $value 1e-9]} {
                lappend wrong $device.$name
            }
        }
    }
    return $wrong
} -result {}

test sizing-8.2 {process factors match cornerMOSlv.lib} -body {
    set text [read_text [file join $models cornerMOSlv.lib]]
    set wrong {}
    dict for {process devices} $sizing::process_factors {
        regexp ".LIB mos_$process\\n(.*?)\\.ENDL" $text -> block
        dict for {device factors} $devices {
            set prefix [string map {sg13_lv_ sg13g2_lv_} $device]
            dict for {name value} $factors {
                if {![regexp "\\.param ${prefix}_$name *= *(\[-0-9.eE+\]+)" $block -> found]
                    || ![near $found $value 1e-9]} {
                    lappend wrong $process.$device.$name
                }
            }
        }
    }
    return $wrong
} -result {}

test sizing-8.3 {layout terms match the sg13_lv_* subcircuits} -body {
    set text [read_text [file join $models sg13g2_moslv_mod.lib]]
    set found {}
    foreach device {nmos pmos} {
        regexp ".subckt sg13_lv_$device d g s b\\n\\+(\[^\\n\]*)" $text -> line
        foreach name {z1 z2 wmin} {
            regexp "$name=(\\S+)" $line -> value
            lappend found [near [expr {$value * 1e6}] [set sizing::${name}_um] 1e-9]
        }
    }
    return $found
} -result {1 1 1 1 1 1}

test sizing-8.4 {corner conditions match the locked table} -body {
    set found {}
    foreach block [lrange [split [string map {"\[\[" \x01} [read_text $limits]] \x01] 1 end] {
        if {[regexp {^corner\]\]} $block] && [regexp {name = "([^"]+)"} $block -> corner]} {
            regexp {process = "([^"]+)"} $block -> process
            regexp {temp = (-?[0-9.]+)} $block -> temp
            regexp {vdd = ([0-9.]+)} $block -> vdd
            if {![regexp {res = "([^"]+)"} $block -> res]} {
                set res typ
            }
            set expected [dict get $sizing::conditions $corner]
            lappend found [expr {$process eq [dict get $expected process]
                && $temp == [dict get $expected temp] && $vdd == [dict get $expected vdd]
                && $res eq [dict get $expected res]}]
        }
    }
    return $found
} -result {1 1 1 1 1}

# Bounds of the own rows that compare the script with the ac bench
set config [file join $root signoff ttd.toml]

proc row_bounds {text name} {
    foreach block [lrange [split [string map {"\[\[" \x01} $text] \x01] 1 end] {
        if {[regexp {^spec\]\]} $block] && [regexp "\nname = \"$name\"\n" $block]} {
            if {![regexp {\nmin = ([^\n]*)\n} $block -> low] || ![regexp {\nmax = ([^\n]*)\n} $block -> high]} {
                error "row $name has no min and max"
            }
            foreach value [list $low $high] {
                if {![sizing::is_number $value]} {
                    error "row $name has a bound \"$value\" that is not a number"
                }
            }
            return [list $low $high]
        }
    }
    error "no row $name"
}

test sizing-9.1 {c0_model bounds are tt.c0_ff less and more 10 %} -body {
    lassign [run] status out
    set c0 [field $out tt.c0_ff]
    lassign [row_bounds [read_text $config] c0_model] low high
    list $status [near $low [expr {0.9 * $c0}] 0.0005] [near $high [expr {1.1 * $c0}] 0.0005]
} -result {0 1 1}

test sizing-9.2 {tune_model bounds are tt.tune_ps less and more 10 %} -body {
    lassign [run] status out
    set tune [field $out tt.tune_ps]
    lassign [row_bounds [read_text $config] tune_model] low high
    list $status [near $low [expr {0.9 * $tune}] 0.0005] [near $high [expr {1.1 * $tune}] 0.0005]
} -result {0 1 1}

test sizing-9.3 {a bound 1 % off is caught} -body {
    lassign [run] status out
    set c0 [field $out tt.c0_ff]
    set text "\[\[spec\]\]\nname = \"c0_model\"\nmin = [expr {0.9 * $c0 * 1.01}]\nmax = [expr {1.1 * $c0}]\n"
    lassign [row_bounds $text c0_model] low high
    near $low [expr {0.9 * $c0}] 0.0005
} -result 0

test sizing-9.4 {a missing row fails} -body {
    row_bounds "\[\[spec\]\]\nname = \"other\"\nmin = 1\nmax = 2\n" c0_model
} -returnCodes error -result {no row c0_model}

test sizing-9.5 {a row without max fails} -body {
    row_bounds "\[\[spec\]\]\nname = \"c0_model\"\nmin = 1\n" c0_model
} -returnCodes error -result {row c0_model has no min and max}

test sizing-9.6 {a garbled bound fails} -body {
    row_bounds "\[\[spec\]\]\nname = \"c0_model\"\nmin = 3O8.2\nmax = 376.7\n" c0_model
} -returnCodes error -result {row c0_model has a bound "3O8.2" that is not a number}

# Missing values, named as such
puts "running the missing value cases"

set index 0
foreach {arguments option} {
    {-rin}                 -rin
    {-rin -c0_ff 330}      -rin
    {-c0_ff 330 -side_um}  -side_um
    {-m5}                  -m5
    {-pcdec}               -pcdec
} {
    incr index
    test sizing-10.$index "usage error: $option without a value says so" \
        -body [list missing_value $arguments] \
        -result [list 2 1 "sizing: $option needs a value. [sizing::allowed $option]"]
}

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
