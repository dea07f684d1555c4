package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts layout_rules.tcl]

# the layouts are written afresh by the case generator for every run
set cases [file join $root build tests layout_rules]
file delete -force $cases
file mkdir $cases

test rules-cases {the case generator writes its layouts} -body {
    exec $::env(PYTHON_EXE) [file join $root tests cases make_layout_cases.py] $cases
    llength [glob -directory $cases *.gds]
} -result 27

# exit status and output of the rule script on the named cases
proc rules {args} {
    set paths {}
    foreach name $args {
        lappend paths [file join $::cases $name.gds]
    }
    return [run_script {*}$paths]
}

proc run_script {args} {
    set status [catch {exec tclsh $::script {*}$args 2>@1} output]
    regsub {\s*child process exited abnormally$} $output "" output
    return [list $status $output]
}

proc line {output rule} {
    foreach line [split $output \n] {
        if {[regexp "^\\S+ $rule: " $line]} {
            return $line
        }
    }
    return "no line for $rule"
}

test rules-lu-far {an N+ strip whose far end is 20.5 um from its tie fails} -body {
    lassign [rules lu_far] status output
    list $status [line $output LU.b] [string match "*failed: LU.b in lu_far*" $output]
} -result {1 {lu_far LU.b: FAIL, 20.500 um from the nearest substrate tie at 21.499 0.500 (at most 20 um)} 1}

test rules-lu-near {the same strip ending 19.5 um from its tie passes} -body {
    lassign [rules lu_near] status output
    list $status [line $output LU.b]
} -result {0 {lu_near LU.b: 19.500 um at worst from a substrate tie, at 20.499 0.500 (at most 20 um)}}

test rules-lu-diagonal-far {a corner 20.5 um away along a diagonal fails} -body {
    lassign [rules lu_diagonal_far] status output
    list $status [regexp {LU.b: FAIL, 20.50[01] um} $output]
} -result {1 1}

test rules-lu-diagonal-near {a corner 19.5 um away along a diagonal passes} -body {
    lassign [rules lu_diagonal_near] status output
    list $status [regexp {LU.b: 19.50[01] um at worst} $output]
} -result {0 1}

test rules-lu-untied {an N+ area with no tie at all fails} -body {
    lassign [rules lu_untied] status output
    list $status [line $output LU.b]
} -result {1 {lu_untied LU.b: FAIL, no substrate tie for the N+ area at 0.500 0.500}}

test rules-lu-tie-in-well {p+ inside an NWell is no substrate tie} -body {
    lassign [rules lu_tie_in_well] status output
    list $status [string match "*no substrate tie*" [line $output LU.b]]
} -result {1 1}

test rules-lu-n-in-well {an N+ area inside an NWell is left out} -body {
    lassign [rules lu_n_in_well] status output
    list $status [regexp {LU.b: 15.000 um at worst} $output]
} -result {0 1}

test rules-lu-order {the worst of 15 and 18 um is 18 um on either side} -body {
    set found {}
    foreach name {lu_order_a lu_order_b} {
        lassign [rules $name] status output
        lappend found $status [regexp {LU.b: 18.000 um at worst} $output]
    }
    set found
} -result {0 1 0 1}

test rules-m1-close {Metal1 0.21 um beside a 0.35 um line over 2 um fails} -body {
    lassign [rules m1_close] status output
    list $status [line $output M1.e] [string match "*failed: M1.e in m1_close*" $output]
} -result {1 {m1_close M1.e: FAIL, 0.210 um beside a line wider than 0.3 um at 1.000 0.455 (at least 0.22 um)} 1}

test rules-m1-limit {Metal1 0.22 um beside a 0.35 um line passes} -body {
    lassign [rules m1_limit] status output
    list $status [regexp {M1.e: 0.220 um at worst} $output]
} -result {0 1}

test rules-m1-both-wide {two 0.35 um Metal1 lines 0.21 um apart fail} -body {
    lassign [rules m1_both_wide] status output
    list $status [regexp {M1.e: FAIL, 0.210 um} $output]
} -result {1 1}

test rules-m1-not-wide {0.3 um lines are not wide, so 0.2 um between them passes} -body {
    lassign [rules m1_not_wide] status output
    list $status [line $output M1.e]
} -result {0 {m1_not_wide M1.e: nothing within 0.44 um of a line wider than 0.3 um}}

test rules-m1-run-limit {a parallel run of exactly 1 um passes} -body {
    lassign [rules m1_run_limit] status output
    list $status [string match "*nothing within*" [line $output M1.e]]
} -result {0 1}

test rules-m1-run-over {a parallel run of 1.1 um fails} -body {
    lassign [rules m1_run_over] status output
    list $status [regexp {M1.e: FAIL, 0.210 um} $output]
} -result {1 1}

test rules-m2-close {Metal2 0.23 um beside a 0.4 um line fails} -body {
    lassign [rules m2_close] status output
    list $status [regexp {M2.e: FAIL, 0.230 um} $output]
} -result {1 1}

test rules-m2-limit {Metal2 0.24 um beside a 0.4 um line passes} -body {
    lassign [rules m2_limit] status output
    list $status [regexp {M2.e: 0.240 um at worst} $output]
} -result {0 1}

test rules-m5-close {Metal5 0.23 um beside a 0.4 um line fails} -body {
    lassign [rules m5_close] status output
    list $status [regexp {M5.e: FAIL, 0.230 um} $output] [regexp {M2.e: FAIL} $output]
} -result {1 1 0}

test rules-m1-wide-close {10.5 um Metal1 lines 0.55 um apart over 12 um fail} -body {
    lassign [rules m1_wide_close] status output
    list $status [line $output M1.f] [regexp {M1.e: FAIL} $output]
} -result {1 {m1_wide_close M1.f: FAIL, 0.550 um beside a line wider than 10 um at 6.000 10.775 (at least 0.6 um)} 0}

test rules-m1-wide-limit {the same lines 0.6 um apart pass} -body {
    lassign [rules m1_wide_limit] status output
    list $status [regexp {M1.f: 0.600 um at worst} $output]
} -result {0 1}

test rules-m4-wide-close {10.5 um Metal4 lines 0.55 um apart fail} -body {
    lassign [rules m4_wide_close] status output
    list $status [regexp {M4.f: FAIL, 0.550 um} $output]
} -result {1 1}

test rules-tm2-close {TopMetal2 lines of 6 um, 4.9 um apart over 60 um, fail} -body {
    lassign [rules tm2_close] status output
    list $status [line $output TM2.bR]
} -result {1 {tm2_close TM2.bR: FAIL, 4.900 um beside a line wider than 5 um at 30.000 8.450 (at least 5 um)}}

test rules-tm2-limit {the same lines 5 um apart pass} -body {
    lassign [rules tm2_limit] status output
    list $status [regexp {TM2.bR: 5.000 um at worst} $output]
} -result {0 1}

test rules-m1-order {the worst of 0.25 and 0.30 um is 0.25 um on either side} -body {
    set found {}
    foreach name {m1_order_a m1_order_b} {
        lassign [rules $name] status output
        lappend found $status [regexp {M1.e: 0.250 um at worst} $output]
    }
    set found
} -result {0 1 0 1}

test rules-clean {a clean layout passes with every figure} -body {
    lassign [rules clean] status output
    list $status [line $output LU.b] [line $output M1.e] [line $output M2.e] [line $output TM2.bR] [lindex [split $output \n] end]
} -result {0 {clean LU.b: 5.000 um at worst from a substrate tie, at 5.999 0.500 (at most 20 um)} {clean M1.e: 0.300 um at worst beside a line wider than 0.3 um, at 2.500 3.650 (at least 0.22 um)} {clean M2.e: 0.400 um at worst beside a line wider than 0.39 um, at 2.500 3.700 (at least 0.24 um)} {clean TM2.bR: 6.000 um at worst beside a line wider than 5 um, at 30.000 19.000 (at least 5 um)} {layout rules met in clean}}

test rules-two-layouts {one broken layout fails the run in either order} -body {
    set found {}
    foreach names {{clean m1_close} {m1_close clean}} {
        lassign [rules {*}$names] status output
        lappend found $status [string match "*failed: M1.e in m1_close" $output]
    }
    set found
} -result {1 1 1 1}

test rules-two-clean {two clean layouts pass} -body {
    lassign [rules clean lu_near] status output
    list $status [lindex [split $output \n] end]
} -result {0 {layout rules met in clean, lu_near}}

test rules-missing {a layout that is not there fails} -body {
    lassign [rules no_such_case] status output
    list $status [string match "*no layout *no_such_case.gds*" $output]
} -result {1 1}

test rules-garbled {a file that is no GDS fails} -body {
    set path [file join $::cases garbled.gds]
    set channel [open $path w]
    puts $channel "not a stream file"
    close $channel
    lassign [rules garbled] status output
    list $status [string match "*geometry failed on *garbled.gds*" $output]
} -result {1 1}

test rules-empty {a layout with no shapes fails} -body {
    lassign [rules empty] status output
    list $status [string match "*has no shapes*" $output]
} -result {1 1}

test rules-no-argument {no layout at all fails} -body {
    run_script
} -result {1 {layout_rules: no layout given}}

test rules-no-python {without PYTHON_EXE the check fails} -body {
    set saved $::env(PYTHON_EXE)
    unset ::env(PYTHON_EXE)
    lassign [run_script [file join $::cases clean.gds]] status output
    set ::env(PYTHON_EXE) $saved
    list $status [string match "*PYTHON_EXE is not set*" $output]
} -result {1 1}

# stand-ins for the geometry that print what the judging must refuse
proc fake_geometry {name text} {
    set path [file join $::cases $name.sh]
    set channel [open $path w]
    puts $channel "#!/bin/sh\ncat <<'EOF'\n$text\nEOF"
    close $channel
    file attributes $path -permissions 0755
    return $path
}

proc with_geometry {path} {
    set saved $::env(PYTHON_EXE)
    set ::env(PYTHON_EXE) $path
    set result [run_script [file join $::cases clean.gds]]
    set ::env(PYTHON_EXE) $saved
    return $result
}

test rules-truncated {geometry output without its end fails} -body {
    lassign [with_geometry [fake_geometry truncated "cell clean\nLU.b 5.0 1.0 1.0"]] status output
    list $status [string match "*incomplete*" $output]
} -result {1 1}

test rules-unparsed {a figure without its place fails} -body {
    lassign [with_geometry [fake_geometry unparsed "cell clean\nLU.b 5.0\nend clean"]] status output
    list $status [string match "*unparsed line*LU.b 5.0*" $output]
} -result {1 1}

test rules-garbled-figure {a figure that is no number fails} -body {
    lassign [with_geometry [fake_geometry nan "cell clean\nLU.b nan 1.0 1.0\nend clean"]] status output
    list $status [string match "*unparsed line*" $output]
} -result {1 1}

test rules-rule-missing {geometry that leaves a rule out fails} -body {
    lassign [with_geometry [fake_geometry short "cell clean\nLU.b 5.0 1.0 1.0\nend clean"]] status output
    list $status [string match "*no figure for M1.e*" $output]
} -result {1 1}

cleanupTests
