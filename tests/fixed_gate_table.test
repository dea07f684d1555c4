package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts fixed_gate_table.tcl]
set cases [file join $root tests cases fixed_gate]
set script [file join $root scripts fixed_gate_table.tcl]

proc fixed_gate_case {args} {
    fixed_gate_table::collect [lmap name $args {file join $::cases $name}]
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# the worst of one column as value, corner and code (or corner alone for one code)
proc worst_of {data figure pick codes} {
    fixed_gate_table::worst_cells $data $figure $pick $codes
}

# known answers

test fixed-gate-table-known {a values file gives the known table and csv} -setup {
    set folder [makeDirectory fixed_gate_out]
} -body {
    exec tclsh $::script $folder schematic [file join $::cases values.csv]
    list [string equal [read_file [file join $folder table.rst]] [read_file [file join $::cases expected_table.rst]]] \
        [string equal [read_file [file join $folder fixed_gate.csv]] [read_file [file join $::cases expected.csv]]]
} -cleanup {
    removeDirectory fixed_gate_out
} -result {1 1}

test fixed-gate-table-grid {the corners in order of the file and the codes in numeric order} -body {
    set data [fixed_gate_case values.csv]
    list [dict get $data corners] [dict get $data codes] \
        [dict get $data found "reset_pm_shorted_deg ff_cold 7"] [dict get $data found "settle_fixed_us tt 1"]
} -result {{tt ss_hot ff_cold} {1 7} 9.75 1.625}

test fixed-gate-table-netlists {the table names the netlists that it was given} -body {
    set table [fixed_gate_table::table [fixed_gate_case values.csv] extracted]
    list [regexp {csv-table:: Each column at each corner and code, extracted netlists} $table] \
        [regexp {csv-table:: Worst of each column over the corners, extracted netlists} $table] \
        [regexp {schematic} $table]
} -result {1 1 0}

test fixed-gate-table-files-order {the figures do not depend on the order or split of the files} -body {
    set whole [fixed_gate_table::csv [fixed_gate_case values.csv]]
    list [string equal $whole [fixed_gate_table::csv [fixed_gate_case values_loop.csv values_replica.csv]]] \
        [string equal $whole [fixed_gate_table::csv [fixed_gate_case values_replica.csv values_loop.csv]]]
} -result {1 1}

# worst in both orders

test fixed-gate-table-worst-least {the least margin of each column, first or last corner} -body {
    set data [fixed_gate_case values.csv]
    list [worst_of $data reset_pm_replica_deg least {1 7}] [worst_of $data reset_pm_fixed_deg least {1 7}] \
        [worst_of $data hold_pm_shorted_deg least 7]
} -result {{78.25 {ff_cold, code 7}} {44.5 {tt, code 1}} {59.5 ff_cold}}

test fixed-gate-table-worst-greatest {the longest settling of each column, first or last corner} -body {
    set data [fixed_gate_case values.csv]
    list [worst_of $data settle_fixed_us greatest 1] [worst_of $data settle_replica_us greatest 1] \
        [worst_of $data settle_shorted_us greatest {1 7}]
} -result {{1.625 tt} {0.625 ss_hot} {10.25 {ff_cold, code 1}}}

test fixed-gate-table-worst-numeric {10.25 is greater than 9.5 and 9.75 less than 100.5, not as text} -body {
    set data [fixed_gate_case values.csv]
    list [lindex [worst_of $data settle_shorted_us greatest 1] 0] [lindex [worst_of $data reset_pm_shorted_deg least 7] 0]
} -result {10.25 9.75}

test fixed-gate-table-worst-reversed {the corners in reverse order give the same worst} -body {
    set data [fixed_gate_case values.csv]
    set reversed [dict replace $data corners [lreverse [dict get $data corners]]]
    set same {}
    foreach figure {reset_pm_fixed_deg reset_pm_replica_deg hold_pm_fixed_deg settle_fixed_us settle_shorted_us rz_gm6_fixed} {
        foreach pick {least greatest} {
            lappend same [string equal [worst_of $data $figure $pick {1 7}] [worst_of $reversed $figure $pick {1 7}]]
        }
    }
    lsort -unique $same
} -result 1

test fixed-gate-table-rz-range {R_Z·gm6 as its least and greatest, none for R_Z = 0} -body {
    set table [fixed_gate_table::table [fixed_gate_case values.csv] schematic]
    list [regexp {"R_Z·gm6, least","all","1.9691","ff_cold, code 7","1.1456","ff_cold, code 7","none",""} $table] \
        [regexp {"R_Z·gm6, greatest","all","1.9986","tt, code 1","2.2368","ss_hot, code 7","none",""} $table]
} -result {1 1}

# a column that gave no figure

test fixed-gate-table-missing-column {a column without figures is shown as missing, never as a number} -body {
    set data [fixed_gate_case values_missing.csv]
    set table [fixed_gate_table::table $data schematic]
    list [dict get $data found "reset_pm_shorted_deg tt 1"] [dict get $data found "settle_shorted_us ss_hot 7"] \
        [regexp {"ss_hot","7","81","90","missing","93.5","97.25","62.5","0.4375","0.5","missing","1.9945","2.2368"} $table] \
        [regexp {"Reset-loop margin \(deg\), least","all","78.25","ff_cold, code 7","44.5","tt, code 1","missing",""} $table]
} -result {missing missing 1 1}

test fixed-gate-table-missing-worst {the worst of a column with a missing point says how many are missing} -body {
    worst_of [fixed_gate_case values_missing.csv] settle_shorted_us greatest 7
} -result {{0.31434 (1 missing)} tt}

test fixed-gate-table-missing-csv {the csv writes missing in place of a number} -body {
    set lines [split [fixed_gate_table::csv [fixed_gate_case values_missing.csv]] \n]
    lindex $lines 4
} -result {ss_hot,7,81,90,missing,93.5,97.25,62.5,0.4375,0.5,missing,1.9945,2.2368}

# inputs that must fail

test fixed-gate-table-missing-file {a missing values file fails} -body {
    fixed_gate_case values_replica.csv values_absent.csv
} -returnCodes error -match glob -result {no values file *values_absent.csv}

test fixed-gate-table-garbled {a value that does not parse fails} -body {
    fixed_gate_case values_garbled.csv
} -returnCodes error -match glob -result {unparsed line *settle_replica_us,ss_hot code=7.0,nan*}

test fixed-gate-table-no-code {a point without its code fails} -body {
    fixed_gate_case values_no_code.csv
} -returnCodes error -match glob -result {unparsed line *hold_pm_replica_deg,ss_hot,96.125*}

test fixed-gate-table-twice {a figure given twice at a point fails} -body {
    fixed_gate_case values_twice.csv
} -returnCodes error -result {hold_pm_fixed_deg given 2 times at tt code 1}

test fixed-gate-table-bench-absent {the loop and column run alone lack every R_Z·gm6} -body {
    fixed_gate_case values_loop.csv
} -returnCodes error -match glob -result {no r_z·gm6 of any column in *values_loop.csv}

test fixed-gate-table-usage {the netlists must be named} -body {
    exec tclsh $::script [makeDirectory fixed_gate_out] [file join $::cases values.csv]
} -cleanup {
    removeDirectory fixed_gate_out
} -returnCodes error -match glob -result {*usage: fixed_gate_table.tcl*}

test fixed-gate-table-script-exit {the script exits non-zero and writes nothing on a damaged file} -setup {
    set folder [makeDirectory fixed_gate_out]
} -body {
    set status [catch {exec tclsh $::script $folder schematic [file join $::cases values_garbled.csv]} output]
    list $status [string match {*unparsed line*} $output] [glob -nocomplain -directory $folder *]
} -cleanup {
    removeDirectory fixed_gate_out
} -result {1 1 {}}

cleanupTests
