package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_bench.tcl]

# inputs are written to a folder of this run, removed at the end
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] model_bench_test_[pid]]
file delete -force $scratch
file mkdir $scratch

proc scratch_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# a record in the form that read_record returns, from a shape giving col, vref, reset, out and x at t
proc synthetic_record {stop spacing shape} {
    set record [dict create time {} v(col) {} v(vref) {} v(reset) {} v(out) {} v(xdut.x) {}]
    set count [expr {int(round($stop / $spacing))}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $spacing}]
        dict lappend record time $t
        foreach name {v(col) v(vref) v(reset) v(out) v(xdut.x)} value [apply $shape $t] {
            dict lappend record $name $value
        }
    }
    return $record
}

# first-order response with tau to a target that rises by height (1 - exp(-s/tau_in)), from rest
proc lagged_rise {s height tau tau_in} {
    if {$s <= 0} {return 0.0}
    return [expr {$height * (1.0 - ($tau * exp(-$s / $tau) - $tau_in * exp(-$s / $tau_in)) / ($tau - $tau_in))}]
}

# a 1 V step whose column falls 240 mV with 20 ns and drifts 10 mV more with 400 ns; tau 70 ns
set drifting_step {t {
    set s [expr {$t - 1.2e-6}]
    set column 1.6
    set out 0.802
    if {$s > 0} {
        set column [expr {1.6 - 0.24 * (1.0 - exp(-$s / 20e-9)) - 0.01 * (1.0 - exp(-$s / 400e-9))}]
        set out [expr {0.802 + [lagged_rise $s 0.96 70e-9 20e-9] + [lagged_rise $s 0.04 70e-9 400e-9]}]
    }
    list $column 0.8 [expr {$t < 1e-6 ? 3.3 : 0.0}] $out 0.8
}}

# a 1 V step that slews at 5 V/us until it is 0.35 V away, then settles with tau 70 ns
set slewing_step {t {
    set s [expr {$t - 1.2e-6}]
    set column [expr {$s > 0 ? 1.35 : 1.6}]
    set slewing 130e-9
    if {$s <= 0} {
        set out 0.802
    } elseif {$s <= $slewing} {
        set out [expr {0.802 + 5e6 * $s}]
    } else {
        set out [expr {1.802 - 0.35 * exp(-($s - $slewing) / 70e-9)}]
    }
    list $column 0.8 [expr {$t < 1e-6 ? 3.3 : 0.0}] $out 0.8
}}

# a step that rises by 1 V and decays back to its start
set returning_step {t {
    set s [expr {$t - 1.2e-6}]
    set out 0.802
    if {$s > 0} {
        set out [expr {0.802 + (1.0 - exp(-$s / 20e-9)) * exp(-$s / 300e-9)}]
    }
    list [expr {$s > 0 ? 1.35 : 1.6}] 0.8 [expr {$t < 1e-6 ? 3.3 : 0.0}] $out 0.8
}}

# known answers

test model-tau-drift {tau of the tail is 70 ns although the column still drifts} -body {
    set result [model_bench::fit_step [synthetic_record 5.7e-6 1e-9 $drifting_step] 1.65 4.0 0.002]
    list [expr {abs([dict get $result tau_s] / 70e-9 - 1.0) < 0.005}] [expr {abs([dict get $result step_v] - 1.0) < 1e-3}]
} -result {1 1}

test model-slew {a step that slews at 5 V/us and settles with 70 ns} -body {
    set result [model_bench::fit_step [synthetic_record 5.7e-6 1e-9 $slewing_step] 1.65 4.0 0.002]
    list [expr {abs([dict get $result slew_v_per_s] / 5e6 - 1.0) < 0.01}] [expr {abs([dict get $result tau_s] / 70e-9 - 1.0) < 0.005}]
} -result {1 1}

# a 1 V step that settles with 70 ns, then droops by 10 mV/us from 1 us after the edge
set drooping_step {t {
    set s [expr {$t - 1.2e-6}]
    set column [expr {$s > 0 ? 1.35 : 1.6}]
    set out [expr {0.802 + [lagged_rise $s 1.0 70e-9 20e-9]}]
    if {$s > 1e-6} {
        set out [expr {$out - 0.01e6 * ($s - 1e-6)}]
    }
    list $column 0.8 [expr {$t < 1e-6 ? 3.3 : 0.0}] $out 0.8
}}

test model-tau-droop {a tail that droops after it settled is fitted up to where it first comes within 0.2%} -body {
    set result [model_bench::fit_step [synthetic_record 5.7e-6 1e-9 $drooping_step] 1.65 4.0 0.002]
    expr {abs([dict get $result tau_s] / 70e-9 - 1.0) < 0.005}
} -result 1

# a step of height V that settles with 70 ns
proc short_step {height} {
    return [list t [string map [list HEIGHT $height] {
        set s [expr {$t - 1.2e-6}]
        set out [expr {0.802 + [lagged_rise $s HEIGHT 70e-9 20e-9]}]
        list [expr {$s > 0 ? 1.35 : 1.6}] 0.8 [expr {$t < 1e-6 ? 3.3 : 0.0}] $out 0.8
    }]]
}

test model-step-short-of-1v {a step 10% short of 1 V, with the gain that the rows gave, still gives its tau} -body {
    set result [model_bench::fit_step [synthetic_record 5.7e-6 1e-9 [short_step 0.9]] 1.65 3.6 0.002]
    list [expr {abs([dict get $result tau_s] / 70e-9 - 1.0) < 0.005}] [expr {abs([dict get $result step_v] - 0.9) < 1e-3}]
} -result {1 1}

test model-step-far-short {a step 25% short of 1 V fails} -body {
    model_bench::fit_step [synthetic_record 5.7e-6 1e-9 [short_step 0.75]] 1.65 4.0 0.002
} -returnCodes error -match glob -result {output step of 0.75* V is not 1.0 V within 20%}

test model-gain {two rows on a line of slope 4 with 2 mV at zero step} -body {
    set fit [model_bench::fit_gain {{dvcol 0.05 out 1.002 vref 0.8} {dvcol 0.25 out 1.802 vref 0.8}}]
    list [expr {abs([dict get $fit gain] - 4.0) < 1e-9}] [expr {abs([dict get $fit offset_v] - 0.002) < 1e-9}]
} -result {1 1}

test model-gain-wrong-sign {an output that falls as the column falls fails} -body {
    model_bench::fit_gain {{dvcol 0.05 out 1.802 vref 0.8} {dvcol 0.25 out 1.002 vref 0.8}}
} -returnCodes error -match glob -result {gain of -4.0000 has the wrong sign}

test model-gain-rows-close {two rows at nearly one level fail} -body {
    model_bench::fit_gain {{dvcol 0.20 out 1.602 vref 0.8} {dvcol 0.25 out 1.802 vref 0.8}}
} -returnCodes error -match glob -result {the two rows' column steps lie 50.0 mV apart*}

test model-held-level {the column step counts from the level held when reset fell} -body {
    set record [synthetic_record 3e-6 1e-8 {t {
        list [expr {$t < 0.5e-6 ? 1.7 : ($t < 1.2e-6 ? 1.6 : 1.5)}] 0.8 [expr {$t < 1e-6 ? 3.3 : 0.0}] 1.2 0.8
    }}]
    set sample [model_bench::sample_at $record 1.65 2.7e-6]
    expr {abs([dict get $sample dvcol] - 0.1) < 1e-9}
} -result 1

# reset falls from 1.000 to 1.002 us and pulls col 2 mV down until 1.05 us, then the column falls 0.1 V
set edge_dip {t {
    set reset [expr {$t <= 1.0e-6 ? 3.3 : ($t >= 1.002e-6 ? 0.0 : 3.3 * (1.002e-6 - $t) / 2e-9)}]
    set column [expr {$t < 1.2e-6 ? 1.6 : 1.5}]
    if {$t > 1.0002e-6 && $t < 1.05e-6} {
        set column [expr {$column - 0.002}]
    }
    list $column 0.8 $reset 1.2 0.8
}}

test model-held-level-edge {the held level is read before reset's edge, not in the dip that the edge makes} -body {
    set sample [model_bench::sample_at [synthetic_record 3e-6 0.5e-9 $edge_dip] 1.65 2.7e-6]
    format %.6f [dict get $sample dvcol]
} -result 0.100000

test model-held-level-second-row {a sampling instant of the second row counts from that row's held level} -body {
    set record [synthetic_record 6e-6 1e-8 {t {
        set phase [expr {$t - 3e-6 * floor($t / 3e-6)}]
        set level [expr {$t < 3e-6 ? 1.6 : 1.55}]
        list [expr {$phase < 1.2e-6 ? $level : $level - 0.1}] 0.8 [expr {$phase < 1e-6 && $phase > 1e-9 ? 3.3 : 0.0}] 1.2 0.8
    }}]
    format %.6f [dict get [model_bench::sample_at $record 1.65 5.7e-6] dvcol]
} -result 0.100000

test model-held-level-reset-low {a row whose reset is never high fails} -body {
    model_bench::sample_at [synthetic_record 3e-6 1e-8 {t {list 1.6 0.8 0.0 1.2 0.8}}] 1.65 2.7e-6
} -returnCodes error -result {reset never high in the row before 1e-06 s}

test model-held-level-in-reset {an instant before reset falls has no held level} -body {
    model_bench::sample_at [synthetic_record 3e-6 1e-8 $edge_dip] 1.65 0.5e-6
} -returnCodes error -result {5e-07 s lies before reset falls in its row}

# a dark row whose out settles 4.2 mV above vref, against a model offset of 10.5 mV and of 1.0 mV
test model-dark-error {the model's dark output less the transistors', with its sign} -body {
    set record [synthetic_record 3e-6 1e-8 {t {
        list 1.6 0.8 [expr {$t < 1e-6 ? 3.3 : 0.0}] [expr {$t < 1.2e-6 ? 0.8 : 0.8042}] 0.8
    }}]
    list [format %.4f [model_bench::dark_error $record 1.65 2.7e-6 0.0105]] \
        [format %.4f [model_bench::dark_error $record 1.65 2.7e-6 0.001]]
} -result {6.3000 -3.2000}

# a ramp of nine rows; the model's out differs by a known amount at each sampling instant
set ramp_errors_mv {0.10 -0.30 0.20 0.05 -1.25 0.40 0.00 0.90 -0.15}
proc ramp_record {} {
    set record [dict create time {} v(col) {} v(vref) {} v(reset) {} v(out) {} v(xdut.x) {}]
    set model {}
    for {set k 0} {$k < 9} {incr k} {
        set start [expr {$k * 3e-6}]
        set step [expr {$k * 0.0375}]
        foreach phase {0 0.5e-6 0.999e-6 1.0e-6 1.2e-6 1.25e-6 2.0e-6 2.7e-6 2.9e-6} {
            set t [expr {$start + $phase}]
            set high [expr {$phase < 1e-6}]
            set settled [expr {$phase >= 1.25e-6}]
            set out [expr {$settled ? 0.8 + 4.0 * $step : 0.8}]
            dict lappend record time $t
            dict lappend record v(col) [expr {$settled ? 1.6 - $step : 1.6}]
            dict lappend record v(vref) 0.8
            dict lappend record v(reset) [expr {$high ? 3.3 : 0.0}]
            dict lappend record v(out) $out
            dict lappend record v(xdut.x) 0.8
            lappend model [expr {$phase == 2.7e-6 ? $out + [lindex $::ramp_errors_mv $k] * 1e-3 : $out}]
        }
    }
    return [list $record $model]
}

test model-compare {the worst difference of nine rows, at the fifth row's step} -body {
    lassign [ramp_record] record model
    set samples [model_bench::compare $record $model 1.65 [model_bench::sampling_instants 9]]
    lassign [model_bench::worst $samples] error_mv index
    list [format %.4f $error_mv] $index [format %.4f [lindex $samples $index 1]] [llength $samples]
} -result {1.2500 4 0.1500 9}

# worst pick in both orders

test model-worst-larger-last {the larger difference is found after a smaller one} -body {
    model_bench::worst {{1 0 0 0 0.5} {2 0 0 0 -0.7}}
} -result {0.7 1}

test model-worst-larger-first {the larger difference is found before a smaller one} -body {
    model_bench::worst {{1 0 0 0 -0.7} {2 0 0 0 0.5}}
} -result {0.7 0}

test model-worst-none {no sampling instant fails} -body {
    model_bench::worst {}
} -returnCodes error -result {no sampling instants to compare}

# steps that must not pass

test model-step-returns {a step that returns to its start has no 1 V step} -body {
    model_bench::fit_step [synthetic_record 5.7e-6 1e-9 $returning_step] 1.65 4.0 0.002
} -returnCodes error -match glob -result {output step of *is not 1.0 V*}

test model-step-wrong-sign {a falling output is a step of the wrong sign} -body {
    set falling {t {
        lassign [apply $::slewing_step $t] column vref reset out x
        list $column $vref $reset [expr {1.604 - $out}] $x
    }}
    model_bench::fit_step [synthetic_record 5.7e-6 1e-9 $falling] 1.65 4.0 0.002
} -returnCodes error -match glob -result {output step of -1.0000 V*}

test model-step-short {a step record that ends with the row fails} -body {
    model_bench::fit_step [synthetic_record 3e-6 1e-9 $slewing_step] 1.65 4.0 0.002
} -returnCodes error -match glob -result {waveform ends at *}

test model-autozero {x away from vref at the end of reset fails} -body {
    set record [synthetic_record 3e-6 1e-8 {t {list 1.6 0.8 [expr {$t < 1e-6 ? 3.3 : 0.0}] 0.8 0.9}}]
    model_bench::check_autozero $record 1
} -returnCodes error -match glob -result {x lies 100.0 mV from vref *row 1}

# levels and decks

test model-levels {no ramp level is a block-run level} -body {
    model_bench::check_levels
} -result {}

test model-levels-shared {a ramp level equal to a gain level fails} -body {
    set kept $model_bench::fd_ramp
    set model_bench::fd_ramp [lreplace $kept 3 3 2.541]
    model_bench::check_levels
} -cleanup {
    set model_bench::fd_ramp $kept
} -returnCodes error -match glob -result {ramp level 2.541 V lies within 5.0 mV of block-run level 2.541 V}

test model-levels-no-dark-row {a ramp that starts below the reset level fails} -body {
    set kept $model_bench::fd_ramp
    set model_bench::fd_ramp [lreplace $kept 0 0 2.59]
    model_bench::check_levels
} -cleanup {
    set model_bench::fd_ramp $kept
} -returnCodes error -result {the ramp's first level 2.59 V is not the reset level 2.6 V}

# pwl times and levels of a deck line, with suffixes and parameters resolved
proc pwl_values {line parameters} {
    regexp {pwl\((.*)\)} $line -> points
    set values {}
    foreach token [regexp -all -inline {\S+} $points] {
        set token [string map $parameters $token]
        if {[regexp {^([0-9.]+)u$} $token -> number]} {
            set token [expr {$number * 1e-6}]
        }
        lappend values $token
    }
    return $values
}

# parameters of a deck's .param lines as ngspice evaluates them, printed to twelve digits
proc spice_parameters {lines names} {
    set deck [list "parameters" {*}$lines]
    foreach name $names {
        lappend deck ".csparam $name={$name}"
    }
    lappend deck "vdummy dummy 0 0" "rdummy dummy 0 1" ".control" "set numdgt=12" "op"
    foreach name $names {
        lappend deck "print $name"
    }
    lappend deck ".endc" ".end"
    set path [scratch_file parameters_[incr ::parameter_decks].sp [join $deck \n]\n]
    set output [exec sh -c {cd "$1" && exec ngspice -b "$2" 2>&1} sh $::scratch $path]
    set values {}
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
            error "ngspice printed no $name for $path"
        }
        dict set values $name $value
    }
    return $values
}
set parameter_decks 0

# the gain bench's .param lines and its include of the gain code part, at another code if asked
proc gain_bench_parameters {text code names} {
    set lines {}
    foreach line [split $text \n] {
        if {$line eq ".param code=1"} {
            lappend lines ".param code=$code"
        } elseif {[regexp {^\.param } $line]} {
            lappend lines $line
        } elseif {$line eq ".include benches/parts/gain_code.spice"} {
            lappend lines ".include [file join $::root benches parts gain_code.spice]"
        }
    }
    if {[lsearch -exact $lines ".param code=$code"] < 0} {
        error "the gain bench sets no .param code=1"
    }
    return [spice_parameters $lines $names]
}

test model-rows-as-gain-bench {two rows at the gain bench's levels draw its reset, sampling and pixel waveforms} -body {
    set text [cli::read_text [file join $::root benches gain.sp] "gain bench"]
    set parameters {}
    dict for {name value} [gain_bench_parameters $text 1 {fd_reset fd_small fd_large}] {
        lappend parameters "{$name}" $value
    }
    set waveforms [model_bench::row_waveforms [list [string map $parameters {{fd_small}}] [string map $parameters {{fd_large}}]] 1]
    set result {}
    foreach {source key} {vreset reset vsample sample vfd fd} {
        regexp -line "^$source .*\$" $text line
        set bench [pwl_values $line $parameters]
        set ours [pwl_values [dict get $waveforms $key] {}]
        set same [expr {[llength $bench] == [llength $ours]}]
        foreach a $bench b $ours {
            if {$a eq "{vdd}" || $b eq "{vdd}"} {
                if {$a ne $b} {set same 0}
            } elseif {abs($a - $b) > 1e-15} {
                set same 0
            }
        }
        lappend result $source $same
    }
    set result
} -result {vreset 1 vsample 1 vfd 1}

test model-modes-as-gain-bench {each code's gain, test step and levels are the gain bench's, the levels to the mV} -body {
    set text [cli::read_text [file join $::root benches gain.sp] "gain bench"]
    set result {}
    for {set code 0} {$code < 8} {incr code} {
        set bench [gain_bench_parameters $text $code {gain_nominal step_out fd_reset fd_small fd_large}]
        set mode [model_bench::use_mode $code]
        set same [expr {abs([dict get $mode gain] - [dict get $bench gain_nominal]) < 1e-9
            && abs([dict get $mode step_out] - [dict get $bench step_out]) < 1e-9
            && abs([dict get $mode fd_reset] - [dict get $bench fd_reset]) < 1e-9
            && abs([lindex [dict get $mode fd_gain] 0] - [dict get $bench fd_small]) <= 0.5e-3
            && abs([lindex [dict get $mode fd_gain] 1] - [dict get $bench fd_large]) <= 0.5e-3
            && abs([dict get $mode fd_step_level] - [dict get $bench fd_large]) <= 0.5e-3}]
        lappend result $code $same
    }
    set result
} -cleanup {
    model_bench::use_mode 1
} -result {0 1 1 1 2 1 3 1 4 1 5 1 6 1 7 1}

# modes

proc with_code {code body} {
    set kept [array get ::env SIGNOFF_CODE]
    unset -nocomplain ::env(SIGNOFF_CODE)
    if {$code ne "unset"} {
        set ::env(SIGNOFF_CODE) $code
    }
    set status [catch {uplevel 1 $body} result]
    unset -nocomplain ::env(SIGNOFF_CODE)
    array set ::env $kept
    return -code $status $result
}

test model-code-from-env {codes 7, 0 and 3.0 from the environment, and gain 4 when it is unset} -body {
    set result {}
    foreach code {7 0 3.0 unset} {
        set mode [with_code $code {model_bench::use_mode [model_bench::code_from_env]}]
        lappend result [dict get $mode code] [format %.4g [dict get $mode gain]] [dict get $mode step_out] [dict get $mode fd_reset]
    }
    set result
} -cleanup {
    model_bench::use_mode 1
} -result {7 1 0.6 2.9 0 8 1.0 2.6 3 2 1.0 2.9 1 4 1.0 2.6}

test model-code-gain-1-levels {gain 1 lays its ramp from 2.9 V in steps of 108 mV, clear of its block runs} -body {
    model_bench::use_mode 7
    list $model_bench::fd_gain $model_bench::fd_step_level $model_bench::fd_ramp [model_bench::check_levels]
} -cleanup {
    model_bench::use_mode 1
} -result {{2.755 2.177} 2.177 {2.9 2.792 2.684 2.576 2.468 2.36 2.252 2.144 2.036} {}}

test model-code-code-1-levels {gain 4 keeps the levels of the locked model row} -body {
    model_bench::use_mode 1
    list $model_bench::fd_gain $model_bench::fd_step_level $model_bench::fd_ramp $model_bench::gain_spread_min
} -result {{2.541 2.305} 2.305 {2.6 2.556 2.512 2.468 2.424 2.38 2.336 2.292 2.248} 0.1}

test model-code-garbled {a garbled or out-of-range code fails} -body {
    lmap code {8 -1 2.5 x "" 1e0 07x} {
        catch {with_code $code {model_bench::code_from_env}} message
        set message
    }
} -cleanup {
    model_bench::use_mode 1
} -result {{gain code '8' is not one of 0 to 7} {gain code '-1' is not one of 0 to 7} {gain code '2.5' is not one of 0 to 7} {gain code 'x' is not one of 0 to 7} {gain code '' is not one of 0 to 7} {gain code '1e0' is not one of 0 to 7} {gain code '07x' is not one of 0 to 7}}

test model-deck-mode {a deck at gain 1 sets its code, drives cf1, cf2 and cf4 from the gain code part and starts at 2.9 V} -body {
    model_bench::use_mode 7
    set ::env(SIGNOFF_HEADER) header.spice
    set ::env(SIGNOFF_NETLIST) [scratch_file cells.spice ".subckt armreadout_core vdd vss col vref reset cf1 cf2 cf4 x ota_out out\n.ends\n"]
    set text [model_bench::deck "gain rows" $model_bench::fd_gain 1 6e-6 model_gain.dat]
    list [regexp -line {^\.param code=7$} $text] \
        [regexp -line {^xcode supply vss cf1 cf2 cf4 gain_code first=\{code_first\} next=\{code\} } $text] \
        [regexp -line {^xdut vdd vss col vref reset cf1 cf2 cf4 out armreadout$} $text] \
        [regexp -line {^vfd fd_drive 0 pwl\(0 2\.9 1\.2e-06 2\.9 1\.25e-06 2\.755 } $text] \
        [expr {[string first ".param code=7" $text] < [string first "gain_code.spice" $text]}]
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST)
    model_bench::use_mode 1
} -result {1 1 1 1 1}

# a 0.6 V step at gain 1, its column falling 0.6 V, that settles with 70 ns
set gain_1_step {t {
    set s [expr {$t - 1.2e-6}]
    set out [expr {0.802 + [lagged_rise $s 0.6 70e-9 20e-9]}]
    list [expr {$s > 0 ? 1.0 : 1.6}] 0.8 [expr {$t < 1e-6 ? 3.3 : 0.0}] $out 0.8
}}

test model-step-gain-1 {a 0.6 V step is judged against 0.6 V, and fails against 1 V} -body {
    set record [synthetic_record 5.7e-6 1e-9 $gain_1_step]
    set result [model_bench::fit_step $record 1.65 1.0 0.002 0.6]
    list [expr {abs([dict get $result tau_s] / 70e-9 - 1.0) < 0.005}] [expr {abs([dict get $result step_v] - 0.6) < 1e-3}] \
        [catch {model_bench::fit_step $record 1.65 1.0 0.002} message] $message
} -match glob -result {1 1 1 {output step of 0.6* V is not 1.0 V within 20%}}

test model-gain-8 {two rows on a line of slope 8, 100 mV apart, pass at gain 8's spread} -body {
    set fit [model_bench::fit_gain {{dvcol 0.025 out 1.002 vref 0.8} {dvcol 0.125 out 1.802 vref 0.8}} 0.05]
    list [expr {abs([dict get $fit gain] - 8.0) < 1e-9}] [expr {abs([dict get $fit offset_v] - 0.002) < 1e-9}]
} -result {1 1}

test model-top-level {the top level loses its includes of the schematic netlists} -body {
    set text [model_bench::top_level [file join $::root spice armreadout.spice]]
    list [regexp -line {^\s*\.include} $text] [regexp -line {^\.subckt armreadout_core } $text]
} -result {0 1}

test model-top-level-drawn {a subcircuit that the signed-off netlist defines is left out} -body {
    set netlist [scratch_file extracted.spice ".subckt armreadout_core vdd vss col vref reset cf1 cf2 cf4 x ota_out out\nX0 out x vss vss sg13_hv_nmos w=1u l=1u\n.ends\n"]
    set text [model_bench::top_level [file join $::root spice armreadout.spice] $netlist]
    list [regexp -line {^\.subckt armreadout_core } $text] [regexp -line {^\.subckt armreadout } $text] [regexp -line {^xcore } $text]
} -result {0 1 1}

test model-top-level-missing {a top level without the core fails} -body {
    model_bench::top_level [scratch_file top.spice ".subckt armreadout vdd vss col vref reset out\n.ends\n"]
} -returnCodes error -match glob -result {no .subckt armreadout_core in *}

test model-input-reset {the model's reset is 1 above half the supply} -body {
    set record [dict create time {0 1e-9 2e-9} v(col) {1.6 1.6 1.6} v(vref) {0.8 0.8 0.8} v(reset) {3.3 1.7 1.6} v(out) {0.8 0.8 0.8}]
    set path [file join $::scratch input.dat]
    model_bench::write_model_input $path $record 1.65
    lmap line [split [string trim [cli::read_text $path input]] \n] {lindex $line 3}
} -result {1 1 0}

test model-input-reset-edge {the model's reset falls where the bench's reset starts to fall, and rises at half the supply} -body {
    set times {0.9995e-6 1.0e-6 1.0005e-6 1.001e-6 1.0015e-6 2.9e-6 3.0e-6 3.0005e-6 3.001e-6 3.002e-6 3.5e-6 4.0e-6 4.0005e-6}
    set resets {3.3 3.3 2.5 1.7 0.8 0.0 0.0 0.8 1.7 3.3 3.3 3.3 2.5}
    set count [llength $times]
    set record [dict create time $times v(col) [lrepeat $count 1.6] v(vref) [lrepeat $count 0.8] v(reset) $resets v(out) [lrepeat $count 0.8]]
    set path [file join $::scratch input_edge.dat]
    model_bench::write_model_input $path $record 1.65
    lmap line [split [string trim [cli::read_text $path input]] \n] {lindex $line 3}
} -result {1 1 0 0 0 0 0 0 1 1 1 1 0}

# damaged ngspice output

set record_header " time v(col) v(vref) v(reset) v(out) v(xdut.x)\n"
proc record_rows {count} {
    set text ""
    for {set i 0} {$i < $count} {incr i} {
        append text [format " %.6e 1.6 0.8 3.3 0.8 0.8\n" [expr {$i * 1e-9}]]
    }
    return $text
}

test model-record-good {a record of twelve points reads} -body {
    set record [model_bench::read_record [scratch_file good.dat "$record_header[record_rows 12]"] $model_bench::vectors]
    list [llength [dict get $record time]] [lindex [dict get $record v(reset)] end]
} -result {12 3.3}

test model-record-missing {a missing record fails} -body {
    model_bench::read_record [file join $::scratch none.dat] $model_bench::vectors
} -returnCodes error -match glob -result {no ngspice record *}

test model-record-empty {an empty record fails} -body {
    model_bench::read_record [scratch_file empty.dat ""] $model_bench::vectors
} -returnCodes error -match glob -result {too few samples *}

test model-record-garbled {a value that does not parse fails} -body {
    model_bench::read_record [scratch_file garbled.dat "$record_header[record_rows 6] 6e-9 1.6 nan 3.3 0.8 0.8\n[record_rows 0]"] $model_bench::vectors
} -returnCodes error -match glob -result {unparsed line *}

test model-record-truncated {a row cut short fails} -body {
    model_bench::read_record [scratch_file truncated.dat "$record_header[record_rows 11] 2e-8 1.6 0.8\n"] $model_bench::vectors
} -returnCodes error -match glob -result {unparsed line *}

test model-record-other-vectors {a record of other vectors fails} -body {
    model_bench::read_record [scratch_file other.dat " time v(out) v(col)\n"] $model_bench::vectors
} -returnCodes error -match glob -result {vectors of * are not *}

test model-record-time-back {a time that does not increase fails} -body {
    model_bench::read_record [scratch_file back.dat "$record_header[record_rows 12] 5e-9 1.6 0.8 3.3 0.8 0.8\n"] $model_bench::vectors
} -returnCodes error -match glob -result {time does not increase *}

test model-log-error {an error in the simulation log fails} -body {
    model_bench::check_log [scratch_file error.log "Circuit: model\nError: unknown subckt: xdut.xcore\n"]
} -returnCodes error -match glob -result {ngspice in *: Error: unknown subckt*}

test model-log-timestep {a transient that stops with a small timestep fails} -body {
    model_bench::check_log [scratch_file timestep.log "doAnalyses: TRAN:  Timestep too small; time = 1.2e-06\n"]
} -returnCodes error -match glob -result {ngspice in *Timestep too small*}

test model-log-clean {a log of notes passes} -body {
    model_bench::check_log [scratch_file clean.log "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"]
} -result {}

# damaged model output

test model-output-good {the model's out at each input time} -body {
    model_bench::read_model_output [scratch_file out.dat "0.0 0.8\n1e-9 0.9\n2e-9 1.0\n"] {0.0 1e-9 2e-9}
} -result {0.8 0.9 1.0}

test model-output-missing {missing model output fails} -body {
    model_bench::read_model_output [file join $::scratch none_out.dat] {0.0 1e-9}
} -returnCodes error -match glob -result {no model output *}

test model-output-empty {empty model output fails} -body {
    model_bench::read_model_output [scratch_file empty_out.dat ""] {0.0 1e-9}
} -returnCodes error -match glob -result {* holds 0 of 2 points}

test model-output-garbled {a value that does not parse fails} -body {
    model_bench::read_model_output [scratch_file garbled_out.dat "0.0 0.8\n1e-9 -nan\n"] {0.0 1e-9}
} -returnCodes error -match glob -result {unparsed line *}

test model-output-short {output that stops early fails} -body {
    model_bench::read_model_output [scratch_file short_out.dat "0.0 0.8\n1e-9 0.9\n"] {0.0 1e-9 2e-9}
} -returnCodes error -match glob -result {* holds 2 of 3 points}

test model-output-long {output with more points than its input fails} -body {
    model_bench::read_model_output [scratch_file long_out.dat "0.0 0.8\n1e-9 0.9\n2e-9 1.0\n"] {0.0 1e-9}
} -returnCodes error -match glob -result {* holds more points than its input}

test model-output-other-times {output at other times fails} -body {
    model_bench::read_model_output [scratch_file times_out.dat "0.0 0.8\n1.5e-9 0.9\n"] {0.0 1e-9}
} -returnCodes error -match glob -result {time 1.5e-9 in * is not the input's 1e-9}

# failing tools, stood in for by scripts on PATH

proc fake_tool {name body} {
    set folder [file join $::scratch fake_$name]
    file mkdir $folder
    set path [file join $folder [lindex $name 0]]
    set channel [open $path w]
    puts $channel "#!/bin/sh\n$body"
    close $channel
    file attributes $path -permissions 0755
    return $folder
}

proc with_path {folder body} {
    set kept $::env(PATH)
    set ::env(PATH) $folder:$kept
    set status [catch {uplevel 1 $body} result]
    set ::env(PATH) $kept
    return -code $status $result
}

test model-run-fails {a model run that exits non-zero fails} -body {
    set binary [file join [fake_tool {failing_model} {exit 1}] failing_model]
    model_bench::run_model $binary [file join $::scratch input.dat] [file join $::scratch run_out.dat]
} -returnCodes error -match glob -result {the model run failed*}

test model-build-fails {a verilator build that fails} -body {
    with_path [fake_tool verilator {echo "%Error: model/armreadout.sv:1: syntax error"; exit 1}] {
        model_bench::build_model [file join $::scratch build_fails] {gain 4.0}
    }
} -returnCodes error -match glob -result {verilator build failed*}

test model-build-no-binary {a verilator build that leaves no binary} -body {
    file mkdir [file join $::scratch build_empty]
    with_path [fake_tool verilator {exit 0}] {
        model_bench::build_model [file join $::scratch build_empty] {gain 4.0}
    }
} -returnCodes error -match glob -result {verilator built no *}

test model-build-native {a build compiled with -march=native fails} -body {
    file mkdir [file join $::scratch build_native]
    with_path [fake_tool verilator {echo "c++ -Os -march=native -c -o verilated.o verilated.cpp"; exit 0}] {
        model_bench::build_model [file join $::scratch build_native] {gain 4.0}
    }
} -returnCodes error -match glob -result {the model was compiled with -march=native*}

# the whole command, with ngspice stood in for

proc run_bench {ngspice {code {}}} {
    set run [file join $::scratch run_[incr ::run_count]]
    file mkdir $run
    set kept [array get ::env SIGNOFF_*]
    if {$code ne ""} {
        set ::env(SIGNOFF_CODE) $code
    }
    set ::env(SIGNOFF_DIR) $run
    set ::env(SIGNOFF_HEADER) [scratch_file header.spice ".param vdd=3.3\n"]
    set ::env(SIGNOFF_NETLIST) [scratch_file cells.spice "* no cells\n"]
    set ::env(SIGNOFF_VDD) 3.3
    set status [with_path [fake_tool ngspice $ngspice] {
        catch {exec tclsh [file join $::root scripts model_bench.tcl] 2>@1} output
    }]
    foreach name [array names ::env SIGNOFF_*] {unset ::env($name)}
    array set ::env $kept
    return [list $status [regexp {error_mv\s*=} $output]]
}
set run_count 0

test model-bench-ngspice-fails {an ngspice run that exits non-zero stops the bench with no figure} -body {
    run_bench {exit 1}
} -result {1 0}

test model-bench-no-record {an ngspice run that writes no record stops the bench with no figure} -body {
    run_bench {exit 0}
} -result {1 0}

test model-bench-garbled-record {a garbled record stops the bench with no figure} -body {
    run_bench {
name=$(sed -n 's/^wrdata \([^ ]*\).*/\1/p' "$2")
printf ' time v(col) v(vref) v(reset) v(out) v(xdut.x)\n 0 1.6 0.8 3.3 0.8 0.8\n 1e-9 garbled\n' > "$name"
exit 0}
} -result {1 0}

test model-bench-code-out-of-range {a code of 8 stops the bench before any run, with no figure} -body {
    list {*}[run_bench {touch "$(dirname "$2")/ran"; exit 0} 8] [file exists [file join $::scratch run_$::run_count ran]]
} -result {1 0 0}

test model-bench-no-run-folder {the bench outside a signoff run fails} -body {
    set kept [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {unset ::env($name)}
    set status [catch {exec tclsh [file join $::root scripts model_bench.tcl] 2>@1} output]
    array set ::env $kept
    list $status [lindex [split $output \n] 0]
} -result {1 {model_bench: SIGNOFF_DIR is not set}}

file delete -force $scratch
cleanupTests
