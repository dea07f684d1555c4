package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts settle.tcl]
set cases [file join $root tests cases]

proc settle_case {name} {
    lassign [settle::read_waveform [file join $::cases $name]] times values
    return [settle::measure $times $values]
}

# known answers

test settle-exponential {tau 100 ns settles in tau ln(1000) after the edge} -body {
    set result [settle_case settle_exponential.txt]
    expr {abs([dict get $result settle_us] - 0.1 * log(1000.0)) < 0.003}
} -result 1

test settle-exponential-step {the step is measured from the edge to the final mean} -body {
    set result [settle_case settle_exponential.txt]
    list [expr {abs([dict get $result step_v] - 1.0) < 1e-4}] [expr {abs([dict get $result final_v] - 1.8) < 1e-4}]
} -result {1 1}

test settle-delayed {a response that starts 50 ns late counts from the edge} -body {
    set result [settle_case settle_delayed.txt]
    expr {abs([dict get $result settle_us] - (0.05 + 0.05 * log(1000.0))) < 0.003}
} -result 1

test settle-late-kick {a kick at 2.7 us is the last exit, so it sets the figure} -body {
    set result [settle_case settle_late_kick.txt]
    expr {abs([dict get $result settle_us] - (1.5 + 0.02 * log(20.0))) < 0.003}
} -result 1

# worst pick in both orders

# the 10 ns samples put the band's edge 2/3 and 49/50 of a sample after each pulse
test settle-large-then-small {the later, smaller excursion is the last exit} -body {
    set result [settle_case settle_large_then_small.txt]
    expr {abs([dict get $result settle_us] - (0.82 + 0.01 * 2.0 / 3.0)) < 0.0005}
} -result 1

test settle-small-then-large {the later, larger excursion is the last exit} -body {
    set result [settle_case settle_small_then_large.txt]
    expr {abs([dict get $result settle_us] - (0.82 + 0.01 * 49.0 / 50.0)) < 0.0005}
} -result 1

# steps that must not pass

test settle-returns {a step that returns to its start has no 1 V step} -body {
    settle_case settle_returns.txt
} -returnCodes error -match glob -result {output step of *is not 1.0 V*}

test settle-wrong-sign {a falling output is a wrong-sign gain} -body {
    settle_case settle_wrong_sign.txt
} -returnCodes error -match glob -result {output step of -1.0000 V*}

test settle-half-step {a 0.5 V step is not 1 V within 5%} -body {
    settle_case settle_half_step.txt
} -returnCodes error -match glob -result {output step of 0.5000 V*}

test settle-short-record {a record that ends with the row can't give the final value} -body {
    settle_case settle_short_record.txt
} -returnCodes error -match glob -result {waveform ends at *}

# each mode's own step

test settle-gain1-step {a 0.6 V step settles in tau ln(1000) against its own nominal} -body {
    lassign [settle::read_waveform [file join $::cases settle_gain1_step.txt]] times values
    set result [settle::measure $times $values {} [settle::read_step [file join $::cases settle_step_0v6.txt]]]
    list [expr {abs([dict get $result settle_us] - 0.06 * log(1000.0)) < 0.003}] [expr {abs([dict get $result step_v] - 0.6) < 1e-4}]
} -result {1 1}

test settle-gain1-against-1v {a 0.6 V step is no 1 V step} -body {
    lassign [settle::read_waveform [file join $::cases settle_gain1_step.txt]] times values
    settle::measure $times $values {} 1.0
} -returnCodes error -match glob -result {output step of 0.6000 V is not 1.0 V*}

test settle-1v-against-gain1 {a 1 V step is no 0.6 V step} -body {
    lassign [settle::read_waveform [file join $::cases settle_exponential.txt]] times values
    settle::measure $times $values {} 0.6
} -returnCodes error -match glob -result {output step of 1.0000 V is not 0.6 V*}

test settle-step-garbled {a step file that is not one number fails} -body {
    settle::read_step [file join $::cases settle_step_garbled.txt]
} -returnCodes error -match glob -result {unparsed step *}

test settle-step-missing {a missing step file fails} -body {
    settle::read_step [file join $::cases settle_step_nonexistent.txt]
} -returnCodes error -match glob -result {no step file *}

# damaged input

test settle-missing {a missing file fails} -body {
    settle_case settle_nonexistent.txt
} -returnCodes error -match glob -result {no waveform file *}

test settle-empty {an empty file fails} -body {
    settle_case settle_empty.txt
} -returnCodes error -match glob -result {too few samples *}

test settle-truncated {a record cut off after the edge fails} -body {
    settle_case settle_truncated.txt
} -returnCodes error -match glob -result {waveform ends at *}

test settle-garbled {an error line in the record fails} -body {
    settle_case settle_garbled.txt
} -returnCodes error -match glob -result {unparsed line *}

test settle-script-exit {the script exits non-zero and prints no figure on a bad record} -body {
    set status [catch {exec tclsh [file join $::root scripts settle.tcl] [file join $::cases settle_garbled.txt]} output]
    list $status [string match *settle_us* $output]
} -result {1 0}

test settle-script-figure {the script prints the figure on a good record} -body {
    set output [exec tclsh [file join $::root scripts settle.tcl] [file join $::cases settle_exponential.txt] [file join $::cases settle_step_1v.txt]]
    regexp {settle_us = 0\.69} $output
} -result 1

test settle-script-no-step {the script fails without the mode's step} -body {
    set status [catch {exec tclsh [file join $::root scripts settle.tcl] [file join $::cases settle_exponential.txt] [file join $::cases settle_step_nonexistent.txt]} output]
    list $status [string match *settle_us* $output]
} -result {1 0}

cleanupTests
