package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts noise_sum.tcl]
set cases [file join $root tests cases]

proc noise_case {name temp_c} {
    set values [noise_sum::measure [file join $::cases $name run.log]]
    return [noise_sum::estimate $values $temp_c]
}

proc spectra_case {name phase} {
    noise_sum::read_spectra [file join $::cases $name noise_$phase.raw]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# known answers

test noise-parts {each phase of the ip is referred to the input once} -body {
    set result [noise_case noise_good 85]
    list [near [dict get $result noise_reset_uv] 110.0 0.01] \
        [near [dict get $result noise_hold_uv] 50.0 0.01] \
        [near [dict get $result noise_sample_uv] 17.58 0.01]
} -result {1 1 1}

test noise-trapezoid {each spectrum is squared and integrated by the trapezoid rule} -body {
    set spectra [spectra_case noise_trapezoid hold]
    list [near [dict get $spectra total] 6.5e-9 1e-15] \
        [near [dict get $spectra devices n.xcore.xota.x0.nsg13_hv_pmos] 6.5e-9 1e-15] \
        [dict size [dict get $spectra devices]]
} -result {1 1 1}

test noise-device-totals {a device's parts are not counted beside its total} -body {
    set devices [dict get [spectra_case noise_good hold] devices]
    list [dict size $devices] [near [dict get $devices n.xcore.xbias.xrs.nr1] 3.6e-9 1e-15]
} -result {10 1}

test noise-grouping {devices are summed by the block that their instance path names} -body {
    set values [noise_sum::measure [file join $::cases noise_good run.log]]
    set result {}
    foreach {block expected} {ota 160 rz_bias 20 bias 100 source 60 cds 20 pixel 80 rig 20 next 40 total 220} {
        lappend result [near [expr {[dict get $values noise_hold_${block}_v] * 1e6}] $expected 1e-6]
    }
    foreach {block expected} {cds 30 pixel 30 rig 10 total 106.7708} {
        lappend result [near [expr {[dict get $values noise_reset_${block}_v] * 1e6}] $expected 1e-4]
    }
    set result
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1}

test noise-total {the parts add in power} -body {
    near [dict get [noise_case noise_good 85] noise_uv] 122.10 0.02
} -result 1

test noise-blocks {each block adds its reset and hold parts in power} -body {
    set result [noise_case noise_good 85]
    list [near [dict get $result noise_ota_uv] 86.77 0.01] \
        [near [dict get $result noise_bias_uv] 60.42 0.01] \
        [near [dict get $result noise_source_uv] 46.49 0.01] \
        [near [dict get $result noise_cds_uv] 33.38 0.01] \
        [near [dict get $result noise_rz_bias_uv] 12.08 0.01]
} -result {1 1 1 1 1}

test noise-bench-apart {the bench's parts are printed and left out of the estimate} -body {
    set result [noise_case noise_good 85]
    list [near [dict get $result noise_bench_pixel_uv] 38.59 0.01] \
        [near [dict get $result noise_bench_rig_uv] 12.08 0.01] \
        [near [dict get $result noise_bench_next_uv] 24.17 0.01]
} -result {1 1 1}

test noise-loud-pixel {ten times the pixel's noise leaves the estimate unchanged} -body {
    set result [noise_case noise_loud_pixel 85]
    list [near [dict get $result noise_uv] 122.10 0.02] [near [dict get $result noise_bench_pixel_uv] 202.70 0.02]
} -result {1 1}

test noise-run-capacitances {the capacitances of the run set the scale factors} -body {
    set result [noise_case noise_wide_caps 85]
    list [near [dict get $result noise_reset_uv] 109.09 0.01] \
        [near [dict get $result noise_sample_uv] 16.76 0.01] \
        [near [dict get $result noise_uv] 121.17 0.02]
} -result {1 1 1}

test noise-temperature {the sample's kT/C follows the temperature} -body {
    near [dict get [noise_case noise_good 27] noise_sample_uv] 16.09 0.01
} -result 1

test noise-out-within-10mv {out 9 mV below x is a valid operating point} -body {
    dict exists [noise_case noise_out_minus_9mv 85] noise_uv
} -result 1

# operating points that must not give a figure

test noise-railed {a railed open-loop operating point fails} -body {
    noise_case noise_railed 85
} -returnCodes error -match glob -result {out (2.9500 V) lies more than 10 mV from x*}

test noise-out-11mv {out 10.5 mV from x fails} -body {
    noise_case noise_out_11mv 85
} -returnCodes error -match glob -result {out * lies more than 10 mV*}

test noise-stage1-low {a first stage with the gain of a triode input device fails} -body {
    noise_case noise_stage1_low 85
} -returnCodes error -match glob -result {the ota's stage1 gain of 6.00 is below 20}

test noise-stage2-low {a second stage with the gain of a triode output device fails} -body {
    noise_case noise_stage2_low 85
} -returnCodes error -match glob -result {the ota's stage2 gain of 1.60 is below 20}

test noise-a0-low {two stages above 20 that give less than 74 dB fail} -body {
    noise_case noise_a0_low 85
} -returnCodes error -match glob -result {the ota's open-loop gain of 69.19 dB is below 74 dB}

test noise-transient-op {a transient operating point fails} -body {
    noise_case noise_transient_op 85
} -returnCodes error -match glob -result {*transient operating point}

# damaged input

test noise-missing-log {a missing log fails} -body {
    noise_case noise_nonexistent 85
} -returnCodes error -match glob -result {no simulation log *}

test noise-missing-part {a missing stage gain fails} -body {
    noise_case noise_missing_part 85
} -returnCodes error -match glob -result {stage2_gain missing from *}

test noise-garbled {a log part that does not parse fails} -body {
    noise_case noise_garbled 85
} -returnCodes error -match glob -result {unparsed value of cx_f*}

test noise-twice {a capacitance printed twice fails} -body {
    noise_case noise_twice 85
} -returnCodes error -match glob -result {cs_f printed twice}

test noise-missing-spectrum {a missing spectrum file fails} -body {
    noise_case noise_missing_spectrum 85
} -returnCodes error -match glob -result {no spectrum file *noise_reset.raw}

test noise-garbled-spectrum {a spectrum that does not parse fails} -body {
    noise_case noise_garbled_spectrum 85
} -returnCodes error -match glob -result {garbled spectrum file *noise_hold.raw: unparsed value nan}

test noise-truncated-spectrum {a spectrum file cut short fails} -body {
    noise_case noise_truncated_spectrum 85
} -returnCodes error -match glob -result {garbled spectrum file *noise_reset.raw: 91 numbers for 4 points of 22 variables}

test noise-other-plot {a file of integrated noise in place of the spectra fails} -body {
    noise_case noise_other_plot 85
} -returnCodes error -match glob -result {garbled spectrum file *noise_hold.raw: plot Integrated Noise, not the noise spectra}

test noise-device-twice {a device written twice fails} -body {
    noise_case noise_device_twice 85
} -returnCodes error -match glob -result {device n.xcore.xbias.xm1.nsg13_hv_nmos written twice in *noise_reset.raw}

test noise-no-block {a device of no block fails} -body {
    noise_case noise_no_block 85
} -returnCodes error -match glob -result {device n.xcore.xspare.x0.nsg13_hv_nmos of *noise_reset.raw belongs to no block}

test noise-block-empty {a block with no device fails} -body {
    noise_case noise_block_empty 85
} -returnCodes error -match glob -result {no device of the rz_bias block in *noise_hold.raw}

test noise-listed-twice {blocks holding more than the total fail} -body {
    noise_case noise_listed_twice 85
} -returnCodes error -match glob -result {the blocks of the hold phase hold 1.10* of its total noise power}

test noise-device-missing {blocks holding less than the total fail} -body {
    noise_case noise_device_missing 85
} -returnCodes error -match glob -result {the blocks of the reset phase hold 0.79* of its total noise power}

test noise-script-exit {the script prints no figure on a railed operating point} -body {
    set status [catch {exec env SIGNOFF_TEMP=85 tclsh [file join $::root scripts noise_sum.tcl] [file join $::cases noise_railed run.log]} output]
    list $status [string match {*noise_uv =*} $output]
} -result {1 0}

test noise-script-no-temperature {the script fails without the run's temperature} -body {
    set status [catch {exec env -u SIGNOFF_TEMP tclsh [file join $::root scripts noise_sum.tcl] [file join $::cases noise_good run.log]} output]
    list $status [string match {*SIGNOFF_TEMP*} $output]
} -result {1 1}

test noise-script-figure {the script prints the estimate and says that it is one} -body {
    set output [exec env SIGNOFF_TEMP=85 tclsh [file join $::root scripts noise_sum.tcl] [file join $::cases noise_good run.log]]
    list [regexp {noise_uv = 122\.1} $output] [regexp {estimate} $output]
} -result {1 1}

proc strip_case {name} {
    set path [file join $::cases $name]
    noise_sum::strip_blocks [cli::read_text $path netlist] $path
}

test noise-strip-blocks {each device of a flat strip goes to the block whose net it touches} -body {
    set blocks [strip_case noise_strip.spice]
    lmap name {x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 rfloat0} {dict get $blocks $name}
} -result {ota ota rz_bias bias source cds rz_bias bias inert rz_bias cds inert}

test noise-strip-stray {a device of the strip that touches no net of a block fails} -body {
    strip_case noise_strip_stray.spice
} -returnCodes error -match glob -result {device x3 of * touches no net of a block: *}

test noise-strip-missing {a netlist without the strip fails} -body {
    strip_case coupling_good.spice
} -returnCodes error -match glob -result {no .subckt armreadout_core in *}

proc strip_devices {inert} {
    dict create n.xcore.x0.nsg13_hv_nmos 4.0 n.xcore.x3.nsg13_hv_pmos 1.0 n.xcore.x8.nsg13_hv_nmos $inert \
        r.xcore.rfloat0 0.0 n.xcore.x2.nsg13_hv_pmos 0.25 n.xcore.x4.nsg13_hv_nmos 0.5 \
        n.xcore.x5.nsg13_hv_nmos 2.0 n.xrig.xpixel.xmsf.nsg13_hv_nmos 9.0 n.xrig.xrsupply.r 1.0 \
        n.xnext.xmn.nsg13_hv_nmos 3.0
}

test noise-strip-group {a flat strip's devices add into their blocks, the bench's by path} -body {
    set blocks [strip_case noise_strip.spice]
    set powers [noise_sum::group [strip_devices 0.0] spectra $blocks]
    lmap block {ota rz_bias bias source cds pixel rig next} {dict get $powers $block}
} -result {4.0 0.25 1.0 0.5 2.0 9.0 1.0 3.0}

test noise-strip-inert-loud {an inert device with more than a trace of the noise fails} -body {
    set blocks [strip_case noise_strip.spice]
    noise_sum::group [strip_devices 1e-6] spectra $blocks
} -returnCodes error -match glob -result {inert devices of spectra give 4.82e-08 of its noise power}

test noise-strip-unlisted {a device under xcore that the strip netlist does not hold fails} -body {
    set blocks [strip_case noise_strip.spice]
    noise_sum::group [dict create n.xcore.x99.nsg13_hv_nmos 1.0] spectra $blocks
} -returnCodes error -result {device n.xcore.x99.nsg13_hv_nmos of spectra belongs to no block}

cleanupTests
