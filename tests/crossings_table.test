package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts crossings_table.tcl]
set cases [file join $root tests cases crossings]

proc crossings_case {name} {
    crossings_table::read_values [file join $::cases $name]
}

test crossings-cells {one value at a corner as printed, a swept row as its range} -body {
    set data [crossings_case values_good.csv]
    set table [crossings_table::table $data]
    list [dict get $data corners] [dict get $data rows] \
        [regexp {\* - ss_cold_bcs\n     - 92.478\n     - 7.5 to 12.25} $table] \
        [regexp {\* - fs_hot_3v6\n     - 61.25\n     - 9$} $table]
} -result {{ss_cold_bcs fs_hot_3v6} {phase_margin startup} 1 1}

test crossings-order {the range does not depend on the order of the sweep} -body {
    string equal [crossings_table::table [crossings_case values_good.csv]] \
        [crossings_table::table [crossings_case values_reversed.csv]]
} -result 1

test crossings-merge {a second file adds its rows, and a corner it alone has} -body {
    set data [crossings_table::merge [crossings_case values_good.csv] [crossings_case values_second.csv]]
    set table [crossings_table::table $data]
    list [dict get $data rows] [dict get $data corners] \
        [regexp {\* - ss_cold_bcs\n     - 92.478\n     - 7.5 to 12.25\n     - 1.1685} $table] \
        [regexp {\* - tt\n     - not run\n     - not run\n     - 1.2095$} $table]
} -result {{phase_margin startup rz_gm6} {ss_cold_bcs fs_hot_3v6 tt} 1 1}

test crossings-codes {each gain code of a mode row is a column, in the order of the file} -body {
    set data [crossings_case values_codes.csv]
    set table [crossings_table::table $data]
    list [dict get $data rows] [regexp {\* - ss_hot\n     - 1.2\n     - 0.45\n     - 96\n     - 94.5$} $table]
} -result {{{settling_modes code 0} {settling_modes code 7} {phase_margin_modes code 7} {phase_margin_modes code 0}} 1}

test crossings-not-run {a row that has no figure at a corner says so} -body {
    crossings_table::cell {}
} -result {not run}

test crossings-missing {a missing values file fails} -body {
    crossings_case values_absent.csv
} -returnCodes error -match glob -result {no values file *}

test crossings-garbled {a value that does not parse fails} -body {
    crossings_case values_garbled.csv
} -returnCodes error -match glob -result {unparsed line *nan*}

test crossings-header {a file without the header fails} -body {
    crossings_case values_no_header.csv
} -returnCodes error -match glob -result {* does not start with the header *}

test crossings-short-line {a line with a field missing fails} -body {
    crossings_case values_short_line.csv
} -returnCodes error -match glob -result {unparsed line *}

test crossings-empty {a file with no figures fails} -body {
    crossings_case values_empty.csv
} -returnCodes error -match glob -result {no figures in *}

test crossings-script-exit {the script exits non-zero on a damaged file} -body {
    exec tclsh [file join $::root scripts crossings_table.tcl] [file join $::cases values_garbled.csv]
} -returnCodes error -match glob -result {*unparsed line*}

cleanupTests
