# mean and spread of offset_mv over the mismatch samples of a sign-off run, which prints only the sigma

source [file join [file dirname [file normalize [info script]]] cli.tcl]

namespace eval offset_mean {
    variable default_folder build/signoff/armreadout/spec/offset
}

proc offset_mean::read_sample {path} {
    set text [cli::read_text $path log]

    set found {}
    foreach line [split $text \n] {
        if {![regexp {^\s*offset_mv\s*=\s*(.*?)\s*$} $line -> value]} continue
        if {![regexp $cli::number $value]} {
            error "unparsed offset_mv in $path: $value"
        }
        lappend found $value
    }
    if {[llength $found] != 1} {
        error "[llength $found] offset_mv lines in $path, not one"
    }
    return [lindex $found 0]
}

# every sample folder must hold its figure, so that a lost sample can't shift the mean
proc offset_mean::collect {folder} {
    set logs [lsort -dictionary [glob -nocomplain -directory $folder -type d *_sample_*]]
    if {[llength $logs] < 2} {
        error "fewer than two mismatch samples under $folder"
    }
    set values {}
    foreach sample $logs {
        lappend values [read_sample [file join $sample run.log]]
    }
    return $values
}

proc offset_mean::statistics {values} {
    set count [llength $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    return [dict create samples $count offset_mean_mv $mean offset_sigma_mv $sigma]
}

proc offset_mean::main {argv} {
    variable default_folder
    set folder [expr {[llength $argv] > 0 ? [lindex $argv 0] : $default_folder}]
    set result [statistics [collect $folder]]
    puts "offset over [dict get $result samples] mismatch samples at tt, from $folder"
    puts [format "offset_mean_mv = %.4f" [dict get $result offset_mean_mv]]
    puts [format "offset_sigma_mv = %.4f" [dict get $result offset_sigma_mv]]
}

cli::run offset_mean [info script]
