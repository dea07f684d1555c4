package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts plots.tcl]
set cases [file join $root tests cases]
set plot_cases [file join $cases plots]

proc plot_case {name} {
    file join $::plot_cases $name
}

# data lines of a gnuplot text, comments left out
proc data_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend lines $line
        }
    }
    return $lines
}

# a run folder laid out as the sign-off run lays it, from the cases
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] plots-test-[pid]]
file delete -force $scratch
set run [file join $scratch run]
foreach {source target} [list \
    [file join $cases settle_exponential.txt] spec/column/tt/out.txt \
    [plot_case loop_good.txt] spec/hold_loop/tt/loop.txt \
    [plot_case noise_good.log] spec/noise/tt_temp_85.0/post.log \
    [plot_case model_samples.dat] spec/model/tt/model_samples.dat \
    [plot_case model_wave.dat] spec/model/tt/model_wave.dat] {
    file mkdir [file join $run [file dirname $target]]
    file copy $source [file join $run $target]
}
file mkdir [file join $run spec offset]
foreach sample [glob -directory [file join $cases offset_good] *] {
    file copy $sample [file join $run spec offset]
}
file mkdir [file join $scratch gain spec]
file copy [plot_case gain_values.csv] [file join $scratch gain spec values.csv]

proc run_plots {args} {
    exec tclsh [file join $::root scripts plots.tcl] -run $::run -gain_run [file join $::scratch gain] \
        -fixed_gate [plot_case fixed_gate.csv] -corners tt -data [file join $::scratch data] {*}$args
}

# width and height of a png file
proc png_size {path} {
    set channel [open $path rb]
    set head [read $channel 24]
    close $channel
    if {[string range $head 1 3] ne "PNG" || ![binary scan $head @16IuIu width height]} {
        return {}
    }
    return [list $width $height]
}

# corners

test plots-corners {the corners of the limits file, in its order} -body {
    plots::corner_names [file join $root signoff armreadout.limits.toml]
} -result {tt ss_hot ss_cold ff_cold}

test plots-corners-unnamed {a corner without a name fails} -body {
    plots::corner_names [plot_case limits_unnamed.toml]
} -returnCodes error -match glob -result {a corner without a name in *}

test plots-corners-missing {a missing limits file fails} -body {
    plots::corner_names [plot_case absent.toml]
} -returnCodes error -match glob -result {no limits file *absent.toml}

test plots-point-noise {the noise run of a corner is found under its temperature} -body {
    file tail [file dirname [plots::point_file $run noise tt_temp_* post.log]]
} -result tt_temp_85.0

test plots-point-missing {a corner that has no run names the file it needs} -body {
    plots::point_file $run noise ss_hot_temp_* post.log
} -returnCodes error -match glob -result {no */run/spec/noise/ss_hot_temp_\*/post.log}

test plots-point-twice {two runs of one corner fail} -setup {
    file mkdir [file join $run spec noise tt_temp_27.0]
} -body {
    plots::point_file $run noise tt_temp_* post.log
} -cleanup {
    file delete [file join $run spec noise tt_temp_27.0]
} -returnCodes error -match glob -result {2 run folders match *}

# settling

test plots-settling {a 1 V step with tau 100 ns, in percent of the step from the edge} -body {
    set data [plots::settling_data [dict create tt [file join $cases settle_exponential.txt]]]
    set lines [data_lines [dict get $data text]]
    list [lindex $lines 0] [lindex $lines 10] [lindex $lines end] [llength $lines] [dict get $data settle_us]
} -result {{0.000000 -100.00000} {0.100000 -36.78794} {2.000000 -0.00000} 201 0.691}

test plots-settling-corners {each corner keeps its own block and time, in both orders} -body {
    set exponential [file join $cases settle_exponential.txt]
    set delayed [file join $cases settle_delayed.txt]
    set first [plots::settling_data [dict create a $exponential b $delayed]]
    set second [plots::settling_data [dict create b $delayed a $exponential]]
    list [dict get $first settle_us] [dict get $second settle_us] \
        [regexp {^# a: [^\n]*settled in 0.69[0-9]+ us\n.*\n\n\n# b: } [dict get $first text]] \
        [lindex [data_lines [dict get $first text]] 5] [lindex [data_lines [dict get $second text]] 5]
} -result {{0.691 0.396} {0.396 0.691} 1 {0.050000 -60.65307} {0.050000 -100.00000}}

test plots-settling-wrong-sign {an output that falls fails as the settling row does} -body {
    plots::settling_data [dict create tt [file join $cases settle_wrong_sign.txt]]
} -returnCodes error -match glob -result {output step of -1.0000 V *}

test plots-settling-garbled {a damaged waveform fails} -body {
    plots::settling_data [dict create tt [file join $cases settle_garbled.txt]]
} -returnCodes error -match glob -result {unparsed line *}

test plots-settling-missing {a missing waveform names its file} -body {
    plots::settling_data [dict create tt [plot_case absent.txt]]
} -returnCodes error -match glob -result {no waveform file *absent.txt}

# hold loop

test plots-loop {the loop file's columns are kept as they are} -body {
    data_lines [dict get [plots::loop_data [dict create tt [plot_case loop_good.txt]]] text]
} -result {{1.0000000000e+00 8.0000000000e+01 -5.0000000000e-01} {1.0000000000e+03 6.0000000000e+01 -9.0000000000e+01} {1.0000000000e+06 2.0000000000e+00 -1.0000000000e+02} {2.0000000000e+06 -4.0000000000e+00 -1.1000000000e+02}}

test plots-loop-swapped {phase and gain in the other order fail} -body {
    plots::loop_data [dict create tt [plot_case loop_swapped.txt]]
} -returnCodes error -match glob -result {* does not start with the columns frequency tloop_db tloop_deg}

test plots-loop-garbled {a value that does not parse fails} -body {
    plots::loop_data [dict create tt [plot_case loop_garbled.txt]]
} -returnCodes error -match glob -result {unparsed line *nan*}

test plots-loop-falling {a frequency that falls fails} -body {
    plots::loop_data [dict create tt [plot_case loop_falling.txt]]
} -returnCodes error -match glob -result {first column does not rise at 1.0000000000e+03 *}

test plots-loop-missing {a missing loop file names it} -body {
    plots::loop_data [dict create tt [plot_case absent.txt]]
} -returnCodes error -match glob -result {no loop file *absent.txt}

# noise

test plots-noise {a line for each block and a column for each corner} -body {
    data_lines [dict get [plots::noise_data [dict create tt [plot_case noise_good.log] ss_hot [plot_case noise_good.log]]] text]
} -result {{"OTA" 101.00 101.00} {"gm_bias" 102.00 102.00} {"CDS switches" 33.00 33.00} {"column source" 34.00 34.00} {"rz_bias" 5.00 5.00} {"output sample kT/C" 17.00 17.00} {"total" 150.00 150.00}}

test plots-noise-missing {a block left out of the log fails} -body {
    plots::noise_data [dict create tt [plot_case noise_missing.log]]
} -returnCodes error -match glob -result {noise_cds_uv missing from *}

test plots-noise-garbled {a value that does not parse fails} -body {
    plots::noise_data [dict create tt [plot_case noise_garbled.log]]
} -returnCodes error -match glob -result {unparsed value of noise_uv *: nan}

test plots-noise-twice {a block printed twice fails} -body {
    plots::noise_data [dict create tt [plot_case noise_twice.log]]
} -returnCodes error -match glob -result {noise_ota_uv printed twice *}

test plots-noise-absent {a missing log names it} -body {
    plots::noise_data [dict create tt [plot_case absent.log]]
} -returnCodes error -match glob -result {no noise log *absent.log}

# model

test plots-model {the difference in mV against the column step, a block for each corner} -body {
    dict get [plots::model_data [dict create tt [plot_case model_samples.dat] ss_hot [plot_case model_samples_ss.dat]]] text
} -result {# tt: column step (V), model - transistors (mV)
0.0 -0.1
0.15 0.5
0.3 -1.5


# ss_hot: column step (V), model - transistors (mV)
0.0 -0.3
0.15 0.8
0.3 -1.9
}

test plots-model-short {a sample line with a field missing fails} -body {
    plots::model_data [dict create tt [plot_case model_samples_short.dat]]
} -returnCodes error -match glob -result {unparsed line *6.7e-06 0.15 1.4001 1.4006}

test plots-model-missing {a missing samples file names it} -body {
    plots::model_data [dict create tt [plot_case absent.dat]]
} -returnCodes error -match glob -result {no model samples *absent.dat}

test plots-model-ramp {time in us, then the column and both outputs} -body {
    data_lines [dict get [plots::model_ramp_data tt [plot_case model_wave.dat]] text]
} -result {{0.000000 1.6 0.8 0.8} {1.200000 1.6 0.8 0.8} {2.700000 1.45 1.4001 1.4006} {4.200000 1.3 2.0003 1.9988}}

test plots-model-ramp-wrong {a samples file read as the waveform fails} -body {
    plots::model_ramp_data tt [plot_case model_samples.dat]
} -returnCodes error -match glob -result {unparsed line *}

# fixed gate

test plots-rz-gm6 {both series of each corner at code 1, in the file's order} -body {
    data_lines [dict get [plots::rz_gm6_data [plot_case fixed_gate.csv]] text]
} -result {{0 "tt" 1.21 1.2} {1 "ss_hot" 1.16 0.94} {2 "ff_cold" 1.22 1.54}}

test plots-rz-gm6-header {columns in another order fail} -body {
    plots::rz_gm6_data [plot_case fixed_gate_header.csv]
} -returnCodes error -match glob -result {* does not start with the header corner,code,*}

test plots-rz-gm6-garbled {a value that does not parse fails} -body {
    plots::rz_gm6_data [plot_case fixed_gate_garbled.csv]
} -returnCodes error -match glob -result {unparsed line *n/a*}

test plots-rz-gm6-garbled-other-code {a garbled value of another code and figure fails too} -body {
    plots::rz_gm6_data [plot_case fixed_gate_garbled_margin.csv]
} -returnCodes error -match glob -result {unparsed line *tt,7,nan,*}

test plots-rz-gm6-missing-value {a missing R_Z·gm6 at code 1 fails} -body {
    plots::rz_gm6_data [plot_case fixed_gate_missing.csv]
} -returnCodes error -match glob -result {no R_Z·gm6 at ss_hot in *}

test plots-rz-gm6-no-code1 {a table without code 1 fails} -body {
    plots::rz_gm6_data [plot_case fixed_gate_no_code1.csv]
} -returnCodes error -match glob -result {no corner at code 1 in *}

test plots-rz-gm6-empty {a table with no corner fails} -body {
    plots::rz_gm6_data [plot_case fixed_gate_empty.csv]
} -returnCodes error -match glob -result {no corner at code 1 in *}

test plots-rz-gm6-missing {a missing table names it} -body {
    plots::rz_gm6_data [plot_case absent.csv]
} -returnCodes error -match glob -result {no fixed-gate table *absent.csv}

# mismatch

test plots-gain-samples {the gain of each sample, the sigma line left out} -body {
    plots::gain_samples [plot_case gain_values.csv]
} -result {4.001 3.999 4.0035 3.9965 4.0004}

test plots-gain-garbled {a gain that does not parse fails} -body {
    plots::gain_samples [plot_case gain_values_garbled.csv]
} -returnCodes error -match glob -result {unparsed gain of sample 3 *}

test plots-gain-twice {a sample listed twice fails} -body {
    plots::gain_samples [plot_case gain_values_twice.csv]
} -returnCodes error -match glob -result {sample 2 twice *}

test plots-gain-missing {a missing values file names it} -body {
    plots::gain_samples [plot_case absent.csv]
} -returnCodes error -match glob -result {no values file *absent.csv}

test plots-bin-width {a round width for about eight bins} -body {
    list [plots::bin_width {1.5 -0.5 0.25 0.75} 8] [plots::bin_width {4.001 3.999 4.0035 3.9965 4.0004} 8]
} -result {0.5 0.001}

test plots-histogram {counts of known samples, empty bins kept} -body {
    plots::histogram {4.001 3.999 4.0035 3.9965 4.0004} 0.001
} -result {3.9965 1
3.9975 0
3.9985 0
3.9995 1
4.0005 1
4.0015 1
4.0025 0
4.0035 1}

test plots-histogram-order {the histogram does not depend on the order of the samples} -body {
    string equal [plots::histogram {1.5 -0.5 0.25 0.75} 0.5] [plots::histogram {0.75 0.25 -0.5 1.5} 0.5]
} -result 1

test plots-mismatch {offset and gain histograms with their spread} -body {
    set offsets [offset_mean::collect [file join $cases offset_good]]
    set data [plots::mismatch_data $offsets [plots::gain_samples [plot_case gain_values.csv]]]
    list [data_lines [dict get $data text]] [dict get $data settings]
} -result {{{-0.25 1} {0.25 1} {0.75 1} {1.25 0} {1.75 1} {3.9965 1} {3.9975 0} {3.9985 0} {3.9995 1} {4.0005 1} {4.0015 1} {4.0025 0} {4.0035 1}} {offset_width 0.5 offset_stats {4 samples, mean 0.500 mV, sigma 0.842 mV} gain_width 0.001 gain_stats {5 samples, mean 4.0001, sigma 0.0026}}}

# the whole generator

test plots-draw {every plot is drawn from a complete run, at 640 by 400} -setup {
    file mkdir [file join $scratch doc]
} -body {
    run_plots -doc [file join $scratch doc]
    set sizes {}
    foreach name $plots::names {
        lappend sizes $name [png_size [file join $scratch doc plot_$name.png]]
    }
    set sizes
} -cleanup {
    file delete -force [file join $scratch doc]
} -result {settling {640 400} loop {640 400} noise {640 400} model {640 400} model_ramp {640 400} rz_gm6 {640 400} mismatch {640 400}}

test plots-draw-missing {a missing input stops every plot and names its file} -setup {
    file mkdir [file join $scratch doc]
} -body {
    set status [catch {run_plots -doc [file join $scratch doc] -fixed_gate [plot_case absent.csv]} message]
    list $status [string match {*rz_gm6: no fixed-gate table *absent.csv*} $message] [glob -nocomplain -directory [file join $scratch doc] *]
} -cleanup {
    file delete -force [file join $scratch doc]
} -result {1 1 {}}

test plots-draw-corner-missing {a corner without its run fails the plots that need it} -setup {
    file mkdir [file join $scratch doc]
} -body {
    set status [catch {run_plots -doc [file join $scratch doc] -corners {tt ss_hot} settling} message]
    list $status [string match {*settling: no */run/spec/column/ss_hot/out.txt*} $message]
} -cleanup {
    file delete -force [file join $scratch doc]
} -result {1 1}

test plots-unknown {a plot name that is not known fails} -body {
    run_plots -doc [file join $scratch doc] histograms
} -returnCodes error -match glob -result {*no plot named histograms*}

file delete -force $scratch
cleanupTests
