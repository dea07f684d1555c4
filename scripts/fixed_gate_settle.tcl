# settling time of each column of the fixed-gate column bench, from the out_replica.txt and
# out_fixed.txt that the deck writes

source [file join [file dirname [file normalize [info script]]] settle.tcl]

namespace eval fixed_gate_settle {
    variable variants {replica fixed}
}

# the waveforms in the order of the variants: the arguments, else the files in the signoff run folder or here
proc fixed_gate_settle::paths {argv} {
    variable variants
    if {[llength $argv] > 0} {
        if {[llength $argv] != [llength $variants]} {
            error "usage: fixed_gate_settle.tcl \[REPLICA_WAVEFORM FIXED_WAVEFORM\]"
        }
        return $argv
    }
    set folder .
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    }
    return [lmap variant $variants {file join $folder out_$variant.txt}]
}

# a column that can't be judged prints no figure, and fails the run once the other has printed its own
proc fixed_gate_settle::main {argv} {
    variable variants
    set failed {}
    foreach variant $variants path [paths $argv] {
        if {[catch {
            lassign [settle::read_waveform $path] times values
            settle::measure $times $values
        } result]} {
            puts stderr "fixed_gate_settle: $variant column: $result"
            lappend failed $variant
            continue
        }
        puts [format "settle_final_%s_v = %.6f" $variant [dict get $result final_v]]
        puts [format "settle_step_%s_v = %.6f" $variant [dict get $result step_v]]
        puts [format "settle_%s_us = %.5f" $variant [dict get $result settle_us]]
    }
    if {[llength $failed] > 0} {
        error "no settling time for the [join $failed { and }] column"
    }
}

cli::run fixed_gate_settle [info script]
