# the replica-biased, fixed-gate and R_Z = 0 columns side by side, a line for each corner and
# code, from the values.csv files of make fixed-gate: table.rst for the documentation and fixed_gate.csv

source [file join [file dirname [file normalize [info script]]] cli.tcl]

namespace eval fixed_gate_table {
    variable header {row where value unit netlist}
    variable variants {replica "Replica" fixed "Fixed gate" shorted "R_Z = 0"}

    # each figure with the worst of its columns and the figure name of each column. R_Z = 0 has
    # no nulling resistance, so it has no R_Z·gm6.
    variable groups {
        reset_pm {"Reset-loop margin (deg)" least {replica reset_pm_replica_deg fixed reset_pm_fixed_deg shorted reset_pm_shorted_deg}}
        hold_pm {"Hold-loop margin (deg)" least {replica hold_pm_replica_deg fixed hold_pm_fixed_deg shorted hold_pm_shorted_deg}}
        settle {"Settling (us)" greatest {replica settle_replica_us fixed settle_fixed_us shorted settle_shorted_us}}
        rz_gm6 {"R_Z·gm6" range {replica rz_gm6_replica fixed rz_gm6_fixed}}
    }
}

# every figure of a values.csv, as a dict of corners, codes and the values at "FIGURE CORNER CODE"
proc fixed_gate_table::read_values {path} {
    variable header
    set lines [split [string trim [cli::read_text $path "values file"]] \n]
    if {[split [lindex $lines 0] ,] ne $header} {
        error "$path does not start with the header [join $header ,]"
    }

    set corners {}
    set codes {}
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            error "unparsed line in $path: $line"
        }
        lassign $fields row where value
        if {$row eq "" || ![regexp $cli::number $value]
            || ![regexp {^([\w.+-]+) code=([0-9]+)(\.0*)?$} $where -> corner code]} {
            error "unparsed line in $path: $line"
        }
        set code [expr {int($code)}]
        if {$corner ni $corners} {lappend corners $corner}
        if {$code ni $codes} {lappend codes $code}
        dict lappend values "$row $corner $code" $value
    }
    if {[dict size $values] == 0} {
        error "no figures in $path"
    }
    return [dict create corners $corners codes $codes values $values]
}

# the values files as one grid of corners and codes, and each figure's value at each point or
# missing. A bench that gave no figure anywhere is a wrong or partial run, which fails.
proc fixed_gate_table::collect {paths} {
    variable groups
    if {[llength $paths] == 0} {
        error "no values file given"
    }
    set corners {}
    set codes {}
    set values [dict create]
    foreach path $paths {
        set data [read_values $path]
        foreach corner [dict get $data corners] {
            if {$corner ni $corners} {lappend corners $corner}
        }
        foreach code [dict get $data codes] {
            if {$code ni $codes} {lappend codes $code}
        }
        dict for {key found} [dict get $data values] {
            dict lappend values $key {*}$found
        }
    }
    set codes [lsort -integer $codes]

    set found [dict create]
    dict for {group entry} $groups {
        lassign $entry label worst columns
        set any 0
        foreach corner $corners {
            foreach code $codes {
                foreach {variant figure} $columns {
                    set key "$figure $corner $code"
                    if {![dict exists $values $key]} {
                        dict set found $key missing
                        continue
                    }
                    set given [dict get $values $key]
                    if {[llength $given] != 1} {
                        error "$figure given [llength $given] times at $corner code $code"
                    }
                    dict set found $key [lindex $given 0]
                    set any 1
                }
            }
        }
        if {!$any} {
            error "no [string tolower $label] of any column in [join $paths {, }]"
        }
    }
    return [dict create corners $corners codes $codes found $found]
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
            dict for {group entry} $groups {
                foreach {variant figure} [lindex $entry 2] {
                    lappend fields [cell [dict get $data found "$figure $corner $code"]]
                }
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
    variable groups
    set figures {}
    dict for {group entry} $groups {
        foreach {variant figure} [lindex $entry 2] {
            lappend figures $figure
        }
    }
    set lines [list [join [list corner code {*}$figures] ,]]
    foreach corner [dict get $data corners] {
        foreach code [dict get $data codes] {
            set line [list $corner $code]
            foreach figure $figures {
                lappend line [dict get $data found "$figure $corner $code"]
            }
            lappend lines [join $line ,]
        }
    }
    return [join $lines \n]
}

proc fixed_gate_table::main {argv} {
    set usage "usage: fixed_gate_table.tcl FOLDER schematic|extracted VALUES_CSV ..."
    if {[llength $argv] < 3} {
        error $usage
    }
    set paths [lassign $argv folder netlists]
    if {$netlists ni {schematic extracted}} {
        error $usage
    }
    set data [collect $paths]
    cli::write_text [file join $folder table.rst] "[table $data $netlists]\n"
    cli::write_text [file join $folder fixed_gate.csv] "[csv $data]\n"
}

cli::run fixed_gate_table [info script]
