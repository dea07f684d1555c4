package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set script [file join $root scripts fixed_gate_settle.tcl]

proc case_paths {args} {
    lmap name $args {file join $::cases $name}
}

# exit status, the figures that the script prints as a dict, and what it wrote to stderr
proc settle_run {args} {
    set status [catch {exec tclsh $::script {*}$args 2>@1} output]
    set figures [dict create]
    set notes {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        } elseif {$line ne ""} {
            lappend notes $line
        }
    }
    return [list $status $figures $notes]
}

proc near {value expected} {
    expr {abs($value - $expected) < 0.003}
}

set exponential_us [expr {0.1 * log(1000.0)}]
set delayed_us [expr {0.05 + 0.05 * log(1000.0)}]
set late_kick_us [expr {1.5 + 0.02 * log(20.0)}]
set gain1_us [expr {0.06 * log(1000.0)}]

# known answers, in both orders

test fixed-gate-settle-known {each column's waveform gives its own figure} -body {
    lassign [settle_run {*}[case_paths settle_step_1v.txt settle_exponential.txt settle_delayed.txt settle_late_kick.txt]] status figures
    list $status [near [dict get $figures settle_replica_us] $::exponential_us] \
        [near [dict get $figures settle_fixed_us] $::delayed_us] [near [dict get $figures settle_shorted_us] $::late_kick_us] \
        [near [dict get $figures settle_step_shorted_v] 1.0]
} -result {0 1 1 1 1}

test fixed-gate-settle-swapped {the waveforms swapped swap the figures} -body {
    lassign [settle_run {*}[case_paths settle_step_1v.txt settle_late_kick.txt settle_exponential.txt settle_delayed.txt]] status figures
    list $status [near [dict get $figures settle_replica_us] $::late_kick_us] \
        [near [dict get $figures settle_fixed_us] $::exponential_us] [near [dict get $figures settle_shorted_us] $::delayed_us]
} -result {0 1 1 1}

test fixed-gate-settle-mode-step {the gain 1 mode is judged against its own 0.6 V step} -body {
    lassign [settle_run {*}[case_paths settle_step_0v6.txt settle_gain1_step.txt settle_gain1_step.txt settle_gain1_step.txt]] status figures
    list $status [near [dict get $figures settle_fixed_us] $::gain1_us] [near [dict get $figures settle_step_fixed_v] 0.6]
} -result {0 1 1}

test fixed-gate-settle-run-folder {without arguments the files come from the signoff run folder} -setup {
    set folder [makeDirectory fixed_gate_run]
    file copy [file join $::cases settle_step_1v.txt] [file join $folder step.txt]
    file copy [file join $::cases settle_exponential.txt] [file join $folder out_replica.txt]
    file copy [file join $::cases settle_late_kick.txt] [file join $folder out_fixed.txt]
    file copy [file join $::cases settle_delayed.txt] [file join $folder out_shorted.txt]
    set ::env(SIGNOFF_DIR) $folder
} -body {
    lassign [settle_run] status figures
    list $status [near [dict get $figures settle_replica_us] $::exponential_us] \
        [near [dict get $figures settle_fixed_us] $::late_kick_us] [near [dict get $figures settle_shorted_us] $::delayed_us]
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    removeDirectory fixed_gate_run
} -result {0 1 1 1}

# a column that can't be judged gives no figure and says why, and the others keep theirs

test fixed-gate-settle-missing {a missing waveform leaves its column without a figure} -body {
    lassign [settle_run {*}[case_paths settle_step_1v.txt settle_exponential.txt settle_absent.txt settle_delayed.txt]] status figures notes
    list $status [dict exists $figures settle_fixed_us] [near [dict get $figures settle_replica_us] $::exponential_us] \
        [near [dict get $figures settle_shorted_us] $::delayed_us] \
        [string match {*no settling time for the fixed column: no waveform file*settle_absent.txt*} $notes]
} -result {0 0 1 1 1}

test fixed-gate-settle-garbled {a garbled waveform leaves its column without a figure} -body {
    lassign [settle_run {*}[case_paths settle_step_1v.txt settle_garbled.txt settle_exponential.txt settle_delayed.txt]] status figures notes
    list $status [dict exists $figures settle_replica_us] [dict exists $figures settle_fixed_us] \
        [string match {*no settling time for the replica column: unparsed line*} $notes]
} -result {0 0 1 1}

test fixed-gate-settle-wrong-step {a column whose step is not the mode's gives no figure} -body {
    lassign [settle_run {*}[case_paths settle_step_1v.txt settle_exponential.txt settle_delayed.txt settle_half_step.txt]] status figures notes
    list $status [dict exists $figures settle_shorted_us] \
        [string match {*shorted column: output step of 0.5000 V is not 1.0 V*} $notes]
} -result {0 0 1}

test fixed-gate-settle-1v-in-gain1 {a 1 V step in the gain 1 mode gives no figure} -body {
    lassign [settle_run {*}[case_paths settle_step_0v6.txt settle_gain1_step.txt settle_exponential.txt settle_gain1_step.txt]] status figures notes
    list $status [dict exists $figures settle_fixed_us] [near [dict get $figures settle_shorted_us] $::gain1_us] \
        [string match {*fixed column: output step of 1.0000 V is not 0.6 V*} $notes]
} -result {0 0 1 1}

# inputs that must fail the run

test fixed-gate-settle-none {no column judged fails the run} -body {
    lassign [settle_run {*}[case_paths settle_step_1v.txt settle_absent.txt settle_garbled.txt settle_half_step.txt]] status figures notes
    list $status [dict size $figures] [string match {*no column gave a settling time*} $notes]
} -result {1 0 1}

test fixed-gate-settle-no-step {a missing step file fails the run} -body {
    lassign [settle_run {*}[case_paths settle_step_absent.txt settle_exponential.txt settle_exponential.txt settle_exponential.txt]] status figures notes
    list $status [dict size $figures] [string match {*no step file*} $notes]
} -result {1 0 1}

test fixed-gate-settle-garbled-step {a step file that is not one number fails the run} -body {
    lassign [settle_run {*}[case_paths settle_step_garbled.txt settle_exponential.txt settle_exponential.txt settle_exponential.txt]] status figures notes
    list $status [dict size $figures] [string match {*unparsed step*} $notes]
} -result {1 0 1}

test fixed-gate-settle-two-waveforms {a step and two waveforms are a usage error} -body {
    exec tclsh $::script {*}[case_paths settle_step_1v.txt settle_exponential.txt settle_delayed.txt]
} -returnCodes error -match glob -result {*usage: fixed_gate_settle.tcl*}

cleanupTests
