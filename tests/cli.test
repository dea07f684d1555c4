package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts cli.tcl]

# each case sets SIGNOFF_DIR as it needs and puts back what the run had
proc with_signoff_dir {value body} {
    set had [info exists ::env(SIGNOFF_DIR)]
    if {$had} {set old $::env(SIGNOFF_DIR)}
    if {$value eq ""} {
        unset -nocomplain ::env(SIGNOFF_DIR)
    } else {
        set ::env(SIGNOFF_DIR) $value
    }
    set status [catch {uplevel 1 $body} result]
    if {$had} {set ::env(SIGNOFF_DIR) $old} else {unset -nocomplain ::env(SIGNOFF_DIR)}
    return -code $status $result
}

test cli-argument-first {an argument wins over the run folder} -body {
    with_signoff_dir /run/a {cli::input_path {given.txt other.txt} out.txt}
} -result given.txt

test cli-run-folder {without an argument the file is read in the run folder} -body {
    with_signoff_dir /run/a {cli::input_path {} out.txt}
} -result [file join /run/a out.txt]

test cli-current-folder {without both the file is read in the current folder} -body {
    with_signoff_dir "" {cli::input_path {} run.log}
} -result run.log

test cli-error-exits {a failing main prints its error and exits 1} -body {
    set script [makeFile {
source [lindex $argv 0]
namespace eval broken {}
proc broken::main {argv} {error "no input"}
cli::run broken [info script]
puts "not reached"
} broken.tcl]
    set status [catch {exec tclsh $script [file join $::root scripts cli.tcl]} output]
    list $status [string trim $output]
} -cleanup {
    removeFile broken.tcl
} -result {1 {broken: no input}}

test cli-sourced-does-not-run {a script that is sourced runs no main} -body {
    namespace eval quiet {}
    proc quiet::main {argv} {error "must not run"}
    cli::run quiet /no/such/script.tcl
} -result {}

test cli-read-missing {a file that is not there fails with its description} -body {
    cli::read_text /no/such/run.log "simulation log"
} -returnCodes error -result {no simulation log /no/such/run.log}

test cli-read-text {the whole text comes back} -body {
    set path [makeFile "a = 1\nb = 2" read.txt]
    string trim [cli::read_text $path log]
} -cleanup {
    removeFile read.txt
} -result "a = 1\nb = 2"

test cli-number-accepts {numbers as ngspice prints them} -body {
    lmap value {1 -2 +3.5 .25 1.5e-3 -4.0E+02 7.} {regexp $cli::number $value}
} -result {1 1 1 1 1 1 1}

test cli-number-rejects {garbled numbers and words} -body {
    lmap value {{} abc 1.2.3 1e nan -inf {1 2} 0x10 --1} {regexp $cli::number $value}
} -result {0 0 0 0 0 0 0 0 0}

cleanupTests
