# the command-line entry and the input reading shared by the measurement scripts

namespace eval cli {
    # a plain decimal or exponent number as ngspice prints it
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# the whole text of PATH; a file that is not there fails with "no WHAT PATH"
proc cli::read_text {path what} {
    if {![file readable $path]} {
        error "no $what $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc cli::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# the input file: the first argument, else FILENAME in the signoff run folder, else in the current folder
proc cli::input_path {argv filename} {
    if {[llength $argv] > 0} {
        return [lindex $argv 0]
    }
    if {[info exists ::env(SIGNOFF_DIR)]} {
        return [file join $::env(SIGNOFF_DIR) $filename]
    }
    return $filename
}

# run NAME::main when SCRIPT is the program that tclsh was started on; any error is printed and exits 1
proc cli::run {name script} {
    if {![info exists ::argv0] || [file normalize $::argv0] ne [file normalize $script]} {
        return
    }
    if {[catch {${name}::main $::argv} message]} {
        puts stderr "$name: $message"
        exit 1
    }
}
