package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set script [file join $root scripts fixed_gate_settle.tcl]

# exit status, the figures that the script prints as a dict, and the rest of its output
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

proc case_run {step waveform variant} {
    settle_run [file join $::cases $step] [file join $::cases $waveform] $variant
}

proc near {value expected} {
    expr {abs($value - $expected) < 0.003}
}

# a run folder with step.txt and the named waveforms as out_VARIANT.txt
proc run_folder {step args} {
    set folder [makeDirectory fixed_gate_run]
    file copy [file join $::cases $step] [file join $folder step.txt]
    foreach {waveform variant} $args {
        file copy [file join $::cases $waveform] [file join $folder out_$variant.txt]
    }
    set ::env(SIGNOFF_DIR) $folder
}

proc run_folder_cleanup {} {
    unset ::env(SIGNOFF_DIR)
    removeDirectory fixed_gate_run
}

set exponential_us [expr {0.1 * log(1000.0)}]
set delayed_us [expr {0.05 + 0.05 * log(1000.0)}]
set late_kick_us [expr {1.5 + 0.02 * log(20.0)}]
set gain1_us [expr {0.06 * log(1000.0)}]

# known answers, each under its own column's name

test fixed-gate-settle-known {a waveform gives its figure under its column's name} -body {
    lassign [case_run settle_step_1v.txt settle_exponential.txt replica] status figures
    list $status [dict keys $figures] [near [dict get $figures settle_replica_us] $::exponential_us] \
        [near [dict get $figures settle_step_replica_v] 1.0]
} -result {0 {settle_final_replica_v settle_step_replica_v settle_replica_us} 1 1}

test fixed-gate-settle-other-waveforms {two other waveforms give their own figures} -body {
    lassign [case_run settle_step_1v.txt settle_delayed.txt shorted] status figures
    lassign [case_run settle_step_1v.txt settle_late_kick.txt fixed] other_status other_figures
    list $status [near [dict get $figures settle_shorted_us] $::delayed_us] \
        $other_status [near [dict get $other_figures settle_fixed_us] $::late_kick_us]
} -result {0 1 0 1}

test fixed-gate-settle-mode-step {the gain 1 mode is judged against its own 0.6 V step} -body {
    lassign [case_run settle_step_0v6.txt settle_gain1_step.txt fixed] status figures
    list $status [near [dict get $figures settle_fixed_us] $::gain1_us] [near [dict get $figures settle_step_fixed_v] 0.6]
} -result {0 1 1}

test fixed-gate-settle-run-folder {without arguments the run folder's one waveform names the column} -setup {
    run_folder settle_step_1v.txt settle_late_kick.txt shorted
} -body {
    lassign [settle_run] status figures
    list $status [dict keys $figures] [near [dict get $figures settle_shorted_us] $::late_kick_us]
} -cleanup {
    run_folder_cleanup
} -result {0 {settle_final_shorted_v settle_step_shorted_v settle_shorted_us} 1}

# inputs that must fail, printing why and no figure

test fixed-gate-settle-missing {a missing waveform fails} -body {
    lassign [case_run settle_step_1v.txt settle_absent.txt fixed] status figures notes
    list $status [dict size $figures] [string match {*no settling time for the fixed column: no waveform file*settle_absent.txt*} $notes]
} -result {1 0 1}

test fixed-gate-settle-garbled {a garbled waveform fails} -body {
    lassign [case_run settle_step_1v.txt settle_garbled.txt replica] status figures notes
    list $status [dict size $figures] [string match {*replica column: unparsed line*} $notes]
} -result {1 0 1}

test fixed-gate-settle-wrong-step {a step that is not the mode's fails} -body {
    lassign [case_run settle_step_1v.txt settle_half_step.txt shorted] status figures notes
    list $status [dict size $figures] [string match {*shorted column: output step of 0.5000 V is not 1.0 V*} $notes]
} -result {1 0 1}

test fixed-gate-settle-1v-in-gain1 {a 1 V step in the gain 1 mode fails} -body {
    lassign [case_run settle_step_0v6.txt settle_exponential.txt fixed] status figures notes
    list $status [dict size $figures] [string match {*fixed column: output step of 1.0000 V is not 0.6 V*} $notes]
} -result {1 0 1}

test fixed-gate-settle-no-step {a missing step file fails} -body {
    lassign [case_run settle_step_absent.txt settle_exponential.txt replica] status figures notes
    list $status [dict size $figures] [string match {*no step file*} $notes]
} -result {1 0 1}

test fixed-gate-settle-garbled-step {a step file that is not one number fails} -body {
    lassign [case_run settle_step_garbled.txt settle_exponential.txt replica] status figures notes
    list $status [dict size $figures] [string match {*unparsed step*} $notes]
} -result {1 0 1}

test fixed-gate-settle-empty-folder {a run folder without a waveform fails} -setup {
    run_folder settle_step_1v.txt
} -body {
    lassign [settle_run] status figures notes
    list $status [dict size $figures] [string match {*no waveform of any column*} $notes]
} -cleanup {
    run_folder_cleanup
} -result {1 0 1}

test fixed-gate-settle-two-columns {a run folder with two columns' waveforms fails} -setup {
    run_folder settle_step_1v.txt settle_exponential.txt replica settle_delayed.txt fixed
} -body {
    lassign [settle_run] status figures notes
    list $status [dict size $figures] [string match {*more than one column*} $notes]
} -cleanup {
    run_folder_cleanup
} -result {1 0 1}

test fixed-gate-settle-unknown-column {a column that is not one of the three is a usage error} -body {
    lassign [case_run settle_step_1v.txt settle_exponential.txt divider] status figures notes
    list $status [dict size $figures] [string match {*usage: fixed_gate_settle.tcl*} $notes]
} -result {1 0 1}

cleanupTests
