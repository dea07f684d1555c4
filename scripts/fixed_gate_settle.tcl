# settling time of the column of one fixed-gate column bench run, from the step.txt and the one
# out_replica.txt, out_fixed.txt or out_shorted.txt that the deck writes

source [file join [file dirname [file normalize [info script]]] settle.tcl]

namespace eval fixed_gate_settle {
    variable variants {replica fixed shorted}
}

# the step file, the waveform and its column: the arguments, else the files in the signoff run
# folder or here
proc fixed_gate_settle::inputs {argv} {
    variable variants
    if {[llength $argv] > 0} {
        if {[llength $argv] != 3 || [lindex $argv 2] ni $variants} {
            error "usage: fixed_gate_settle.tcl \[STEP_FILE WAVEFORM [join $variants |]\]"
        }
        return $argv
    }
    set folder .
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    }
    set found {}
    foreach variant $variants {
        set path [file join $folder out_$variant.txt]
        if {[file exists $path]} {
            lappend found $path $variant
        }
    }
    if {[llength $found] == 0} {
        error "no waveform of any column in $folder"
    }
    if {[llength $found] > 2} {
        error "waveforms of more than one column in $folder"
    }
    return [list [file join $folder step.txt] {*}$found]
}

proc fixed_gate_settle::main {argv} {
    lassign [inputs $argv] step_path path variant
    set nominal [settle::read_step $step_path]
    if {[catch {
        lassign [settle::read_waveform $path] times values
        settle::measure $times $values {} $nominal
    } result]} {
        error "no settling time for the $variant column: $result"
    }
    puts [format "settle_final_%s_v = %.6f" $variant [dict get $result final_v]]
    puts [format "settle_step_%s_v = %.6f" $variant [dict get $result step_v]]
    puts [format "settle_%s_us = %.5f" $variant [dict get $result settle_us]]
}

cli::run fixed_gate_settle [info script]
