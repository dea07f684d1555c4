package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set script [file join $root scripts fixed_gate_settle.tcl]

# the figures that the script prints, as a dict
proc settle_run {args} {
    set figures [dict create]
    foreach line [split [exec tclsh $::script {*}$args] \n] {
        lassign $line name equals value
        dict set figures $name $value
    }
    return $figures
}

proc near {value expected} {
    expr {abs($value - $expected) < 0.003}
}

# known answers, in both orders

test fixed-gate-settle-known {each column's waveform gives its own figure} -body {
    set figures [settle_run [file join $::cases settle_exponential.txt] [file join $::cases settle_delayed.txt]]
    list [near [dict get $figures settle_replica_us] [expr {0.1 * log(1000.0)}]] \
        [near [dict get $figures settle_fixed_us] [expr {0.05 + 0.05 * log(1000.0)}]]
} -result {1 1}

test fixed-gate-settle-swapped {the waveforms swapped swap the figures} -body {
    set figures [settle_run [file join $::cases settle_delayed.txt] [file join $::cases settle_exponential.txt]]
    list [near [dict get $figures settle_replica_us] [expr {0.05 + 0.05 * log(1000.0)}]] \
        [near [dict get $figures settle_fixed_us] [expr {0.1 * log(1000.0)}]]
} -result {1 1}

test fixed-gate-settle-run-folder {without arguments the files come from the signoff run folder} -setup {
    set folder [makeDirectory fixed_gate_run]
    file copy [file join $::cases settle_exponential.txt] [file join $folder out_replica.txt]
    file copy [file join $::cases settle_late_kick.txt] [file join $folder out_fixed.txt]
    set ::env(SIGNOFF_DIR) $folder
} -body {
    set figures [settle_run]
    list [near [dict get $figures settle_replica_us] [expr {0.1 * log(1000.0)}]] \
        [near [dict get $figures settle_fixed_us] [expr {1.5 + 0.02 * log(20.0)}]] \
        [near [dict get $figures settle_step_fixed_v] 1.0]
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    removeDirectory fixed_gate_run
} -result {1 1 1}

# inputs that must fail

test fixed-gate-settle-missing {a missing waveform fails the run after the other column's figure} -body {
    set status [catch {exec tclsh $::script [file join $::cases settle_exponential.txt] [file join $::cases settle_absent.txt]} output]
    list $status [regexp {settle_replica_us = 0\.69} $output] [string match {*no waveform file*settle_absent.txt*} $output] \
        [string match {*no settling time for the fixed column*} $output]
} -result {1 1 1 1}

test fixed-gate-settle-garbled {a garbled waveform fails} -body {
    set status [catch {exec tclsh $::script [file join $::cases settle_garbled.txt] [file join $::cases settle_exponential.txt]} output]
    list $status [string match {*unparsed line*} $output] [string match {*no settling time for the replica column*} $output]
} -result {1 1 1}

test fixed-gate-settle-wrong-step {a column whose step is not 1 V fails} -body {
    set status [catch {exec tclsh $::script [file join $::cases settle_exponential.txt] [file join $::cases settle_half_step.txt]} output]
    list $status [string match {*fixed column: output step of 0.5000 V*} $output]
} -result {1 1}

test fixed-gate-settle-one-argument {one waveform alone is a usage error} -body {
    exec tclsh $::script [file join $::cases settle_exponential.txt]
} -returnCodes error -match glob -result {*usage: fixed_gate_settle.tcl*}

cleanupTests
