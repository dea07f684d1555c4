package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts offset_mean.tcl]
set cases [file join $root tests cases]

proc offset_case {name} {
    offset_mean::statistics [offset_mean::collect [file join $::cases $name]]
}

test offset-mean {the mean and sigma of four known samples} -body {
    set result [offset_case offset_good]
    list [dict get $result samples] \
        [expr {abs([dict get $result offset_mean_mv] - 0.5) < 1e-9}] \
        [expr {abs([dict get $result offset_sigma_mv] - sqrt(2.125 / 3.0)) < 1e-9}]
} -result {4 1 1}

test offset-sign {the mean keeps its sign} -body {
    set result [offset_mean::statistics {-1.0 -2.0 -3.0}]
    dict get $result offset_mean_mv
} -result -2.0

test offset-missing {a sample without its figure fails} -body {
    offset_case offset_missing
} -returnCodes error -match glob -result {0 offset_mv lines in *tt_sample_3*}

test offset-garbled {a figure that does not parse fails} -body {
    offset_case offset_garbled
} -returnCodes error -match glob -result {unparsed offset_mv *}

test offset-twice {two figures in one sample fail} -body {
    offset_case offset_twice
} -returnCodes error -match glob -result {2 offset_mv lines *}

test offset-empty {a run with no samples fails} -body {
    offset_case offset_empty
} -returnCodes error -match glob -result {fewer than two mismatch samples *}

test offset-script-exit {the script exits non-zero on a missing figure} -body {
    set status [catch {exec tclsh [file join $::root scripts offset_mean.tcl] [file join $::cases offset_missing]} output]
    list $status [string match {*offset_mean_mv =*} $output]
} -result {1 0}

cleanupTests
