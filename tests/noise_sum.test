package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts noise_sum.tcl]
set cases [file join $root tests cases]

proc noise_case {name temp_c} {
    set values [noise_sum::read_parts [file join $::cases $name]]
    noise_sum::check_op $values
    noise_sum::check_closure $values
    return [noise_sum::estimate $values $temp_c]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# known answers

test noise-parts {each phase of the ip is referred to the input once} -body {
    set result [noise_case noise_good.log 85]
    list [near [dict get $result noise_reset_uv] 110.0 0.01] \
        [near [dict get $result noise_hold_uv] 50.0 0.01] \
        [near [dict get $result noise_sample_uv] 17.58 0.01]
} -result {1 1 1}

test noise-total {the parts add in power} -body {
    near [dict get [noise_case noise_good.log 85] noise_uv] 122.10 0.02
} -result 1

test noise-blocks {each block adds its reset and hold parts in power} -body {
    set result [noise_case noise_good.log 85]
    list [near [dict get $result noise_ota_uv] 86.77 0.01] \
        [near [dict get $result noise_bias_uv] 60.42 0.01] \
        [near [dict get $result noise_source_uv] 46.49 0.01] \
        [near [dict get $result noise_cds_uv] 33.38 0.01] \
        [near [dict get $result noise_rz_bias_uv] 12.08 0.01]
} -result {1 1 1 1 1}

test noise-bench-apart {the bench's parts are printed and left out of the estimate} -body {
    set result [noise_case noise_good.log 85]
    list [near [dict get $result noise_bench_pixel_uv] 38.59 0.01] \
        [near [dict get $result noise_bench_rig_uv] 12.08 0.01] \
        [near [dict get $result noise_bench_next_uv] 24.17 0.01]
} -result {1 1 1}

test noise-loud-pixel {ten times the pixel's noise leaves the estimate unchanged} -body {
    set result [noise_case noise_loud_pixel.log 85]
    list [near [dict get $result noise_uv] 122.10 0.02] [near [dict get $result noise_bench_pixel_uv] 202.70 0.02]
} -result {1 1}

test noise-run-capacitances {the capacitances of the run set the scale factors} -body {
    set result [noise_case noise_wide_caps.log 85]
    list [near [dict get $result noise_reset_uv] 109.09 0.01] \
        [near [dict get $result noise_sample_uv] 16.76 0.01] \
        [near [dict get $result noise_uv] 121.17 0.02]
} -result {1 1 1}

test noise-temperature {the sample's kT/C follows the temperature} -body {
    near [dict get [noise_case noise_good.log 27] noise_sample_uv] 16.09 0.01
} -result 1

test noise-out-within-10mv {out 9 mV below x is a valid operating point} -body {
    dict exists [noise_case noise_out_minus_9mv.log 85] noise_uv
} -result 1

# operating points that must not give a figure

test noise-railed {a railed open-loop operating point fails} -body {
    noise_case noise_railed.log 85
} -returnCodes error -match glob -result {out (2.9500 V) lies more than 10 mV from x*}

test noise-out-11mv {out 10.5 mV from x fails} -body {
    noise_case noise_out_11mv.log 85
} -returnCodes error -match glob -result {out * lies more than 10 mV*}

test noise-m6-triode {M6 out of saturation fails while M7 is saturated} -body {
    noise_case noise_m6_triode.log 85
} -returnCodes error -match glob -result {m6 is out of saturation*}

test noise-m7-triode {M7 out of saturation fails while M6 is saturated} -body {
    noise_case noise_m7_triode.log 85
} -returnCodes error -match glob -result {m7 is out of saturation*}

test noise-m1-triode {the input device out of saturation fails} -body {
    noise_case noise_m1_triode.log 85
} -returnCodes error -match glob -result {m1 is out of saturation*}

test noise-transient-op {a transient operating point fails} -body {
    noise_case noise_transient_op.log 85
} -returnCodes error -match glob -result {*transient operating point}

# damaged input

test noise-missing-log {a missing log fails} -body {
    noise_case noise_nonexistent.log 85
} -returnCodes error -match glob -result {no simulation log *}

test noise-missing-part {a missing block part fails} -body {
    noise_case noise_missing_part.log 85
} -returnCodes error -result {noise_hold_source_v missing from *} -match glob

test noise-garbled {a block part that does not parse fails} -body {
    noise_case noise_garbled.log 85
} -returnCodes error -match glob -result {unparsed value of noise_hold_bias_v*}

test noise-twice {a capacitance printed twice fails} -body {
    noise_case noise_twice.log 85
} -returnCodes error -match glob -result {cs_f printed twice}

test noise-block-twice {a block part printed twice fails} -body {
    noise_case noise_block_twice.log 85
} -returnCodes error -match glob -result {noise_reset_bias_v printed twice}

test noise-listed-twice {blocks holding more than the total, a device in two lists, fail} -body {
    noise_case noise_listed_twice.log 85
} -returnCodes error -match glob -result {the blocks of the hold phase hold 1.1* of its total noise power}

test noise-device-missing {blocks holding less than the total, a device in no list, fail} -body {
    noise_case noise_device_missing.log 85
} -returnCodes error -match glob -result {the blocks of the reset phase hold 0.79* of its total noise power}

test noise-script-exit {the script prints no figure on a railed operating point} -body {
    set status [catch {exec env SIGNOFF_TEMP=85 tclsh [file join $::root scripts noise_sum.tcl] [file join $::cases noise_railed.log]} output]
    list $status [string match {*noise_uv =*} $output]
} -result {1 0}

test noise-script-no-temperature {the script fails without the run's temperature} -body {
    set status [catch {exec env -u SIGNOFF_TEMP tclsh [file join $::root scripts noise_sum.tcl] [file join $::cases noise_good.log]} output]
    list $status [string match {*SIGNOFF_TEMP*} $output]
} -result {1 1}

test noise-script-figure {the script prints the estimate and says that it is one} -body {
    set output [exec env SIGNOFF_TEMP=85 tclsh [file join $::root scripts noise_sum.tcl] [file join $::cases noise_good.log]]
    list [regexp {noise_uv = 122\.1} $output] [regexp {estimate} $output]
} -result {1 1}

cleanupTests
