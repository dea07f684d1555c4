# settling time of the column bench's output step, read from the out.txt that the deck writes

source [file join [file dirname [file normalize [info script]]] cli.tcl]

namespace eval settle {
    variable edge 1.2e-6
    variable window 0.5e-6
    variable hold 4.5e-6
    variable nominal_step 1.0
    variable step_tolerance 0.05
    variable band 1e-3
}

proc settle::read_waveform {path} {
    set lines [split [cli::read_text $path "waveform file"] \n]

    set times {}
    set values {}
    set number $cli::number
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $times] == 0 && [llength $values] == 0 && ![regexp $number [lindex $fields 0]]} {
            # the vector names written by wr_vecnames
            continue
        }
        if {[llength $fields] != 2 || ![regexp $number [lindex $fields 0]] || ![regexp $number [lindex $fields 1]]} {
            error "unparsed line in $path: $line"
        }
        lassign $fields time value
        if {[llength $times] > 0 && $time <= [lindex $times end]} {
            error "time does not increase at $time in $path"
        }
        lappend times $time
        lappend values $value
    }
    if {[llength $times] < 10} {
        error "too few samples in $path"
    }
    return [list $times $values]
}

# index of the last time at or before t
proc settle::index_at {times t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "time $t lies outside the waveform"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    if {[lindex $times $high] <= $t} {
        return $high
    }
    return $low
}

# linear interpolation at time t
proc settle::value_at {times values t} {
    set i [index_at $times $t]
    if {$i == [llength $times] - 1} {
        return [lindex $values $i]
    }
    set t0 [lindex $times $i]
    set t1 [lindex $times [expr {$i + 1}]]
    set v0 [lindex $values $i]
    set v1 [lindex $values [expr {$i + 1}]]
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# trapezoidal mean over the last part of the waveform
proc settle::tail_mean {times values start} {
    set area 0.0
    set count [llength $times]
    set previous_time $start
    set previous_value [value_at $times $values $start]
    for {set i 0} {$i < $count} {incr i} {
        set t [lindex $times $i]
        if {$t <= $start} continue
        set v [lindex $values $i]
        set area [expr {$area + 0.5 * ($v + $previous_value) * ($t - $previous_time)}]
        set previous_time $t
        set previous_value $v
    }
    set span [expr {$previous_time - $start}]
    return [expr {$area / $span}]
}

# the mode's test step, the one number of the step.txt that the column deck writes
proc settle::read_step {path} {
    set text [string trim [cli::read_text $path "step file"]]
    if {![regexp $cli::number $text] || !($text > 0)} {
        error "unparsed step in $path: $text"
    }
    return $text
}

# returns a dict of settle_us, final_v and step_v, or raises an error when the run can't be judged
proc settle::measure {times values {tolerance {}} {nominal {}}} {
    variable edge
    variable window
    variable hold
    variable nominal_step
    variable step_tolerance
    variable band

    if {$tolerance eq ""} {
        set tolerance $step_tolerance
    }
    if {$nominal eq ""} {
        set nominal $nominal_step
    }

    set end [lindex $times end]
    if {[lindex $times 0] > $edge} {
        error "waveform starts after the transfer edge"
    }
    if {$end < $edge + $hold * 0.999} {
        error "waveform ends at $end, before the hold of [expr {$hold * 1e6}] us after the edge"
    }

    set initial [value_at $times $values $edge]
    set final [tail_mean $times $values [expr {$end - $window}]]
    set step [expr {$final - $initial}]
    if {abs($step - $nominal) > $tolerance * $nominal} {
        error [format "output step of %.4f V is not %.1f V within %.0f%%" $step $nominal [expr {$tolerance * 100}]]
    }

    # last time after the edge that out lies outside the band, interpolated to the band's edge
    set limit [expr {$band * abs($step)}]
    set count [llength $times]
    set last_out -1
    for {set i 0} {$i < $count} {incr i} {
        if {[lindex $times $i] < $edge} continue
        if {abs([lindex $values $i] - $final) > $limit} {
            set last_out $i
        }
    }
    if {$last_out < 0} {
        error "output never leaves the band after the edge"
    }
    if {$last_out == $count - 1} {
        set settled $end
    } else {
        set t0 [lindex $times $last_out]
        set t1 [lindex $times [expr {$last_out + 1}]]
        set e0 [expr {abs([lindex $values $last_out] - $final)}]
        set e1 [expr {abs([lindex $values [expr {$last_out + 1}]] - $final)}]
        if {$e0 == $e1} {
            set settled $t1
        } else {
            set fraction [expr {($e0 - $limit) / ($e0 - $e1)}]
            set fraction [expr {min(1.0, max(0.0, $fraction))}]
            set settled [expr {$t0 + $fraction * ($t1 - $t0)}]
        }
    }
    return [dict create settle_us [expr {($settled - $edge) * 1e6}] final_v $final step_v $step]
}

proc settle::main {argv} {
    set path [cli::input_path $argv out.txt]
    set nominal [read_step [cli::input_path [lrange $argv 1 end] step.txt]]
    lassign [read_waveform $path] times values
    set result [measure $times $values {} $nominal]
    puts [format "settle_final_v = %.6f" [dict get $result final_v]]
    puts [format "settle_step_v = %.6f" [dict get $result step_v]]
    puts [format "settle_us = %.5f" [dict get $result settle_us]]
}

cli::run settle [info script]
