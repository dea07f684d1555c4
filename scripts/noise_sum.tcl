# input-referred noise estimate of the noise bench, from the parts that the deck prints in run.log

source [file join [file dirname [file normalize [info script]]] cli.tcl]

namespace eval noise_sum {
    variable boltzmann 1.380649e-23
    variable op_tolerance 0.010
    variable devices {m1 m2 m4 m6 m7}
    variable parts {
        op_out_v op_x_v
        op_m1_vds_v op_m1_vdsat_v op_m2_vds_v op_m2_vdsat_v op_m4_vds_v op_m4_vdsat_v
        op_m6_vds_v op_m6_vdsat_v op_m7_vds_v op_m7_vdsat_v
        noise_reset_v noise_hold_out_v
        cs_f cf_f cx_f csample_f
    }
}

# every part exactly once, as "name = number"; anything that looks like a part but does not parse fails
proc noise_sum::read_parts {path} {
    variable parts
    set text [cli::read_text $path "simulation log"]

    if {[regexp -nocase {transient op} $text]} {
        error "ngspice fell back to its transient operating point"
    }
    set values [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([a-z0-9_]+)\s*=\s*(.*?)\s*$} $line -> name value]} continue
        if {$name ni $parts} continue
        if {![regexp $cli::number $value]} {
            error "unparsed value of $name: $value"
        }
        if {[dict exists $values $name]} {
            error "$name printed twice"
        }
        dict set values $name $value
    }
    foreach name $parts {
        if {![dict exists $values $name]} {
            error "$name missing from $path"
        }
    }
    return $values
}

# the hold-phase operating point must be the one the circuit reaches: out at x, the input pair,
# the mirror output and the second stage saturated
proc noise_sum::check_op {values} {
    variable op_tolerance
    variable devices
    set out [dict get $values op_out_v]
    set x [dict get $values op_x_v]
    if {abs($out - $x) > $op_tolerance} {
        error [format "out (%.4f V) lies more than %.0f mV from x (%.4f V)" $out [expr {$op_tolerance * 1e3}] $x]
    }
    foreach device $devices {
        set vds [expr {abs([dict get $values op_${device}_vds_v])}]
        set vdsat [expr {abs([dict get $values op_${device}_vdsat_v])}]
        if {$vds <= $vdsat} {
            error [format "%s is out of saturation (vds %.3f V, vdsat %.3f V)" $device $vds $vdsat]
        }
    }
}

# returns the parts and the total in uV, input-referred
proc noise_sum::estimate {values temp_c} {
    variable boltzmann
    foreach name {cs_f cf_f cx_f csample_f} {
        if {[dict get $values $name] <= 0} {
            error "$name must be positive"
        }
    }
    foreach name {noise_reset_v noise_hold_out_v} {
        if {[dict get $values $name] < 0} {
            error "$name must not be negative"
        }
    }
    if {$temp_c < -273.15} {
        error "temperature $temp_c C below absolute zero"
    }
    set cs [dict get $values cs_f]
    set gain [expr {$cs / [dict get $values cf_f]}]
    set kelvin [expr {$temp_c + 273.15}]

    set reset [expr {[dict get $values noise_reset_v] * ($cs + [dict get $values cx_f]) / $cs}]
    set hold [expr {[dict get $values noise_hold_out_v] / $gain}]
    set sample [expr {sqrt($boltzmann * $kelvin / [dict get $values csample_f]) / $gain}]
    set total [expr {sqrt($reset * $reset + $hold * $hold + $sample * $sample)}]
    return [dict create noise_reset_uv [expr {$reset * 1e6}] noise_hold_uv [expr {$hold * 1e6}] \
        noise_sample_uv [expr {$sample * 1e6}] noise_uv [expr {$total * 1e6}]]
}

proc noise_sum::main {argv} {
    set path [cli::input_path $argv run.log]
    if {![info exists ::env(SIGNOFF_TEMP)]} {
        error "SIGNOFF_TEMP is not set"
    }
    set values [read_parts $path]
    check_op $values
    set result [estimate $values $::env(SIGNOFF_TEMP)]
    puts "noise estimate from .noise of both phases and kT/C of the output sample, not a periodic noise analysis"
    foreach name {noise_reset_uv noise_hold_uv noise_sample_uv noise_uv} {
        puts [format "%s = %.2f" $name [dict get $result $name]]
    }
}

cli::run noise_sum [info script]
