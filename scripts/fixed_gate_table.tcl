# the replica-biased and fixed-gate columns side by side, a line for each corner, from the
# values.csv files of make fixed-gate: table.rst for the documentation and fixed_gate.csv

source [file join [file dirname [file normalize [info script]]] crossings_table.tcl]

namespace eval fixed_gate_table {
    variable figures {rz_gm6_replica rz_gm6_fixed pm_replica_deg pm_fixed_deg settle_replica_us settle_fixed_us}

    # the netlists of each figure as make fixed-gate runs it. signoff writes schematic in every
    # values.csv line, so the file can't tell.
    variable netlists {
        rz_gm6_replica schematic
        rz_gm6_fixed schematic
        pm_replica_deg "ota, rz_bias extracted"
        pm_fixed_deg "ota extracted"
        settle_replica_us "ota, rz_bias extracted"
        settle_fixed_us "ota extracted"
    }
}

# returns the corners in order and a dict of the single value of each figure at each corner
proc fixed_gate_table::collect {paths} {
    variable figures
    if {[llength $paths] == 0} {
        error "no values file given"
    }
    set data [crossings_table::read_values [lindex $paths 0]]
    foreach path [lrange $paths 1 end] {
        set data [crossings_table::merge $data [crossings_table::read_values $path]]
    }

    set corners [dict get $data corners]
    set found [dict create]
    foreach corner $corners {
        foreach figure $figures {
            set key "$figure $corner"
            if {![dict exists $data values $key]} {
                error "no $figure at $corner"
            }
            set values [dict get $data values $key]
            if {[llength $values] != 1} {
                error "$figure given [llength $values] times at $corner"
            }
            dict set found $key [lindex $values 0]
        }
    }
    return [list $corners $found]
}

# the least and the greatest of each figure over the corners, each with its corner
proc fixed_gate_table::spread {corners found} {
    variable figures
    set result [dict create]
    foreach figure $figures {
        set least {}
        set greatest {}
        foreach corner $corners {
            set value [dict get $found "$figure $corner"]
            if {$least eq "" || $value < [lindex $least 0]} {
                set least [list $value $corner]
            }
            if {$greatest eq "" || $value > [lindex $greatest 0]} {
                set greatest [list $value $corner]
            }
        }
        dict set result $figure [list {*}$least {*}$greatest]
    }
    return $result
}

proc fixed_gate_table::table {corners found} {
    variable figures
    variable netlists
    set lines [list ".. list-table::" "   :header-rows: 2" ""]
    lappend lines "   * - Corner"
    foreach figure $figures {
        lappend lines "     - $figure"
    }
    lappend lines "   * - Netlists"
    foreach figure $figures {
        lappend lines "     - [dict get $netlists $figure]"
    }
    foreach corner $corners {
        lappend lines "   * - $corner"
        foreach figure $figures {
            lappend lines "     - [crossings_table::cell [dict get $found "$figure $corner"]]"
        }
    }

    lappend lines "" ".. list-table::" "   :header-rows: 1" ""
    lappend lines "   * - Figure" "     - Least" "     - At" "     - Greatest" "     - At"
    dict for {figure range} [spread $corners $found] {
        lassign $range least least_corner greatest greatest_corner
        lappend lines "   * - $figure" "     - [crossings_table::cell $least]" "     - $least_corner" \
            "     - [crossings_table::cell $greatest]" "     - $greatest_corner"
    }
    return [join $lines \n]
}

proc fixed_gate_table::csv {corners found} {
    variable figures
    set lines [list [join [list corner {*}$figures] ,]]
    foreach corner $corners {
        set line [list $corner]
        foreach figure $figures {
            lappend line [dict get $found "$figure $corner"]
        }
        lappend lines [join $line ,]
    }
    return [join $lines \n]
}

proc fixed_gate_table::main {argv} {
    if {[llength $argv] < 2} {
        error "usage: fixed_gate_table.tcl FOLDER VALUES_CSV ..."
    }
    set folder [lindex $argv 0]
    lassign [collect [lrange $argv 1 end]] corners found
    cli::write_text [file join $folder table.rst] "[table $corners $found]\n"
    cli::write_text [file join $folder fixed_gate.csv] "[csv $corners $found]\n"
}

cli::run fixed_gate_table [info script]
