# the replica-biased, fixed-gate and R_Z = 0 columns side by side, a line for each corner and
# code, from the run folders of make fixed-gate: table.rst for the documentation, fixed_gate.csv
# and missing.txt

source [file join [file dirname [file normalize [info script]]] plots.tcl]

namespace eval fixed_gate_table {
    variable variants {replica "Replica" fixed "Fixed gate" shorted "R_Z = 0"}

    # each figure with the worst of its columns, the figure name of each column and its bench.
    # R_Z = 0 has no nulling resistance, so it has no R_Z·gm6.
    variable groups {
        reset_pm {"Reset-loop margin (deg)" least {replica reset_pm_replica_deg fixed reset_pm_fixed_deg shorted reset_pm_shorted_deg} fixed_gate_loop}
        hold_pm {"Hold-loop margin (deg)" least {replica hold_pm_replica_deg fixed hold_pm_fixed_deg shorted hold_pm_shorted_deg} fixed_gate_loop}
        settle {"Settling (us)" greatest {replica settle_replica_us fixed settle_fixed_us shorted settle_shorted_us} fixed_gate_column}
        rz_gm6 {"R_Z·gm6" range {replica rz_gm6_replica fixed rz_gm6_fixed} fixed_gate_replica}
    }
}

proc fixed_gate_table::figures {} {
    variable groups
    set names {}
    dict for {group entry} $groups {
        foreach {variant figure} [lindex $entry 2] {
            lappend names $figure
        }
    }
    return $names
}

# corner, code and column of a run folder, which signoff names after the point with _ for = and
# spaces. The column parameter counts the variants from 1.
proc fixed_gate_table::point {name} {
    variable variants
    if {![regexp {^([\w.+-]+?)_code_([0-9]+)(?:\.0*)?_column_([0-9]+)(?:\.0*)?$} $name -> corner code column]
        || $column < 1 || $column > [dict size $variants]} {
        error "unparsed run folder $name"
    }
    return [list $corner [expr {int($code)}] [lindex [dict keys $variants] [expr {$column - 1}]]]
}

# Signoff leaves every value of a row out of values.csv when one run of it failed, so the figures
# are read from each run's own logs. Returns the values at "FIGURE CORNER CODE" and, at
# "BENCH CORNER CODE VARIANT", the causes that the run printed.
proc fixed_gate_table::read_runs {folder} {
    if {![file isdirectory $folder]} {
        error "no run folder $folder"
    }
    set wanted [figures]
    set values [dict create]
    set causes [dict create]
    foreach bench [lsort [glob -nocomplain -types d -directory $folder *]] {
        foreach run [lsort [glob -nocomplain -types d -directory $bench *]] {
            lassign [point [file tail $run]] corner code variant
            set place "[file tail $bench] $corner $code $variant"
            dict lappend causes $place
            foreach log {run.log post.log} {
                set path [file join $run $log]
                if {![file exists $path]} continue
                foreach line [split [cli::read_text $path "run log"] \n] {
                    if {[regexp {^(fixed_gate_\w+: .*|Error: .*)$} $line -> cause]} {
                        dict lappend causes $place $cause
                    }
                    if {![regexp {^(\w+) = (.*)$} $line -> name value] || $name ni $wanted} continue
                    if {![regexp $cli::number [string trim $value]]} {
                        error "unparsed line in $path: $line"
                    }
                    dict lappend values "$name $corner $code" [string trim $value]
                }
            }
        }
    }
    return [list $values $causes]
}

# every figure at every corner of the configuration and every code, missing where no run gave
# it. A figure of no column anywhere means a bench that was not run, which fails.
proc fixed_gate_table::collect {folder corners codes} {
    variable groups
    lassign [read_runs $folder] values causes
    dict for {key found} $values {
        lassign $key figure corner code
        if {$corner ni $corners || $code ni $codes} {
            error "$figure at $corner code $code lies outside the corners and codes asked for"
        }
        if {[llength $found] != 1} {
            error "$figure given [llength $found] times at $corner code $code"
        }
    }

    set found [dict create]
    set missing {}
    dict for {group entry} $groups {
        lassign $entry label worst columns bench
        set any 0
        foreach corner $corners {
            foreach code $codes {
                foreach {variant figure} $columns {
                    set key "$figure $corner $code"
                    if {[dict exists $values $key]} {
                        dict set found $key [dict get $values $key]
                        set any 1
                        continue
                    }
                    dict set found $key missing
                    set cause "not run"
                    if {[dict exists $causes "$bench $corner $code $variant"]} {
                        set cause [join [dict get $causes "$bench $corner $code $variant"] "; "]
                        if {$cause eq ""} {
                            set cause "no cause printed"
                        }
                    }
                    lappend missing "$figure $corner code $code: $cause"
                }
            }
        }
        if {!$any} {
            error "no [string tolower $label] of any column in $folder"
        }
    }
    return [dict create corners $corners codes $codes found $found missing $missing]
}

# the least or greatest value of a figure over the corners and the given codes, with its
# corner and code and the count of points that gave no value
proc fixed_gate_table::worst {data figure pick codes} {
    set best {}
    set missing 0
    foreach corner [dict get $data corners] {
        foreach code $codes {
            set value [dict get $data found "$figure $corner $code"]
            if {$value eq "missing"} {
                incr missing
                continue
            }
            if {$best eq ""
                || ($pick eq "least" && $value < [lindex $best 0])
                || ($pick eq "greatest" && $value > [lindex $best 0])} {
                set best [list $value $corner $code]
            }
        }
    }
    return [list {*}$best $missing]
}

proc fixed_gate_table::cell {value} {
    if {![string is double -strict $value]} {
        return $value
    }
    return [format %.5g $value]
}

proc fixed_gate_table::quoted {fields} {
    join [lmap field $fields {string cat \" [string map {\" \"\"} $field] \"}] ,
}

# a worst value and where it lies, or missing where no point gave one
proc fixed_gate_table::worst_cells {data figure pick codes} {
    set result [worst $data $figure $pick $codes]
    set missing [lindex $result end]
    if {[llength $result] == 1} {
        return [list missing ""]
    }
    lassign $result value corner code
    set text [cell $value]
    if {$missing > 0} {
        append text " ($missing missing)"
    }
    if {[llength $codes] > 1} {
        return [list $text "$corner, code $code"]
    }
    return [list $text $corner]
}

proc fixed_gate_table::table {data netlists} {
    variable variants
    variable groups
    set corners [dict get $data corners]
    set codes [dict get $data codes]

    set labels {Corner Code}
    set names {"" ""}
    dict for {group entry} $groups {
        lassign $entry label worst columns
        foreach {variant figure} $columns {
            lappend labels [expr {$variant eq [lindex $columns 0] ? $label : ""}]
            lappend names [dict get $variants $variant]
        }
    }
    set lines [list ".. csv-table:: Each column at each corner and code, $netlists netlists" "   :header-rows: 2" ""]
    lappend lines "   [quoted $labels]" "   [quoted $names]"
    foreach corner $corners {
        foreach code $codes {
            set fields [list $corner $code]
            foreach figure [figures] {
                lappend fields [cell [dict get $data found "$figure $corner $code"]]
            }
            lappend lines "   [quoted $fields]"
        }
    }

    set fields {Figure Code}
    dict for {variant name} $variants {
        lappend fields $name At
    }
    lappend lines "" ".. csv-table:: Worst of each column over the corners, $netlists netlists" "   :header-rows: 1" ""
    lappend lines "   [quoted $fields]"
    dict for {group entry} $groups {
        lassign $entry label pick columns
        set rows {}
        if {$pick eq "range"} {
            lappend rows "$label, least" least all $codes "$label, greatest" greatest all $codes
        } else {
            foreach code $codes {
                lappend rows "$label, $pick" $pick $code [list $code]
            }
            lappend rows "$label, $pick" $pick all $codes
        }
        foreach {title which code over} $rows {
            set fields [list $title $code]
            dict for {variant name} $variants {
                if {[dict exists $columns $variant]} {
                    lappend fields {*}[worst_cells $data [dict get $columns $variant] $which $over]
                } else {
                    lappend fields none ""
                }
            }
            lappend lines "   [quoted $fields]"
        }
    }
    return [join $lines \n]
}

proc fixed_gate_table::csv {data} {
    set lines [list [join [list corner code {*}[figures]] ,]]
    foreach corner [dict get $data corners] {
        foreach code [dict get $data codes] {
            set line [list $corner $code]
            foreach figure [figures] {
                lappend line [dict get $data found "$figure $corner $code"]
            }
            lappend lines [join $line ,]
        }
    }
    return [join $lines \n]
}

# the codes as make passes them, 0,1,3,7
proc fixed_gate_table::codes {text} {
    set codes {}
    foreach code [split $text ,] {
        if {![string is integer -strict $code] || $code < 0 || $code > 7 || $code in $codes} {
            error "unparsed codes $text"
        }
        lappend codes $code
    }
    return [lsort -integer $codes]
}

proc fixed_gate_table::main {argv} {
    set usage "usage: fixed_gate_table.tcl FOLDER schematic|extracted CONFIG CODES RUN_FOLDER"
    if {[llength $argv] != 5} {
        error $usage
    }
    lassign $argv folder netlists config codes runs
    if {$netlists ni {schematic extracted}} {
        error $usage
    }
    set data [collect $runs [plots::corner_names $config] [codes $codes]]
    set missing [dict get $data missing]
    cli::write_text [file join $folder table.rst] "[table $data $netlists]\n"
    cli::write_text [file join $folder fixed_gate.csv] "[csv $data]\n"
    cli::write_text [file join $folder missing.txt] [join [lmap line $missing {string cat $line \n}] ""]
    if {[llength $missing] > 0} {
        puts stderr "fixed_gate_table: [llength $missing] figures missing, listed in [file join $folder missing.txt]"
    }
}

cli::run fixed_gate_table [info script]
