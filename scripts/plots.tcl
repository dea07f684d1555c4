# the datasheet's plots, drawn by gnuplot from the folders of a sign-off run and of the sweeps beside it

set plots_home [file dirname [file normalize [info script]]]
source [file join $plots_home cli.tcl]
source [file join $plots_home settle.tcl]
source [file join $plots_home offset_mean.tcl]
package require csv

namespace eval plots {
    variable scripts [file join $::plots_home plots]
    variable names {settling loop noise model model_ramp rz_gm6 mismatch}
    variable run build/signoff/armreadout
    variable gain_run build/gain_mismatch
    variable fixed_gate build/fixed_gate/fixed_gate.csv
    variable limits signoff/armreadout.limits.toml
    variable data_folder build/plots
    variable doc_folder doc

    # the settling record after the transfer edge, in s
    variable settle_span 2.0e-6

    # noise parts of the estimate, as noise_sum.tcl prints them, and their labels
    variable noise_parts {
        noise_ota_uv OTA
        noise_bias_uv gm_bias
        noise_cds_uv {CDS switches}
        noise_source_uv {column source}
        noise_rz_bias_uv rz_bias
        noise_sample_uv {output sample kT/C}
        noise_uv total
    }
    variable loop_header {frequency tloop_db tloop_deg}
    variable fixed_gate_header {corner code reset_pm_replica_deg reset_pm_fixed_deg reset_pm_shorted_deg hold_pm_replica_deg hold_pm_fixed_deg hold_pm_shorted_deg settle_replica_us settle_fixed_us settle_shorted_us rz_gm6_replica rz_gm6_fixed}
    variable fixed_gate_code 1
    variable values_header {row where value unit netlist}
    variable histogram_bins 8
}

# the corner names of the limits file, in its order
proc plots::corner_names {path} {
    set names {}
    set open 0
    foreach line [split [cli::read_text $path "limits file"] \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            if {$open} {
                error "a corner without a name in $path"
            }
            set open [expr {$line eq "\[\[corner\]\]"}]
            continue
        }
        if {$open && [regexp {^name\s*=\s*"([^"]+)"\s*$} $line -> name]} {
            lappend names $name
            set open 0
        }
    }
    if {$open} {
        error "a corner without a name in $path"
    }
    if {[llength $names] == 0} {
        error "no corner in $path"
    }
    return $names
}

# the one run folder of BENCH that PATTERN matches, with FILE in it
proc plots::point_file {run bench pattern file} {
    set folder [file join $run spec $bench]
    set found [glob -nocomplain -types d -directory $folder -- $pattern]
    if {[llength $found] == 0} {
        error "no [file join $folder $pattern $file]"
    }
    if {[llength $found] > 1} {
        error "[llength $found] run folders match [file join $folder $pattern]"
    }
    return [file join [lindex $found 0] $file]
}

# rows of numbers, COLUMNS to a line, with the first column rising. Lines that begin with # are
# comments, and the first other line may name the columns.
proc plots::read_table {path what columns} {
    set rows {}
    set header {}
    foreach line [split [cli::read_text $path $what] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $rows] == 0 && $header eq "" && ![regexp $cli::number [lindex $fields 0]]} {
            set header $fields
            continue
        }
        if {[llength $fields] != $columns} {
            error "unparsed line in $path: $line"
        }
        foreach field $fields {
            if {![regexp $cli::number $field]} {
                error "unparsed line in $path: $line"
            }
        }
        if {[llength $rows] > 0 && [lindex $fields 0] <= [lindex $rows end 0]} {
            error "first column does not rise at [lindex $fields 0] in $path"
        }
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        error "too few lines in $path"
    }
    return [dict create header $header rows $rows]
}

# gnuplot blocks, one for each corner, two blank lines apart
proc plots::blocks {texts} {
    return "[join $texts \n\n\n]\n"
}

# the settling error in percent of the step against the time after the transfer edge, measured
# as settle.tcl measures the settling row; PATHS holds the out.txt of each corner
proc plots::settling_data {paths} {
    variable settle_span
    set texts {}
    set times_us {}
    dict for {corner path} $paths {
        lassign [settle::read_waveform $path] times values
        set result [settle::measure $times $values]
        set final [dict get $result final_v]
        set step [dict get $result step_v]
        set lines [list [format "# %s: final %.6f V, step %.6f V, settled in %.5f us" \
            $corner $final $step [dict get $result settle_us]]]
        lappend lines "# time after the edge (us), out - final (% of the step)"
        foreach time $times value $values {
            if {$time < $settle::edge || $time > $settle::edge + $settle_span} continue
            lappend lines [format "%.6f %.5f" [expr {($time - $settle::edge) * 1e6}] [expr {100.0 * ($value - $final) / $step}]]
        }
        lappend texts [join $lines \n]
        lappend times_us [format %.3f [dict get $result settle_us]]
    }
    return [dict create text [blocks $texts] settle_us $times_us]
}

# the hold loop's gain and phase as the bench writes them in loop.txt
proc plots::loop_data {paths} {
    variable loop_header
    set texts {}
    dict for {corner path} $paths {
        set table [read_table $path "loop file" 3]
        if {[dict get $table header] ne $loop_header} {
            error "$path does not start with the columns $loop_header"
        }
        set lines [list "# $corner: frequency (Hz), loop gain (dB), loop phase (deg)"]
        foreach row [dict get $table rows] {
            lappend lines [join $row " "]
        }
        lappend texts [join $lines \n]
    }
    return [dict create text [blocks $texts]]
}

# the parts that noise_sum.tcl prints in the post.log of each corner, each exactly once
proc plots::noise_parts {path} {
    variable noise_parts
    set values [dict create]
    foreach line [split [cli::read_text $path "noise log"] \n] {
        if {![regexp {^\s*(noise_[a-z0-9_]+)\s*=\s*(.*?)\s*$} $line -> name value]} continue
        if {![dict exists $noise_parts $name]} continue
        if {![regexp $cli::number $value]} {
            error "unparsed value of $name in $path: $value"
        }
        if {[dict exists $values $name]} {
            error "$name printed twice in $path"
        }
        dict set values $name $value
    }
    foreach name [dict keys $noise_parts] {
        if {![dict exists $values $name]} {
            error "$name missing from $path"
        }
    }
    return $values
}

# a line for each block, a column for each corner
proc plots::noise_data {paths} {
    variable noise_parts
    set parts [dict create]
    dict for {corner path} $paths {
        dict set parts $corner [noise_parts $path]
    }
    set lines [list "# input-referred noise (uV rms) of each block; columns [dict keys $paths]"]
    dict for {name label} $noise_parts {
        set line "\"$label\""
        foreach corner [dict keys $paths] {
            append line " " [dict get $parts $corner $name]
        }
        lappend lines $line
    }
    return [dict create text "[join $lines \n]\n"]
}

# the model's difference at the sampling instants against the column step, from model_samples.dat
proc plots::model_data {paths} {
    set texts {}
    dict for {corner path} $paths {
        set table [read_table $path "model samples" 5]
        set lines [list "# $corner: column step (V), model - transistors (mV)"]
        foreach row [dict get $table rows] {
            lappend lines "[lindex $row 1] [lindex $row 4]"
        }
        lappend texts [join $lines \n]
    }
    return [dict create text [blocks $texts]]
}

# the column and both outputs over the ramp, from model_wave.dat
proc plots::model_ramp_data {corner path} {
    set table [read_table $path "model waveform" 4]
    set lines [list "# $corner: time (us), column (V), out of the transistors (V), out of the model (V)"]
    foreach row [dict get $table rows] {
        lassign $row time column transistors model
        lappend lines [format "%.6f %s %s %s" [expr {$time * 1e6}] $column $transistors $model]
    }
    return [dict create text "[join $lines \n]\n"]
}

# the lines of a csv file after its header, each split into its fields
proc plots::read_csv {path what header} {
    set lines [split [string trim [cli::read_text $path $what]] \n]
    if {[csv::split [lindex $lines 0]] ne $header} {
        error "$path does not start with the header [join $header ,]"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != [llength $header]} {
            error "unparsed line in $path: $line"
        }
        lappend rows $fields
    }
    return $rows
}

# R_Z·gm6 of the replica and of the fixed gate at each corner of the fixed-gate bench, in the
# specification's mode
proc plots::rz_gm6_data {path} {
    variable fixed_gate_header
    variable fixed_gate_code
    set replica_column [lsearch $fixed_gate_header rz_gm6_replica]
    set fixed_column [lsearch $fixed_gate_header rz_gm6_fixed]
    set lines [list "# index, corner, R_Z·gm6 with the replica, R_Z·gm6 with the fixed gate, code $fixed_gate_code"]
    set corners {}
    foreach fields [read_csv $path "fixed-gate table" $fixed_gate_header] {
        lassign $fields corner code
        if {![regexp {^[\w.+-]+$} $corner] || ![string is integer -strict $code]} {
            error "unparsed line in $path: [join $fields ,]"
        }
        foreach field [lrange $fields 2 end] {
            if {$field ne "missing" && ![regexp $cli::number $field]} {
                error "unparsed line in $path: [join $fields ,]"
            }
        }
        if {$code != $fixed_gate_code} continue
        if {$corner in $corners} {
            error "corner $corner twice in $path"
        }
        set replica [lindex $fields $replica_column]
        set fixed [lindex $fields $fixed_column]
        foreach value [list $replica $fixed] {
            if {![regexp $cli::number $value]} {
                error "no R_Z·gm6 at $corner in $path: [join $fields ,]"
            }
        }
        lappend lines "[llength $corners] \"$corner\" $replica $fixed"
        lappend corners $corner
    }
    if {[llength $corners] == 0} {
        error "no corner at code $fixed_gate_code in $path"
    }
    return [dict create text "[join $lines \n]\n"]
}

# the gain of each mismatch sample in a values.csv, by sample number
proc plots::gain_samples {path} {
    variable values_header
    set gains [dict create]
    foreach fields [read_csv $path "values file" $values_header] {
        lassign $fields row where value
        if {$row ne "gain"} continue
        if {![regexp {^\S+ sample ([0-9]+)$} $where -> sample]} continue
        if {![regexp $cli::number $value]} {
            error "unparsed gain of sample $sample in $path: $value"
        }
        if {[dict exists $gains $sample]} {
            error "sample $sample twice in $path"
        }
        dict set gains $sample $value
    }
    if {[dict size $gains] < 2} {
        error "fewer than two gain samples in $path"
    }
    return [dict values $gains]
}

# a round bin width (1, 2 or 5 times a power of ten) that spreads VALUES over about COUNT bins
proc plots::bin_width {values count} {
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    set span [expr {$high - $low}]
    if {$span == 0} {
        set span [expr {abs($high) > 0 ? abs($high) * 1e-3 : 1.0}]
    }
    set raw [expr {double($span) / $count}]
    set decade [expr {10.0 ** floor(log10($raw))}]
    foreach factor {1 2 5 10} {
        if {$factor * $decade >= $raw * (1 - 1e-9)} {
            return [expr {$factor * $decade}]
        }
    }
}

# bin centres and counts from the lowest bin to the highest, empty bins included
proc plots::histogram {values width} {
    set counts [dict create]
    foreach value $values {
        set bin [expr {int(floor($value / $width + 1e-9))}]
        dict incr counts $bin
    }
    set bins [lsort -integer [dict keys $counts]]
    set lines {}
    for {set bin [lindex $bins 0]} {$bin <= [lindex $bins end]} {incr bin} {
        set count [expr {[dict exists $counts $bin] ? [dict get $counts $bin] : 0}]
        lappend lines [format "%.6g %d" [expr {($bin + 0.5) * $width}] $count]
    }
    return [join $lines \n]
}

proc plots::spread {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / ($count - 1))}]]
}

# histograms of the offset and the gain over the mismatch samples
proc plots::mismatch_data {offsets gains} {
    variable histogram_bins
    set texts {}
    set settings [dict create]
    foreach name {offset gain} values [list $offsets $gains] form {"%.3f mV" "%.4f"} {
        set width [bin_width $values $histogram_bins]
        lassign [spread $values] mean sigma
        lappend texts "# $name: bin centre, samples\n[histogram $values $width]"
        dict set settings ${name}_width [format %.6g $width]
        dict set settings ${name}_stats [format "%d samples, mean $form, sigma $form" [llength $values] $mean $sigma]
    }
    return [dict create text [blocks $texts] settings $settings]
}

# the inputs of one plot, read and checked: its data text and the settings that its script takes
proc plots::gather {name options} {
    set run [dict get $options run]
    set corners [dict get $options corners]
    set paths [dict create]
    switch -- $name {
        settling {
            foreach corner $corners {
                dict set paths $corner [point_file $run column $corner out.txt]
            }
            set data [settling_data $paths]
            return [dict create text [dict get $data text] settings [dict create corners $corners settle [dict get $data settle_us]]]
        }
        loop {
            foreach corner $corners {
                dict set paths $corner [point_file $run hold_loop $corner loop.txt]
            }
            return [dict create text [dict get [loop_data $paths] text] settings [dict create corners $corners]]
        }
        noise {
            foreach corner $corners {
                dict set paths $corner [point_file $run noise ${corner}_temp_* post.log]
            }
            return [dict create text [dict get [noise_data $paths] text] settings [dict create corners $corners]]
        }
        model {
            foreach corner $corners {
                dict set paths $corner [point_file $run model $corner model_samples.dat]
            }
            return [dict create text [dict get [model_data $paths] text] settings [dict create corners $corners]]
        }
        model_ramp {
            set corner [lindex $corners 0]
            set data [model_ramp_data $corner [point_file $run model $corner model_wave.dat]]
            return [dict create text [dict get $data text] settings [dict create corner $corner]]
        }
        rz_gm6 {
            return [dict create text [dict get [rz_gm6_data [dict get $options fixed_gate]] text] settings {}]
        }
        mismatch {
            set offsets [offset_mean::collect [file join $run spec offset]]
            set gains [gain_samples [file join [dict get $options gain_run] spec values.csv]]
            set data [mismatch_data $offsets $gains]
            return [dict create text [dict get $data text] settings [dict get $data settings]]
        }
    }
    error "no plot named $name"
}

# writes the data and runs the plot's gnuplot script; gnuplot's warnings fail it as its errors do
proc plots::draw {name gathered options} {
    variable scripts
    set data_folder [dict get $options data]
    file mkdir $data_folder
    set data [file join $data_folder $name.dat]
    set channel [open $data w]
    puts -nonewline $channel [dict get $gathered text]
    close $channel

    set image [file join $data_folder plot_$name.png]
    file delete $image
    set assignments [list "data='$data'" "output='$image'"]
    dict for {key value} [dict get $gathered settings] {
        lappend assignments "$key='$value'"
    }
    if {[catch {exec gnuplot -e [join $assignments "; "] [file join $scripts $name.gp]} message]} {
        error "gnuplot on $name.gp: $message"
    }
    if {![file exists $image] || [file size $image] == 0} {
        error "gnuplot wrote no $image"
    }
    set target [file join [dict get $options doc] plot_$name.png]
    file copy -force $image $target
    return $target
}

proc plots::main {argv} {
    variable names
    variable run
    variable gain_run
    variable fixed_gate
    variable limits
    variable data_folder
    variable doc_folder
    set options [dict create run $run gain_run $gain_run fixed_gate $fixed_gate corners {} data $data_folder doc $doc_folder]
    set chosen {}
    while {[llength $argv] > 0} {
        set argv [lassign $argv word]
        switch -- $word {
            -run - -gain_run - -fixed_gate - -corners - -data - -doc {
                if {[llength $argv] == 0} {
                    error "$word needs a value"
                }
                set argv [lassign $argv value]
                dict set options [string range $word 1 end] $value
            }
            default {
                if {$word ni $names} {
                    error "no plot named $word; the plots are $names"
                }
                lappend chosen $word
            }
        }
    }
    if {[llength $chosen] == 0} {
        set chosen $names
    }
    if {[llength [dict get $options corners]] == 0} {
        dict set options corners [corner_names $limits]
    }

    # every input is read before anything is drawn, so that a failed run leaves doc/ as it was
    set failures {}
    set gathered [dict create]
    foreach name $chosen {
        if {[catch {gather $name $options} result]} {
            lappend failures "$name: $result"
        } else {
            dict set gathered $name $result
        }
    }
    if {[llength $failures] > 0} {
        error "no plot drawn\n[join $failures \n]"
    }
    dict for {name inputs} $gathered {
        set image [draw $name $inputs $options]
        puts "$image ([expr {[file size $image] / 1024}] kB)"
    }
}

cli::run plots [info script]
