# settling time of each column of the fixed-gate column bench, from the out_replica.txt,
# out_fixed.txt, out_shorted.txt and step.txt that the deck writes

source [file join [file dirname [file normalize [info script]]] settle.tcl]

namespace eval fixed_gate_settle {
    variable variants {replica fixed shorted}
}

# the step file and the waveforms in the order of the variants: the arguments, else the files in
# the signoff run folder or here
proc fixed_gate_settle::paths {argv} {
    variable variants
    if {[llength $argv] > 0} {
        if {[llength $argv] != [llength $variants] + 1} {
            error "usage: fixed_gate_settle.tcl \[STEP_FILE REPLICA_WAVEFORM FIXED_WAVEFORM SHORTED_WAVEFORM\]"
        }
        return $argv
    }
    set folder .
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    }
    return [list [file join $folder step.txt] {*}[lmap variant $variants {file join $folder out_$variant.txt}]]
}

# A column that can't be judged prints why and no figure, and the others still print theirs. A
# failed post voids every figure of its run, so the script fails only when no column gave one.
proc fixed_gate_settle::main {argv} {
    variable variants
    set waveforms [lassign [paths $argv] step_path]
    set nominal [settle::read_step $step_path]

    set failed {}
    foreach variant $variants path $waveforms {
        if {[catch {
            lassign [settle::read_waveform $path] times values
            settle::measure $times $values {} $nominal
        } result]} {
            puts stderr "fixed_gate_settle: no settling time for the $variant column: $result"
            lappend failed $variant
            continue
        }
        puts [format "settle_final_%s_v = %.6f" $variant [dict get $result final_v]]
        puts [format "settle_step_%s_v = %.6f" $variant [dict get $result step_v]]
        puts [format "settle_%s_us = %.5f" $variant [dict get $result settle_us]]
    }
    if {[llength $failed] == [llength $variants]} {
        error "no column gave a settling time"
    }
}

cli::run fixed_gate_settle [info script]
