# input-referred noise estimate of the noise bench, from the parts that the deck prints in run.log

source [file join [file dirname [file normalize [info script]]] cli.tcl]

namespace eval noise_sum {
    variable boltzmann 1.380649e-23
    variable op_tolerance 0.010
    variable closure_tolerance 1e-3
    variable devices {m1 m2 m4 m6 m7}
    variable phases {hold reset}
    variable blocks {ota rz_bias bias source cds}
    variable bench_parts {pixel rig next}
    variable parts {
        op_out_v op_x_v
        op_m1_vds_v op_m1_vdsat_v op_m2_vds_v op_m2_vdsat_v op_m4_vds_v op_m4_vdsat_v
        op_m6_vds_v op_m6_vdsat_v op_m7_vds_v op_m7_vdsat_v
        cs_f cf_f cx_f csample_f
    }
    foreach phase $phases {
        foreach block [concat total $blocks $bench_parts] {
            lappend parts noise_${phase}_${block}_v
        }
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

# the blocks of each phase, the ip's and the bench's, must add up in power to the phase's total,
# so that no device of the run is left out of the deck's lists or listed twice
proc noise_sum::check_closure {values} {
    variable phases
    variable blocks
    variable bench_parts
    variable closure_tolerance
    foreach phase $phases {
        set total [dict get $values noise_${phase}_total_v]
        if {$total <= 0} {
            error "noise_${phase}_total_v must be positive"
        }
        set power 0.0
        foreach block [concat $blocks $bench_parts] {
            set part [dict get $values noise_${phase}_${block}_v]
            if {$part < 0} {
                error "noise_${phase}_${block}_v must not be negative"
            }
            set power [expr {$power + $part * $part}]
        }
        set ratio [expr {$power / ($total * $total)}]
        if {abs($ratio - 1.0) > $closure_tolerance} {
            error [format "the blocks of the %s phase hold %.4f of its total noise power" $phase $ratio]
        }
    }
}

# returns the parts, the blocks and the total in uV, input-referred; the bench's parts are apart
proc noise_sum::estimate {values temp_c} {
    variable boltzmann
    variable blocks
    variable bench_parts
    foreach name {cs_f cf_f cx_f csample_f} {
        if {[dict get $values $name] <= 0} {
            error "$name must be positive"
        }
    }
    if {$temp_c < -273.15} {
        error "temperature $temp_c C below absolute zero"
    }
    set cs [dict get $values cs_f]
    set gain [expr {$cs / [dict get $values cf_f]}]
    set reset_scale [expr {($cs + [dict get $values cx_f]) / $cs}]
    set kelvin [expr {$temp_c + 273.15}]

    set result [dict create]
    set reset_power 0.0
    set hold_power 0.0
    foreach block [concat $blocks $bench_parts] {
        set reset [expr {[dict get $values noise_reset_${block}_v] * $reset_scale}]
        set hold [expr {[dict get $values noise_hold_${block}_v] / $gain}]
        set name [expr {$block in $bench_parts ? "noise_bench_${block}_uv" : "noise_${block}_uv"}]
        dict set result $name [expr {sqrt($reset * $reset + $hold * $hold) * 1e6}]
        if {$block in $blocks} {
            set reset_power [expr {$reset_power + $reset * $reset}]
            set hold_power [expr {$hold_power + $hold * $hold}]
        }
    }
    set sample_power [expr {$boltzmann * $kelvin / [dict get $values csample_f] / ($gain * $gain)}]
    dict set result noise_reset_uv [expr {sqrt($reset_power) * 1e6}]
    dict set result noise_hold_uv [expr {sqrt($hold_power) * 1e6}]
    dict set result noise_sample_uv [expr {sqrt($sample_power) * 1e6}]
    dict set result noise_uv [expr {sqrt($reset_power + $hold_power + $sample_power) * 1e6}]
    return $result
}

proc noise_sum::main {argv} {
    set path [cli::input_path $argv run.log]
    if {![info exists ::env(SIGNOFF_TEMP)]} {
        error "SIGNOFF_TEMP is not set"
    }
    set values [read_parts $path]
    check_op $values
    check_closure $values
    set result [estimate $values $::env(SIGNOFF_TEMP)]
    puts "noise estimate from .noise of both phases and kT/C of the output sample, not a periodic noise analysis"
    puts "the ip's devices only: the bench's pixel, rig resistors and next-stage switch are printed apart and left out"
    foreach name [lsort [dict keys $result]] {
        puts [format "%s = %.2f" $name [dict get $result $name]]
    }
}

cli::run noise_sum [info script]
