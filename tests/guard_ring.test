# guard_ring check tests

package require tcltest 2.5
tcltest::configure -verbose {body error pass}
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root build tests guard_ring]
set magic [list magic -dnull -noconsole -rcfile \
    [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]]
cd $root

# Run a command and return its exit code and output
proc run {args} {
    set status [catch {exec {*}$args </dev/null 2>@1} output options]
    if {!$status} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error "could not run $args: $output"
    }
    return [list [lindex $code 2] $output]
}

# Run the check; return its exit code, whether "guard ring" appears anywhere
# in the output, and the check's own lines
proc check {args} {
    lassign [run {*}$::magic checks/guard_ring.tcl {*}$args] code output
    set marked [regexp -nocase {guard\s+ring} $output]
    set lines [lsearch -all -inline -regexp [split $output \n] {^(guard ring|ring check)}]
    return [list $code $marked {*}$lines]
}

# Check one case cell's pair in the case folder
proc case {cell args} {
    check $cell pair -dir $::cases {*}$args
}

# Setup
puts "guard_ring: case folder $cases"

test setup-1.1 {draw the case cells} -body {
    file delete -force $cases
    lassign [run {*}$magic tests/cases/guard_rings.tcl $cases] code output
    list $code [llength [glob -nocomplain -directory $cases case_*.mag]]
} -result {0 24}

test setup-1.2 {write a garbled layout, and a whole one cut short} -body {
    set channel [open [file join $cases case_garbled.mag] w]
    puts $channel "magic\ntech ihp-sg13g2\n<< psubdiff\nrect 0 0 x\nuse nmos_pair pair\n<< end >>"
    close $channel
    set channel [open [file join $cases case_whole.mag]]
    set lines [lrange [split [string trimright [read $channel]] \n] 0 end-1]
    close $channel
    set channel [open [file join $cases case_cut.mag] w]
    puts $channel [join $lines \n]
    close $channel
    lindex $lines end
} -result {box -80 -80 380 200}

# Rings that hold
puts "guard_ring: rings that hold"

test hold-1.1 {a whole ptap ring drawn as an instance around an NMOS pair} -body {
    case case_whole
} -result {0 0 {ring check: pair in case_whole is inside a closed ptap ring with contacts on all four sides, inner edge 0.500 0.500 0.500 0.500 um from it (left bottom right top, at most 2 um)}}

test hold-1.2 {a ring just inside the gap limit} -body {
    case case_near_top
} -match glob -result {0 0 {ring check: pair in case_near_top * 0.500 0.500 0.500 2.000 um from it *}}

test hold-1.3 {an ntap ring around a PMOS pair} -body {
    case case_pmos_ntap
} -match glob -result {0 0 {ring check: pair in case_pmos_ntap is inside a closed ntap ring *}}

test hold-1.4 {a wide ring at unequal gaps} -body {
    case case_wide
} -match glob -result {0 0 {ring check: * 1.000 1.500 1.000 0.200 um from it *}}

test hold-1.5 {a pair two levels down, by its instance path} -body {
    check case_deep pair_in/pair -dir $cases
} -match glob -result {0 0 {ring check: pair_in/pair in case_deep is inside a closed ptap ring *}}

test hold-1.6 {-gap raised to the far side's gap} -body {
    case case_far_top -gap 2.005
} -match glob -result {0 0 {ring check: * 0.500 0.500 0.500 2.005 um from it (left bottom right top, at most 2.005 um)}}

test hold-1.7 {a kit NMOS in a generator ring} -body {
    case case_kit_nmos
} -match glob -result {0 0 {ring check: pair in case_kit_nmos is inside a closed ptap ring *}}

test hold-1.8 {a kit PMOS in a generator ring} -body {
    case case_kit_pmos
} -match glob -result {0 0 {ring check: pair in case_kit_pmos is inside a closed ntap ring *}}

# Rings that fail
puts "guard_ring: rings that fail"

test fail-1.1 {a ring cut on the left} -body {
    case case_gap_left
} -result {1 1 {guard ring: the ptap ring is open on the left side of pair in case_gap_left}}

test fail-1.2 {a ring cut on the top} -body {
    case case_gap_top
} -result {1 1 {guard ring: the ptap ring is open on the top side of pair in case_gap_top}}

test fail-1.3 {an ntap ring around an NMOS pair} -body {
    case case_wrong_type
} -result {1 1 {guard ring: pair in case_wrong_type holds NMOS devices, which need a ptap ring, but the ring around it is ntap}}

test fail-1.4 {a ptap ring around a PMOS pair} -body {
    case case_pmos_ptap
} -result {1 1 {guard ring: pair in case_pmos_ptap holds PMOS devices, which need an ntap ring, but the ring around it is ptap}}

test fail-1.5 {a ring just past the gap limit on the top} -body {
    case case_far_top
} -result {1 1 {guard ring: the ptap ring's inner edge lies 2.005 um on the top side of pair in case_far_top, more than the 2 um allowed}}

test fail-1.6 {a ring just past the gap limit on the left} -body {
    case case_far_left
} -match glob -result {1 1 {guard ring: * 2.005 um on the left side of pair in case_far_left, *}}

test fail-1.7 {two far sides, the left one further} -body {
    case case_far_left_more
} -match glob -result {1 1 {guard ring: * 2.300 um on the left side, 2.100 um on the right side of pair *}}

test fail-1.8 {two far sides, the right one further} -body {
    case case_far_right_more
} -match glob -result {1 1 {guard ring: * 2.100 um on the left side, 2.300 um on the right side of pair *}}

test fail-1.9 {-gap just below the far side's gap} -body {
    case case_near_top -gap 1.995
} -match glob -result {1 1 {guard ring: * 2.000 um on the top side of pair in case_near_top, more than the 1.995 um allowed}}

test fail-1.10 {a far ring that is also cut} -body {
    case case_far_open
} -result {1 1 {guard ring: the ptap ring is open on the left side of pair in case_far_open}}

test fail-1.11 {no contacts on the top side} -body {
    case case_bare_top
} -result {1 1 {guard ring: no contacts on the top side of the ptap ring around pair in case_bare_top}}

test fail-1.12 {no contacts on the left side} -body {
    case case_bare_left
} -result {1 1 {guard ring: no contacts on the left side of the ptap ring around pair in case_bare_left}}

test fail-1.13 {no ring} -body {
    case case_none
} -result {1 1 {guard ring: no ptap ring around pair in case_none}}

test fail-1.14 {a ring that reaches into the pair's box} -body {
    case case_into_box
} -result {1 1 {guard ring: the ptap ring reaches into the box of pair in case_into_box}}

test fail-1.15 {an ntap ring whose well does not reach the PMOS pair} -body {
    case case_pmos_split
} -result {1 1 {guard ring: the n-well under the ntap ring does not reach the PMOS devices of pair in case_pmos_split}}

# Inputs that cannot be judged
puts "guard_ring: inputs that cannot be judged"

test input-1.1 {a missing layout file} -body {
    case case_nowhere
} -match glob -result {2 0 {ring check error: no layout */case_nowhere.mag}}

test input-1.2 {a missing instance} -body {
    check case_whole pear -dir $cases
} -result {2 0 {ring check error: case_whole has no instance pear}}

test input-1.3 {a missing folder} -body {
    check case_whole pair -dir [file join $cases nowhere]
} -match glob -result {2 0 {ring check error: no layout */nowhere/case_whole.mag}}

test input-1.4 {a cell below the top that cannot be read} -body {
    case case_lost
} -match glob -result {2 0 {ring check error: cells below case_lost could not be read * lost_pair}}

test input-1.5 {a garbled layout file} -body {
    case case_garbled
} -match glob -result {2 0 {ring check error: */case_garbled.mag is garbled on line 3: '<< psubdiff'}}

test input-1.6 {a whole ring in a layout cut short} -body {
    case case_cut
} -match glob -result {2 0 {ring check error: */case_cut.mag is cut short*}}

test input-1.7 {an instance with NMOS and PMOS devices} -body {
    case case_mixed
} -match glob -result {2 0 {ring check error: pair in case_mixed holds both NMOS and PMOS devices*}}

test input-1.8 {an instance with no MOS device} -body {
    case case_metal
} -result {2 0 {ring check error: pair in case_metal holds no MOS device}}

test input-1.9 {no arguments} -body {
    check
} -match glob -result {2 0 {ring check error: expected a cell and an instance; usage: *}}

test input-1.10 {a cell without an instance} -body {
    check case_whole
} -match glob -result {2 0 {ring check error: expected a cell and an instance*}}

test input-1.11 {-gap that is no number} -body {
    case case_whole -gap abc
} -result {2 0 {ring check error: -gap must be a number above 0 and at most 50 um, got 'abc'}}

test input-1.12 {-gap 0} -body {
    case case_whole -gap 0
} -match glob -result {2 0 {ring check error: -gap must be a number above 0*'0'}}

test input-1.13 {-gap just above 50 um} -body {
    case case_whole -gap 50.001
} -match glob -result {2 0 {ring check error: -gap must be * at most 50 um, got '50.001'}}

test input-1.14 {-gap without a value} -body {
    case case_whole -gap
} -match glob -result {2 0 {ring check error: options come in pairs*-gap*}}

test input-1.15 {an unknown option} -body {
    case case_whole -gapp 2
} -result {2 0 {ring check error: unknown option '-gapp' (known: -gap, -dir)}}

test input-1.16 {an instance path with an empty step} -body {
    check case_deep pair_in//pair -dir $cases
} -match glob -result {2 0 {ring check error: the instance must be a path *}}

test input-1.17 {a cell name with a space} -body {
    check {case whole} pair -dir $cases
} -match glob -result {2 0 {ring check error: the cell must be one name *}}

# make check-guard
puts "guard_ring: make check-guard"

test make-1.1 {pairs whose rings hold pass} -body {
    lindex [run make check-guard GUARD_DIR=$cases "GUARD_PAIRS=case_whole:pair case_pmos_ntap:pair"] 0
} -result 0

test make-1.2 {one pair whose ring fails fails the target} -body {
    lindex [run make check-guard GUARD_DIR=$cases "GUARD_PAIRS=case_whole:pair case_gap_left:pair"] 0
} -result 2

test make-1.3 {an empty list fails} -body {
    lassign [run make check-guard GUARD_DIR=$cases GUARD_PAIRS=] code output
    list $code [regexp {GUARD_PAIRS names no CELL:INSTANCE} $output]
} -result {2 1}

test make-1.4 {a pair without an instance fails} -body {
    lassign [run make check-guard GUARD_DIR=$cases GUARD_PAIRS=case_whole] code output
    list $code [regexp {'case_whole' is not CELL:INSTANCE} $output]
} -result {2 1}

test make-1.5 {a missing cell fails} -body {
    lindex [run make check-guard GUARD_DIR=$cases GUARD_PAIRS=case_nowhere:pair] 0
} -result 2

# Summary
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
