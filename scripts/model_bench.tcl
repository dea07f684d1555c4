# the real-number model against the transistors, with the block runs that set its parameters

source [file join [file dirname [file normalize [info script]]] cli.tcl]
source [file join [file dirname [file normalize [info script]]] settle.tcl]

namespace eval model_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # row timing of the gain bench
    variable row 3e-6
    variable reset_fall 1e-6
    variable transfer 1.2e-6
    variable transfer_fall 50e-9
    variable sample 2.7e-6
    variable edge 2e-9
    variable time_guard 1e-12

    # gain code and its floating-diffusion levels, set by use_mode
    variable code
    variable gain_nominal
    variable step_out
    variable fd_reset
    variable fd_gain
    variable fd_step_level
    variable fd_ramp
    variable gain_spread_min

    # the modes as benches/parts/gain_code.spice draws them
    variable code_default 1
    variable follower_gain 0.8475
    variable follower_gain_large_fall 0.83

    # levels as shares of the mode's floating-diffusion step, each rounded to 1 mV
    variable gain_row_shares {0.2 1.0}
    variable ramp_pitch_share 0.15
    variable ramp_rows 9
    variable spread_share 0.4
    variable level_separation 0.005

    variable step_tolerance 0.2

    # tail window as shares of the step, and the span of each slope
    variable tail_top 0.1
    variable tail_bottom 0.002
    variable fit_spacing 1e-9
    variable fit_points_min 20
    variable slope_window 10e-9

    variable autozero_tolerance 0.05
    variable vectors {v(col) v(vref) v(reset) v(out) v(xdut.x)}
    variable samples_min 10
}

# modes

# the gain code of a sign-off row, an integer from 0 to 7 that signoff may print as 3.0
proc model_bench::read_code {text} {
    set text [string trim $text]
    if {![regexp {^([0-9]+)(\.0*)?$} $text -> digits] || [scan $digits %d] > 7} {
        error "gain code '$text' is not one of 0 to 7"
    }
    return [scan $digits %d]
}

proc model_bench::code_from_env {} {
    variable code_default
    if {![info exists ::env(SIGNOFF_CODE)]} {
        return $code_default
    }
    return [read_code $::env(SIGNOFF_CODE)]
}

proc model_bench::millivolts {value} {
    return [format %.10g [expr {round($value * 1e3) / 1e3}]]
}

# Gain, test step and floating-diffusion levels of a code. The ramp's pitch is rounded before
# the levels are laid out, which keeps code 1 on the 44 mV grid of the locked model row.
proc model_bench::use_mode {mode} {
    variable code
    variable gain_nominal
    variable step_out
    variable fd_reset
    variable fd_gain
    variable fd_step_level
    variable fd_ramp
    variable gain_spread_min
    variable follower_gain
    variable follower_gain_large_fall
    variable gain_row_shares
    variable ramp_pitch_share
    variable ramp_rows
    variable spread_share

    set code [read_code $mode]
    set gain_nominal [expr {8.0 / (1 + $code)}]
    set step_out [expr {$gain_nominal < 1.5 ? 0.6 : 1.0}]
    set fd_reset [expr {$gain_nominal < 3 ? 2.9 : 2.6}]
    set follower [expr {$gain_nominal < 3 ? $follower_gain_large_fall : $follower_gain}]
    set fall [expr {$step_out / ($gain_nominal * $follower)}]

    set fd_gain [lmap share $gain_row_shares {millivolts [expr {$fd_reset - $share * $fall}]}]
    set fd_step_level [millivolts [expr {$fd_reset - $fall}]]
    set pitch [millivolts [expr {$ramp_pitch_share * $fall}]]
    set fd_ramp {}
    for {set k 0} {$k < $ramp_rows} {incr k} {
        lappend fd_ramp [millivolts [expr {$fd_reset - $k * $pitch}]]
    }
    set gain_spread_min [expr {$spread_share * $step_out / $gain_nominal}]
    return [dict create code $code gain $gain_nominal step_out $step_out fd_reset $fd_reset \
        fd_gain $fd_gain fd_step_level $fd_step_level fd_ramp $fd_ramp]
}

# levels

# the ramp starts with a dark row, its pixel at the reset level, and keeps clear of the block runs
proc model_bench::check_levels {} {
    variable fd_reset
    variable fd_gain
    variable fd_step_level
    variable fd_ramp
    variable level_separation
    if {[lindex $fd_ramp 0] != $fd_reset} {
        error "the ramp's first level [lindex $fd_ramp 0] V is not the reset level $fd_reset V"
    }
    foreach ramp_level $fd_ramp {
        foreach block_level [concat $fd_gain [list $fd_step_level]] {
            if {abs($ramp_level - $block_level) < $level_separation} {
                error "ramp level $ramp_level V lies within [expr {$level_separation * 1e3}] mV of block-run level $block_level V"
            }
        }
    }
}

# decks

# the names of the subcircuits that a netlist defines
proc model_bench::defined {text} {
    return [lmap {- name} [regexp -all -inline -nocase -line {^\s*\.subckt\s+(\S+)} $text] {string tolower $name}]
}

# The top-level subcircuits without their includes of the schematic netlists, and without those that
# the signed-off netlist already defines (the drawn strip is extracted as armreadout_core).
proc model_bench::top_level {path {netlist ""}} {
    set provided [expr {$netlist eq "" ? {} : [defined [cli::read_text $netlist "signed-off netlist"]]}]
    set kept {}
    set skipping 0
    foreach line [split [cli::read_text $path "top-level netlist"] \n] {
        if {[regexp -nocase {^\s*\.include\s} $line]} continue
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name] && [string tolower $name] in $provided} {
            set skipping 1
        }
        if {!$skipping} {
            lappend kept $line
        }
        if {$skipping && [regexp -nocase {^\s*\.ends\M} $line]} {
            set skipping 0
        }
    }
    set text [join $kept \n]
    set defined [concat [defined $text] $provided]
    foreach name {armreadout armreadout_core} {
        if {$name ni $defined} {
            error "no .subckt $name in $path"
        }
    }
    return $text
}

proc model_bench::seconds {value} {
    return [format %.10g $value]
}

# reset, sampling and floating-diffusion waveforms of one row per level, as the gain bench draws them
proc model_bench::row_waveforms {levels sample_switching} {
    variable row
    variable reset_fall
    variable transfer
    variable transfer_fall
    variable sample
    variable edge
    variable fd_reset

    set reset [list 0 {{vdd}}]
    set sampling [list 0 {{vdd}}]
    set fd [list 0 $fd_reset]
    set previous $fd_reset
    set start 0.0
    foreach level $levels {
        if {$start > 0.0} {
            lappend reset [seconds $start] 0 [seconds [expr {$start + $edge}]] {{vdd}}
            lappend sampling [seconds $start] 0 [seconds [expr {$start + $edge}]] {{vdd}}
            lappend fd [seconds $start] $previous [seconds [expr {$start + $transfer_fall}]] $fd_reset
        }
        lappend reset [seconds [expr {$start + $reset_fall}]] {{vdd}} [seconds [expr {$start + $reset_fall + $edge}]] 0
        lappend sampling [seconds [expr {$start + $sample}]] {{vdd}} [seconds [expr {$start + $sample + $edge}]] 0
        lappend fd [seconds [expr {$start + $transfer}]] $fd_reset [seconds [expr {$start + $transfer + $transfer_fall}]] $level
        set previous $level
        set start [expr {$start + $row}]
    }
    if {$sample_switching} {
        set sampling "pwl([join $sampling])"
    } else {
        set sampling {{vdd}}
    }
    return [dict create reset "pwl([join $reset])" sample $sampling fd "pwl([join $fd])"]
}

proc model_bench::deck {title levels sample_switching stop record} {
    variable root
    variable vectors
    variable code
    set waveforms [row_waveforms $levels $sample_switching]
    set parts [lsort [glob -nocomplain [file join $root benches parts *.spice]]]
    if {[llength $parts] == 0} {
        error "no bench parts under [file join $root benches parts]"
    }

    set lines [list "armreadout model bench, $title" ""]
    lappend lines ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)" ""
    lappend lines [top_level [file join $root spice armreadout.spice] $::env(SIGNOFF_NETLIST)] "" ".param code=$code"
    foreach part $parts {
        lappend lines ".include $part"
    }
    lappend lines "" \
        "* supply, behind the surroundings' source impedance" \
        "vsupply supply 0 {vdd}" \
        "vground vss 0 0" \
        "" \
        "vvref vref_source 0 0.8" \
        "" \
        "* clocks, 2 ns edges" \
        "vreset reset_source 0 [dict get $waveforms reset]" \
        "vsel sel_source 0 {vdd}" \
        "vsample sample_source 0 [dict get $waveforms sample]" \
        "" \
        "* floating diffusion, reset level then a 50 ns transfer fall in each row" \
        "vfd fd_drive 0 [dict get $waveforms fd]" \
        "" \
        "xrig supply vdd vss vref_source vref reset_source reset sel_source sample_source sample fd_drive col surroundings" \
        "* feedback bank code" \
        "xcode supply vss cf1 cf2 cf4 gain_code first={code_first} next={code} change={code_change} swing={vdd}" \
        "" \
        "xdut vdd vss col vref reset cf1 cf2 cf4 out armreadout" \
        "xnext vdd vss out sample held next_stage" \
        "" \
        ".control" \
        "set num_threads=1" \
        "set numdgt=12" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "save $vectors" \
        "tran 1n [seconds $stop] 0 2n" \
        "wrdata $record $vectors" \
        ".endc" \
        "" \
        ".end"
    return [join $lines \n]\n
}

# the kit's osdi models, and one thread for every run
proc model_bench::write_spiceinit {directory} {
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set kit [file join $pdk_root ihp-sg13g2 libs.tech ngspice .spiceinit]
    set lines [list "set num_threads=1" "set ng_nomodcheck" "set norefvalue"]
    set count 0
    foreach line [split [cli::read_text $kit "kit spiceinit"] \n] {
        if {![regexp {^\s*osdi\s} $line]} continue
        set line [string map [list {$PDK_ROOT} $pdk_root {$PDK} ihp-sg13g2] $line]
        lappend lines [string trim $line]
        incr count
    }
    if {$count == 0} {
        error "no osdi lines in $kit"
    }
    cli::write_text [file join $directory .spiceinit] [join $lines \n]\n
}

# runs

proc model_bench::check_log {path} {
    set text [cli::read_text $path "simulation log"]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|timestep too small|aborted|singular matrix} $line]} {
            error "ngspice in $path: [string trim $line]"
        }
    }
}

proc model_bench::run_ngspice {directory name text} {
    set deck [file join $directory $name.sp]
    set log [file join $directory $name.log]
    cli::write_text $deck $text
    file delete -force [file join $directory $name.dat]
    if {[catch {exec sh -c {cd "$1" && exec ngspice -b "$2" > "$3" 2>&1} sh $directory $deck $log} message]} {
        error "ngspice failed on $deck, see $log"
    }
    check_log $log
    return [file join $directory $name.dat]
}

# records

# a wrdata file of one scale: the vector names, then one row of numbers per time point
proc model_bench::read_record {path names} {
    variable samples_min
    set number $cli::number
    set header {}
    set times {}
    set columns [lrepeat [llength $names] {}]
    foreach line [split [cli::read_text $path "ngspice record"] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {$header eq ""} {
            set header $fields
            if {$header ne [concat time $names]} {
                error "vectors of $path are not time $names: $header"
            }
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "unparsed line in $path: $line"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                error "unparsed line in $path: $line"
            }
        }
        set time [lindex $fields 0]
        if {[llength $times] > 0 && $time <= [lindex $times end]} {
            error "time does not increase at $time in $path"
        }
        lappend times $time
        for {set i 0} {$i < [llength $names]} {incr i} {
            lset columns $i end+1 [lindex $fields [expr {$i + 1}]]
        }
    }
    if {[llength $times] < $samples_min} {
        error "too few samples in $path"
    }
    set record [dict create time $times]
    foreach name $names values $columns {
        dict set record $name $values
    }
    return $record
}

# time since the start of the row that holds t
proc model_bench::row_phase {t} {
    variable row
    variable time_guard
    return [expr {$t - floor(($t + $time_guard) / $row) * $row}]
}

# whether t lies in its row up to where reset starts to fall
proc model_bench::before_fall {t} {
    variable reset_fall
    variable time_guard
    return [expr {[row_phase $t] <= $reset_fall + $time_guard}]
}

# Reset's falling edge pulls col down through the reset gate and Cs for a few tens of ns, while a
# user's column holds still. The column level is therefore held at the last point of t's row with
# reset high at or before the start of that edge, and the model's reset falls there too.
proc model_bench::held_level {record threshold t} {
    variable reset_fall
    variable time_guard
    set phase [row_phase $t]
    if {$phase < $reset_fall - $time_guard} {
        error "[format %.4g $t] s lies before reset falls in its row"
    }
    set start [expr {$t - $phase}]
    set times [dict get $record time]
    set columns [dict get $record v(col)]
    set resets [dict get $record v(reset)]
    set last [settle::index_at $times [expr {$start + $reset_fall + $time_guard}]]
    for {set i $last} {$i >= 0 && [lindex $times $i] >= $start - $time_guard} {incr i -1} {
        if {[lindex $resets $i] > $threshold} {
            return [lindex $columns $i]
        }
    }
    error "reset never high in the row before [format %.4g [expr {$start + $reset_fall}]] s"
}

# column step, out and vref at a sampling instant; dvcol is positive for a falling column
proc model_bench::sample_at {record threshold t} {
    set times [dict get $record time]
    set column [settle::value_at $times [dict get $record v(col)] $t]
    return [dict create \
        time $t \
        dvcol [expr {[held_level $record $threshold $t] - $column}] \
        out [settle::value_at $times [dict get $record v(out)] $t] \
        vref [settle::value_at $times [dict get $record v(vref)] $t]]
}

# x must sit at vref when each row's reset ends, else the autozero loop never settled
proc model_bench::check_autozero {record rows} {
    variable row
    variable reset_fall
    variable autozero_tolerance
    set times [dict get $record time]
    for {set k 0} {$k < $rows} {incr k} {
        set t [expr {$k * $row + $reset_fall - 1e-9}]
        set x [settle::value_at $times [dict get $record v(xdut.x)] $t]
        set vref [settle::value_at $times [dict get $record v(vref)] $t]
        if {abs($x - $vref) > $autozero_tolerance} {
            error [format "x lies %.1f mV from vref at the end of reset in row %d" [expr {($x - $vref) * 1e3}] [expr {$k + 1}]]
        }
    }
}

proc model_bench::sampling_instants {rows} {
    variable row
    variable sample
    set instants {}
    for {set k 0} {$k < $rows} {incr k} {
        lappend instants [expr {$k * $row + $sample}]
    }
    return $instants
}

# parameters

# gain through two rows, offset as the intercept at dvcol = 0
proc model_bench::fit_gain {samples {spread_min {}}} {
    if {$spread_min eq ""} {
        set spread_min $model_bench::gain_spread_min
    }
    if {[llength $samples] != 2} {
        error "the gain needs two rows, got [llength $samples]"
    }
    lassign $samples first second
    set spread [expr {[dict get $second dvcol] - [dict get $first dvcol]}]
    if {abs($spread) < $spread_min} {
        error [format "the two rows' column steps lie %.1f mV apart, under %.0f mV" [expr {abs($spread) * 1e3}] [expr {$spread_min * 1e3}]]
    }
    set gain [expr {([dict get $second out] - [dict get $first out]) / $spread}]
    if {!($gain > 0.0)} {
        error [format "gain of %.4f has the wrong sign" $gain]
    }
    set offsets {}
    foreach sample $samples {
        lappend offsets [expr {[dict get $sample out] - [dict get $sample vref] - $gain * [dict get $sample dvcol]}]
    }
    return [dict create gain $gain offset_v [expr {([lindex $offsets 0] + [lindex $offsets 1]) / 2.0}]]
}

# tau and the slew rate of the mode's test step (1 V, or 0.6 V at gain 1). The column still drifts
# in the tail, so out is compared with the level that the column asks for at each instant, not
# with its final value, and tau is the least-squares ratio of that distance to the slope of out,
# from 10% of the step to where out first comes within 0.2% of that level, so that a droop after
# settling is no part of tau. The slew rate is the steepest 10 ns slope before the tail. Where the
# step does not slew, it is only a lower bound.
proc model_bench::fit_step {record threshold gain offset_v {nominal 1.0}} {
    variable transfer
    variable step_tolerance
    variable tail_top
    variable tail_bottom
    variable fit_spacing
    variable fit_points_min
    variable slope_window

    # The column bench's checks of the test step held 4.5 us, with 20% in place of its 5%. The
    # settling row holds the step to 5%, while tau needs only a tail to fit, so a column whose
    # output falls short of its full step is still judged on its ramp.
    set times [dict get $record time]
    set outs [dict get $record v(out)]
    set settling [settle::measure $times $outs $step_tolerance $nominal]
    set step [dict get $settling step_v]
    set final [dict get $settling final_v]
    set end [lindex $times end]

    # an even grid, so that dense time points weigh no more than sparse ones
    set held [held_level $record $threshold $transfer]
    set half [expr {$slope_window / 2.0}]
    set first [expr {$transfer + $half}]
    set count [expr {int(floor(($end - $settle::window - $first) / $fit_spacing))}]
    set distances {}
    set slopes {}
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$first + $i * $fit_spacing}]
        set target [expr {[settle::value_at $times [dict get $record v(vref)] $t] + $offset_v \
            + $gain * ($held - [settle::value_at $times [dict get $record v(col)] $t])}]
        lappend distances [expr {$target - [settle::value_at $times $outs $t]}]
        lappend slopes [expr {([settle::value_at $times $outs [expr {$t + $half}]] - [settle::value_at $times $outs [expr {$t - $half}]]) / $slope_window}]
    }

    set top [expr {$tail_top * abs($step)}]
    set bottom [expr {$tail_bottom * abs($step)}]
    set enter -1
    set i 0
    foreach distance $distances {
        if {abs($distance) > $top} {set enter $i}
        incr i
    }
    set leave -1
    for {set i [expr {$enter + 1}]} {$enter >= 0 && $i < [llength $distances]} {incr i} {
        if {abs([lindex $distances $i]) <= $bottom} break
        set leave $i
    }
    if {$enter < 0 || $leave - $enter < $fit_points_min} {
        error "no linear tail of $fit_points_min points between [expr {$tail_top * 100}]% and [expr {$tail_bottom * 100}]% of the step"
    }

    set product 0.0
    set square 0.0
    set sign [expr {[lindex $distances [expr {$enter + 1}]] > 0 ? 1 : -1}]
    for {set i [expr {$enter + 1}]} {$i <= $leave} {incr i} {
        set distance [lindex $distances $i]
        if {$distance * $sign <= 0} {
            error "out crosses the column's level in the tail, so the tail has no linear settling to fit"
        }
        set product [expr {$product + $distance * [lindex $slopes $i]}]
        set square [expr {$square + $distance * $distance}]
    }
    if {!($product > 0.0)} {
        error "out does not settle toward the column's level in the tail"
    }

    set direction [expr {$step > 0 ? 1.0 : -1.0}]
    set steepest 0.0
    for {set i 0} {$i <= $enter} {incr i} {
        set slope [expr {$direction * [lindex $slopes $i]}]
        if {$slope > $steepest} {set steepest $slope}
    }
    if {!($steepest > 0.0)} {
        error "out never moves toward its final value before the tail"
    }
    return [dict create tau_s [expr {$square / $product}] slew_v_per_s $steepest step_v $step final_v $final]
}

# the model

# one line per record point: time, column, vref, and reset as 0 or 1 at half the supply, falling
# where the bench's reset starts to fall
proc model_bench::write_model_input {path record threshold} {
    set channel [open $path w]
    foreach t [dict get $record time] column [dict get $record v(col)] vref [dict get $record v(vref)] reset [dict get $record v(reset)] {
        puts $channel [format "%.12e %.9f %.9f %d" $t $column $vref [expr {$reset > $threshold && [before_fall $t] ? 1 : 0}]]
    }
    close $channel
}

proc model_bench::build_model {directory parameters} {
    variable root
    set build [file join $directory model_build]
    set log [file join $directory model_build.log]
    file delete -force $build
    set command [list verilator --binary --timing -Wall --build-jobs 1 --top-module armreadout_replay -Mdir $build]
    dict for {name value} $parameters {
        lappend command -G$name=[format %.9g $value]
    }
    lappend command [file join $root model armreadout.sv] [file join $root model armreadout_replay.sv]
    if {[catch {exec {*}$command > $log 2>@1} message]} {
        error "verilator build failed, see $log"
    }
    if {[regexp -- {-march=native} [cli::read_text $log "verilator log"]]} {
        error "the model was compiled with -march=native, see $log"
    }
    set binary [file join $build Varmreadout_replay]
    if {![file executable $binary]} {
        error "verilator built no $binary"
    }
    return $binary
}

proc model_bench::run_model {binary input output} {
    set log [file rootname $output].log
    file delete -force $output
    if {[catch {exec $binary +samples=$input +out=$output > $log 2>@1} message]} {
        error "the model run failed, see $log"
    }
}

# the model's out at each input time; the times must be those of the input
proc model_bench::read_model_output {path times} {
    set number $cli::number
    set values {}
    set i 0
    foreach line [split [cli::read_text $path "model output"] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != 2 || ![regexp $number [lindex $fields 0]] || ![regexp $number [lindex $fields 1]]} {
            error "unparsed line in $path: $line"
        }
        if {$i >= [llength $times]} {
            error "$path holds more points than its input"
        }
        set expected [lindex $times $i]
        if {abs([lindex $fields 0] - $expected) > 1e-15 + 1e-9 * abs($expected)} {
            error "time [lindex $fields 0] in $path is not the input's $expected"
        }
        lappend values [lindex $fields 1]
        incr i
    }
    if {$i != [llength $times]} {
        error "$path holds $i of [llength $times] points"
    }
    return $values
}

# comparison

# one entry per sampling instant: time, dvcol, out of the transistors and of the model, difference in mV
proc model_bench::compare {record model_out threshold instants} {
    set times [dict get $record time]
    set samples {}
    foreach t $instants {
        set sample [sample_at $record $threshold $t]
        set model [settle::value_at $times $model_out $t]
        lappend samples [list $t [dict get $sample dvcol] [dict get $sample out] $model \
            [expr {($model - [dict get $sample out]) * 1e3}]]
    }
    return $samples
}

# The model's output in a row whose pixel stays at its reset level is vref + offset. dark_error
# compares it with the transistors' out at that row's sampling instant, model less transistors in mV.
proc model_bench::dark_error {record threshold t offset_v} {
    set sample [sample_at $record $threshold $t]
    return [expr {([dict get $sample vref] + $offset_v - [dict get $sample out]) * 1e3}]
}

# the largest absolute difference, and the first entry that has it
proc model_bench::worst {samples} {
    if {[llength $samples] == 0} {
        error "no sampling instants to compare"
    }
    set worst_index -1
    set worst_mv -1.0
    set i 0
    foreach sample $samples {
        set difference [expr {abs([lindex $sample 4])}]
        if {$difference > $worst_mv} {
            set worst_mv $difference
            set worst_index $i
        }
        incr i
    }
    return [list $worst_mv $worst_index]
}

proc model_bench::write_wave {path record model_out} {
    set channel [open $path w]
    puts $channel "# time_s col_v out_transistors_v out_model_v"
    foreach t [dict get $record time] column [dict get $record v(col)] out [dict get $record v(out)] model $model_out {
        puts $channel [format "%.12e %.9f %.9f %.9f" $t $column $out $model]
    }
    close $channel
}

proc model_bench::write_samples {path samples} {
    set channel [open $path w]
    puts $channel "# time_s dvcol_v out_transistors_v out_model_v difference_mv"
    foreach sample $samples {
        puts $channel [format "%.9e %.6f %.6f %.6f %.4f" {*}$sample]
    }
    close $channel
}

proc model_bench::main {argv} {
    variable code
    variable gain_nominal
    variable step_out
    variable fd_gain
    variable fd_step_level
    variable fd_ramp
    variable gain_spread_min
    variable row
    variable transfer
    variable vectors

    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set directory $::env(SIGNOFF_DIR)
    set threshold [expr {$::env(SIGNOFF_VDD) / 2.0}]
    use_mode [code_from_env]
    check_levels
    write_spiceinit $directory

    # block runs
    set gain_rows [llength $fd_gain]
    set path [run_ngspice $directory model_gain \
        [deck "gain rows" $fd_gain 1 [expr {$gain_rows * $row}] model_gain.dat]]
    set record [read_record $path $vectors]
    check_autozero $record $gain_rows
    set samples {}
    foreach t [sampling_instants $gain_rows] {
        lappend samples [sample_at $record $threshold $t]
    }
    set fit [fit_gain $samples $gain_spread_min]

    set path [run_ngspice $directory model_step \
        [deck [format "%g V step" $step_out] [list $fd_step_level] 0 [expr {$transfer + $settle::hold}] model_step.dat]]
    set record [read_record $path $vectors]
    check_autozero $record 1
    set step [fit_step $record $threshold [dict get $fit gain] [dict get $fit offset_v] $step_out]

    set parameters [dict create \
        code $code \
        gain [dict get $fit gain] \
        tau_ns [expr {[dict get $step tau_s] * 1e9}] \
        offset_mv [expr {[dict get $fit offset_v] * 1e3}] \
        slew_v_per_us [expr {[dict get $step slew_v_per_s] * 1e-6}]]

    # transistor ramp
    set ramp_rows [llength $fd_ramp]
    set path [run_ngspice $directory model_ramp \
        [deck "ramp of $ramp_rows pixel levels" $fd_ramp 1 [expr {$ramp_rows * $row}] model_ramp.dat]]
    set ramp [read_record $path $vectors]
    check_autozero $ramp $ramp_rows

    # the model, driven by the ramp's column
    set input [file join $directory model_column.dat]
    set output [file join $directory model_out.dat]
    write_model_input $input $ramp $threshold
    set binary [build_model $directory $parameters]
    run_model $binary $input $output
    set model_out [read_model_output $output [dict get $ramp time]]

    set instants [sampling_instants $ramp_rows]
    set samples [compare $ramp $model_out $threshold $instants]
    lassign [worst $samples] error_mv worst_index
    write_wave [file join $directory model_wave.dat] $ramp $model_out
    write_samples [file join $directory model_samples.dat] $samples

    puts [format "gain = %.5f" [dict get $parameters gain]]
    puts [format "offset_mv = %.4f" [dict get $parameters offset_mv]]
    puts [format "tau_ns = %.3f" [dict get $parameters tau_ns]]
    puts [format "slew_v_per_us = %.3f" [dict get $parameters slew_v_per_us]]
    puts [format "error_mv = %.4f" $error_mv]
    puts [format "dark_error_mv = %.4f" [expr {abs([dark_error $ramp $threshold [lindex $instants 0] [dict get $fit offset_v]])}]]
    puts [format "error_mv is the real-number model in Verilator against the transistors at code %d (gain %.4g), worst of %d sampling instants, at a column step of %.4f V" \
        $code $gain_nominal [llength $samples] [lindex $samples $worst_index 1]]
}

model_bench::use_mode $model_bench::code_default

cli::run model_bench [info script]
