# input-referred noise estimate of the noise bench, from the parts that the deck prints in run.log

source [file join [file dirname [file normalize [info script]]] cli.tcl]
source [file join [file dirname [file normalize [info script]]] extracted.tcl]

namespace eval noise_sum {
    variable boltzmann 1.380649e-23
    variable op_tolerance 0.010
    variable closure_tolerance 1e-3
    variable stage_gain_min 20.0
    variable a0_min_db 74.0
    variable phases {hold reset}
    variable blocks {ota rz_bias bias source cds}
    variable bench_parts {pixel rig next}
    variable plot_name "Noise Spectral Density Curves"
    variable parts {op_out_v op_x_v stage1_gain stage2_gain a0_db cs_f cf_f cx_f csample_f}

    # instance path of each block, the first match wins
    variable paths {
        xcore.xota. ota
        xcore.xreplica. rz_bias
        xcore.xbias. bias
        xcore.xsource. source
        xcore.xcds. cds
        xrig.xpixel. pixel
        xrig. rig
        xcode. rig
        xnext. next
    }

    # a drawn strip is extracted flat, so its devices sit straight under xcore and are placed by
    # the nets that they touch, the first rule that matches winning
    variable strip_cell armreadout_core
    variable net_rules {
        {^xota_|^ota_out$} ota
        {^xreplica_} rz_bias
        {^xsource_} source
        {^xbias_} bias
        {^xcds_|^(x|out|col|reset|cf1|cf2|cf4)$} cds
        {^vrz$} rz_bias
        {^(vbp|vbn)$} bias
    }
    variable inert_share 1e-9
}

# the block of each device of the flat strip in NETLIST, by its instance name. A device whose
# terminals, bulk included, all lie on one net is a dummy that no noise leaves, and the 1e15 ohm
# ties that the sign-off puts on floating nets are as quiet: both are called inert. A dummy on any
# other net still adds the noise of its junctions to the bulk, so it counts with that net's block.
proc noise_sum::strip_blocks {text source} {
    variable strip_cell
    variable net_rules
    set blocks [dict create]
    foreach line [lrange [extracted::subckt_lines $text $strip_cell] 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        set name [lindex $fields 0]
        if {[regexp {^rfloat[0-9]+$} $name]} {
            dict set blocks $name inert
            continue
        }
        if {[string index $name 0] ne "x"} continue
        set nets {}
        foreach field [lrange $fields 1 end] {
            if {[string first = $field] >= 0} break
            lappend nets $field
        }
        set nets [lrange $nets 0 end-1]
        if {[llength $nets] < 2} {
            error "unparsed device of $source: $line"
        }
        if {[llength [lsort -unique $nets]] == 1} {
            dict set blocks $name inert
            continue
        }
        set block ""
        foreach {pattern block_name} $net_rules {
            foreach net $nets {
                if {[regexp $pattern $net]} {
                    set block $block_name
                    break
                }
            }
            if {$block ne ""} break
        }
        if {$block eq ""} {
            error "device $name of $source touches no net of a block: $line"
        }
        dict set blocks $name $block
    }
    return $blocks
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

# the hold-phase operating point must be the one the circuit reaches: out at x, and both ota stages
# with the gain that saturated devices give
proc noise_sum::check_op {values} {
    variable op_tolerance
    variable stage_gain_min
    variable a0_min_db
    set out [dict get $values op_out_v]
    set x [dict get $values op_x_v]
    if {abs($out - $x) > $op_tolerance} {
        error [format "out (%.4f V) lies more than %.0f mV from x (%.4f V)" $out [expr {$op_tolerance * 1e3}] $x]
    }
    foreach stage {stage1 stage2} {
        set gain [dict get $values ${stage}_gain]
        if {!($gain >= $stage_gain_min)} {
            error [format "the ota's %s gain of %.2f is below %.0f" $stage $gain $stage_gain_min]
        }
    }
    set a0 [dict get $values a0_db]
    if {!($a0 >= $a0_min_db)} {
        error [format "the ota's open-loop gain of %.2f dB is below %.0f dB" $a0 $a0_min_db]
    }
}

# an ascii raw file of ngspice's noise spectra. Returns the integral over frequency of the total
# output noise density squared, and of each device's, by name. A vector named after a device and
# a suffix (nsg13_hv_nmos_flicker, nr1_body thermal noise) is a part of that device and is skipped.
proc noise_sum::read_spectra {path} {
    variable plot_name
    set text [cli::read_text $path "spectrum file"]

    set lines [split $text \n]
    set header [dict create]
    set row 0
    foreach line $lines {
        incr row
        if {$line eq "Variables:"} break
        if {[regexp {^([A-Za-z. ]+):\s*(.*?)\s*$} $line -> key value]} {
            dict set header $key $value
        }
    }
    foreach key {Plotname Flags {No. Variables} {No. Points}} {
        if {![dict exists $header $key]} {
            error "garbled spectrum file $path: no $key"
        }
    }
    if {[dict get $header Plotname] ne $plot_name} {
        error "garbled spectrum file $path: plot [dict get $header Plotname], not the noise spectra"
    }
    if {[dict get $header Flags] ne "real"} {
        error "garbled spectrum file $path: flags [dict get $header Flags]"
    }
    set count [dict get $header {No. Variables}]
    set points [dict get $header {No. Points}]
    if {![string is integer -strict $count] || ![string is integer -strict $points] || $count < 2 || $points < 2} {
        error "garbled spectrum file $path: $count variables, $points points"
    }

    # variables
    set names {}
    for {set index 0} {$index < $count} {incr index} {
        set fields [split [lindex $lines $row] \t]
        incr row
        if {[llength $fields] != 4 || [lindex $fields 1] ne $index} {
            error "garbled spectrum file $path: variable $index"
        }
        lappend names [lindex $fields 2]
    }
    if {[lindex $lines $row] ne "Values:" || [lindex $names 0] ne "frequency"} {
        error "garbled spectrum file $path: no frequency and values"
    }
    incr row

    # the device totals, each once
    set known [dict create]
    foreach name $names {
        dict set known $name 1
    }
    set columns [dict create]
    set total_column -1
    for {set index 1} {$index < $count} {incr index} {
        set name [lindex $names $index]
        if {$name eq "onoise_spectrum"} {
            set total_column $index
            continue
        }
        if {![string match onoise_* $name]} continue
        set part 0
        foreach position [lsearch -all [split $name ""] _] {
            set head [string range $name 0 [expr {$position - 1}]]
            if {$head ne "onoise" && [dict exists $known $head]} {
                set part 1
                break
            }
        }
        if {$part} continue
        set device [string range $name 7 end]
        if {[dict exists $columns $device]} {
            error "device $device written twice in $path"
        }
        dict set columns $device $index
    }
    if {$total_column < 0} {
        error "garbled spectrum file $path: no onoise_spectrum"
    }

    # values, each point its index and one number a variable
    set numbers [regexp -all -inline {\S+} [join [lrange $lines $row end] " "]]
    if {[llength $numbers] != $points * ($count + 1)} {
        error "garbled spectrum file $path: [llength $numbers] numbers for $points points of $count variables"
    }
    foreach number $numbers {
        if {![regexp $cli::number $number]} {
            error "garbled spectrum file $path: unparsed value $number"
        }
    }
    set frequencies {}
    for {set point 0} {$point < $points} {incr point} {
        set base [expr {$point * ($count + 1)}]
        if {[lindex $numbers $base] != $point} {
            error "garbled spectrum file $path: point $point out of order"
        }
        set frequency [lindex $numbers [expr {$base + 1}]]
        if {$point > 0 && $frequency <= [lindex $frequencies end]} {
            error "garbled spectrum file $path: frequencies not rising at point $point"
        }
        lappend frequencies $frequency
    }

    # trapezoid over the points, of each density squared
    set powers [dict create]
    dict set columns "" $total_column
    dict for {device column} $columns {
        set power 0.0
        set previous [lindex $numbers [expr {1 + $column}]]
        for {set point 1} {$point < $points} {incr point} {
            set density [lindex $numbers [expr {$point * ($count + 1) + 1 + $column}]]
            set step [expr {[lindex $frequencies $point] - [lindex $frequencies $point-1]}]
            set power [expr {$power + ($previous * $previous + $density * $density) / 2.0 * $step}]
            set previous $density
        }
        dict set powers $device $power
    }
    set total [dict get $powers ""]
    dict unset powers ""
    return [dict create total $total devices $powers]
}

# each device's power summed into the block that its instance path names, or for a flat strip the
# block of STRIP (from strip_blocks); a device of no block, a block with no device, or an inert
# device that gives more than a trace of the total fails
proc noise_sum::group {devices path {strip {}}} {
    variable paths
    variable blocks
    variable bench_parts
    variable inert_share
    set powers [dict create]
    set inert 0.0
    set total 0.0
    dict for {device power} $devices {
        set instance [string tolower [string range $device [expr {[string first . $device] + 1}] end]]
        set found ""
        if {[string first . $device] > 0} {
            foreach {prefix block} $paths {
                if {[string match $prefix* $instance]} {
                    set found $block
                    break
                }
            }
            if {$found eq "" && [regexp {^xcore\.(x[0-9]+|rfloat[0-9]+)(\.|$)} $instance -> name] && [dict exists $strip $name]} {
                set found [dict get $strip $name]
            }
        }
        if {$found eq ""} {
            error "device $device of $path belongs to no block"
        }
        set total [expr {$total + $power}]
        if {$found eq "inert"} {
            set inert [expr {$inert + $power}]
            continue
        }
        if {![dict exists $powers $found]} {
            dict set powers $found 0.0
        }
        dict set powers $found [expr {[dict get $powers $found] + $power}]
    }
    if {$inert > $inert_share * $total} {
        error [format "inert devices of %s give %.3g of its noise power" $path [expr {$inert / $total}]]
    }
    foreach block [concat $blocks $bench_parts] {
        if {![dict exists $powers $block]} {
            error "no device of the $block block in $path"
        }
    }
    return $powers
}

# the parts of the log, with each phase's total and blocks from its spectrum file beside it, in V rms
proc noise_sum::measure {path} {
    variable phases
    variable strip_cell
    set values [read_parts $path]
    check_op $values
    set netlist [file join [file dirname $path] cells.spice]
    set strip [dict create]
    if {[file exists $netlist]} {
        set text [cli::read_text $netlist "strip netlist"]
        if {[regexp -nocase -line "^\\.subckt\\s+$strip_cell\\s" $text]} {
            set strip [strip_blocks $text $netlist]
        }
    }
    foreach phase $phases {
        set spectra_path [file join [file dirname $path] noise_$phase.raw]
        set spectra [read_spectra $spectra_path]
        dict set values noise_${phase}_total_v [expr {sqrt([dict get $spectra total])}]
        dict for {block power} [group [dict get $spectra devices] $spectra_path $strip] {
            dict set values noise_${phase}_${block}_v [expr {sqrt($power)}]
        }
    }
    check_closure $values
    return $values
}

# the blocks of each phase, the ip's and the bench's, must add up in power to the phase's total,
# so that no device of the run is left out or counted twice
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
    variable phases
    variable blocks
    variable bench_parts
    set path [cli::input_path $argv run.log]
    if {![info exists ::env(SIGNOFF_TEMP)]} {
        error "SIGNOFF_TEMP is not set"
    }
    set values [measure $path]
    set result [estimate $values $::env(SIGNOFF_TEMP)]
    puts "noise estimate from .noise of both phases and kT/C of the output sample, not a periodic noise analysis"
    puts "the ip's devices only: the bench's pixel, rig resistors and next-stage switch are printed apart and left out"
    foreach phase $phases {
        foreach block [concat total $blocks $bench_parts] {
            set name noise_${phase}_${block}_v
            puts [format "%s = %.5g" $name [dict get $values $name]]
        }
    }
    foreach name [lsort [dict keys $result]] {
        puts [format "%s = %.2f" $name [dict get $result $name]]
    }
}

cli::run noise_sum [info script]
