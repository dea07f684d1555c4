# the figures of a sweep's values.csv files as one reStructuredText table, a line for each corner and a
# column for each row, for the crossings record in the documentation

source [file join [file dirname [file normalize [info script]]] cli.tcl]

namespace eval crossings_table {
    variable header {row where value unit netlist}
}

# returns a dict of rows, corners and the values of each row at each corner. The netlist column
# is not read: signoff sim labels a drawn cell's extracted figures as schematic ones.
proc crossings_table::read_values {path} {
    variable header
    set lines [split [string trim [cli::read_text $path "values file"]] \n]
    if {[split [lindex $lines 0] ,] ne $header} {
        error "$path does not start with the header [join $header ,]"
    }

    set rows {}
    set corners {}
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            error "unparsed line in $path: $line"
        }
        lassign $fields row where value unit netlist
        set corner [lindex $where 0]

        # each gain code of a mode row is a column of its own
        if {[regexp {(?:^|\s)code=([0-9]+)(?:\.0*)?(?:\s|$)} $where -> code]} {
            set row "$row code $code"
        }
        if {$row eq "" || $corner eq "" || ![regexp $cli::number $value]} {
            error "unparsed line in $path: $line"
        }
        if {$row ni $rows} {lappend rows $row}
        if {$corner ni $corners} {lappend corners $corner}
        dict lappend values "$row $corner" $value
    }
    if {[llength $rows] == 0} {
        error "no figures in $path"
    }
    return [dict create rows $rows corners $corners values $values]
}

# the figures of a second file added to those of the first, rows and corners in order of appearance
proc crossings_table::merge {data more} {
    foreach key {rows corners} {
        foreach item [dict get $more $key] {
            if {$item ni [dict get $data $key]} {
                dict lappend data $key $item
            }
        }
    }
    dict for {key found} [dict get $more values] {
        dict set data values $key [concat [expr {[dict exists $data values $key] ? [dict get $data values $key] : {}}] $found]
    }
    return $data
}

# one value as it is, several (a row swept at one corner) as their range
proc crossings_table::cell {found} {
    if {[llength $found] == 0} {
        return "not run"
    }
    set low [format %.5g [tcl::mathfunc::min {*}$found]]
    set high [format %.5g [tcl::mathfunc::max {*}$found]]
    if {$low eq $high} {
        return $low
    }
    return "$low to $high"
}

proc crossings_table::table {data} {
    set rows [dict get $data rows]
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    lappend lines "   * - Corner"
    foreach row $rows {
        lappend lines "     - $row"
    }
    foreach corner [dict get $data corners] {
        lappend lines "   * - $corner"
        foreach row $rows {
            set found {}
            if {[dict exists $data values "$row $corner"]} {
                set found [dict get $data values "$row $corner"]
            }
            lappend lines "     - [cell $found]"
        }
    }
    return [join $lines \n]
}

proc crossings_table::main {argv} {
    if {[llength $argv] < 1} {
        error "usage: crossings_table.tcl VALUES_CSV ..."
    }
    set data [read_values [lindex $argv 0]]
    foreach path [lrange $argv 1 end] {
        set data [merge $data [read_values $path]]
    }
    puts [table $data]
}

cli::run crossings_table [info script]
