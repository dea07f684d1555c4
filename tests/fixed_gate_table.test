package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts fixed_gate_table.tcl]
set cases [file join $root tests cases fixed_gate]
set script [file join $root scripts fixed_gate_table.tcl]

proc fixed_gate_case {name {corners {tt ss_hot ff_cold}} {codes {1 7}}} {
    fixed_gate_table::collect [file join $::cases runs_$name] $corners $codes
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

test fixed-gate-table-known {the run folders give the known table and csv, and no missing list} -setup {
    set folder [makeDirectory fixed_gate_out]
} -body {
    exec tclsh $::script $folder schematic [file join $::cases corners.toml] 7,1 [file join $::cases runs_good]
    list [string equal [read_file [file join $folder table.rst]] [read_file [file join $::cases expected_table.rst]]] \
        [string equal [read_file [file join $folder fixed_gate.csv]] [read_file [file join $::cases expected.csv]]] \
        [read_file [file join $folder missing.txt]]
} -cleanup {
    removeDirectory fixed_gate_out
} -result {1 1 {}}

test fixed-gate-table-grid {the corners in the configuration's order and the codes in numeric order} -body {
    set data [fixed_gate_case good]
    list [dict get $data corners] [dict get $data codes] \
        [dict get $data found "reset_pm_shorted_deg ff_cold 7"] [dict get $data found "settle_fixed_us tt 1"] \
        [dict get $data found "rz_gm6_fixed ss_hot 7"]
} -result {{tt ss_hot ff_cold} {1 7} 9.75 1.625 2.2368}

test fixed-gate-table-netlists {the table names the netlists that it was given} -body {
    set table [fixed_gate_table::table [fixed_gate_case good] extracted]
    list [regexp {csv-table:: Each column at each corner and code, extracted netlists} $table] \
        [regexp {csv-table:: Worst of each column over the corners, extracted netlists} $table] \
        [regexp {schematic} $table]
} -result {1 1 0}

test fixed-gate-table-codes {the codes as make passes them} -body {
    list [fixed_gate_table::codes 0,1,3,7] [fixed_gate_table::codes 7,3] [catch {fixed_gate_table::codes 1,x} message] $message
} -result {{0 1 3 7} {3 7} 1 {unparsed codes 1,x}}

test fixed-gate-table-run-folder {signoff's run folder names give corner, code and column} -body {
    list [fixed_gate_table::point ss_hot_3v6_code_3.0_column_2] [fixed_gate_table::point tt_code_7_column_3]
} -result {{ss_hot_3v6 3 fixed} {tt 7 shorted}}

# worst in both orders

test fixed-gate-table-worst-least {the least margin of each column, first or last corner} -body {
    set data [fixed_gate_case good]
    list [worst_of $data reset_pm_replica_deg least {1 7}] [worst_of $data reset_pm_fixed_deg least {1 7}] \
        [worst_of $data hold_pm_shorted_deg least 7]
} -result {{78.25 {ff_cold, code 7}} {44.5 {tt, code 1}} {59.5 ff_cold}}

test fixed-gate-table-worst-greatest {the longest settling of each column, first or last corner} -body {
    set data [fixed_gate_case good]
    list [worst_of $data settle_fixed_us greatest 1] [worst_of $data settle_replica_us greatest 1] \
        [worst_of $data settle_shorted_us greatest {1 7}]
} -result {{1.625 tt} {0.625 ss_hot} {10.25 {ff_cold, code 1}}}

test fixed-gate-table-worst-numeric {10.25 is greater than 9.5 and 9.75 less than 100.5, not as text} -body {
    set data [fixed_gate_case good]
    list [lindex [worst_of $data settle_shorted_us greatest 1] 0] [lindex [worst_of $data reset_pm_shorted_deg least 7] 0]
} -result {10.25 9.75}

test fixed-gate-table-worst-reversed {the corners in reverse order give the same worst} -body {
    set data [fixed_gate_case good]
    set reversed [fixed_gate_case good {ff_cold ss_hot tt}]
    set same {}
    foreach figure {reset_pm_fixed_deg reset_pm_replica_deg hold_pm_fixed_deg settle_fixed_us settle_shorted_us rz_gm6_fixed} {
        foreach pick {least greatest} {
            lappend same [string equal [worst_of $data $figure $pick {1 7}] [worst_of $reversed $figure $pick {1 7}]]
        }
    }
    list [lsort -unique $same] [lindex [split [fixed_gate_table::csv $reversed] \n] 1]
} -result {1 ff_cold,1,78.5,101.5,25.5,95,90,83,0.37979,0.36282,10.25,1.9692,1.1457}

test fixed-gate-table-rz-range {R_Z·gm6 as its least and greatest, none for R_Z = 0} -body {
    set table [fixed_gate_table::table [fixed_gate_case good] schematic]
    list [regexp {"R_Z·gm6, least","all","1.9691","ff_cold, code 7","1.1456","ff_cold, code 7","none",""} $table] \
        [regexp {"R_Z·gm6, greatest","all","1.9986","tt, code 1","2.2368","ss_hot, code 7","none",""} $table]
} -result {1 1}

# a column that gave no figure

test fixed-gate-table-missing-column {a column without figures is shown as missing, never as a number} -body {
    set data [fixed_gate_case missing]
    set table [fixed_gate_table::table $data schematic]
    list [dict get $data found "reset_pm_shorted_deg tt 1"] [dict get $data found "settle_shorted_us ss_hot 7"] \
        [regexp {"ss_hot","7","81","90","missing","93.5","97.25","62.5","0.4375","0.5","missing","1.9945","2.2368"} $table] \
        [regexp {"Reset-loop margin \(deg\), least","all","78.25","ff_cold, code 7","44.5","tt, code 1","missing",""} $table]
} -result {missing missing 1 1}

test fixed-gate-table-missing-worst {the worst of a column with a missing point says how many are missing} -body {
    set data [fixed_gate_case missing]
    list [worst_of $data settle_shorted_us greatest 7] [worst_of $data rz_gm6_fixed least {1 7}]
} -result {{{0.31434 (1 missing)} tt} {{1.1457 (1 missing)} {ff_cold, code 1}}}

test fixed-gate-table-missing-csv {the csv writes missing in place of a number} -body {
    lindex [split [fixed_gate_table::csv [fixed_gate_case missing]] \n] 4
} -result {ss_hot,7,81,90,missing,93.5,97.25,62.5,0.4375,0.5,missing,1.9945,2.2368}

test fixed-gate-table-missing-causes {each missing figure with the cause that its run printed, or not run} -body {
    set missing [dict get [fixed_gate_case missing] missing]
    list [llength $missing] [lindex $missing 0] [lsearch -inline $missing settle_shorted_us*] [lsearch -inline $missing rz_gm6_*]
} -result {8 {reset_pm_shorted_deg tt code 1: fixed_gate_loop: reset phase, shorted column has no crossover or the wrong loop sign, no loop figures} {settle_shorted_us ss_hot code 7: fixed_gate_settle: no settling time for the shorted column: output step of 0.9488 V is not 1.0 V within 5%} {rz_gm6_fixed ff_cold code 7: not run}}

test fixed-gate-table-code-not-run {a code that no run reached is missing throughout} -body {
    set data [fixed_gate_case good {tt ss_hot ff_cold} {1 3 7}]
    list [dict get $data found "hold_pm_replica_deg tt 3"] [llength [dict get $data missing]] [worst_of $data hold_pm_replica_deg least 3]
} -result {missing 33 {missing {}}}

# inputs that must fail

test fixed-gate-table-no-folder {a missing run folder fails} -body {
    fixed_gate_case absent
} -returnCodes error -match glob -result {no run folder *runs_absent}

test fixed-gate-table-garbled {a figure that does not parse fails} -body {
    fixed_gate_case garbled
} -returnCodes error -match glob -result {unparsed line *post.log: settle_replica_us = nan}

test fixed-gate-table-unnamed {a run folder without its code fails} -body {
    fixed_gate_case unnamed
} -returnCodes error -result {unparsed run folder tt_column_1}

test fixed-gate-table-twice {a figure given twice at a point fails} -body {
    fixed_gate_case twice
} -returnCodes error -result {hold_pm_fixed_deg given 2 times at tt code 1}

test fixed-gate-table-outside {a corner that the configuration does not name fails} -body {
    fixed_gate_case outside
} -returnCodes error -result {hold_pm_replica_deg at ss_cold code 1 lies outside the corners and codes asked for}

test fixed-gate-table-bench-absent {runs without the R_Z·gm6 bench fail} -body {
    fixed_gate_case no_replica
} -returnCodes error -match glob -result {no r_z·gm6 of any column in *runs_no_replica}

test fixed-gate-table-usage {the netlists must be named} -body {
    exec tclsh $::script [makeDirectory fixed_gate_out] [file join $::cases corners.toml] 1,7 [file join $::cases runs_good]
} -cleanup {
    removeDirectory fixed_gate_out
} -returnCodes error -match glob -result {*usage: fixed_gate_table.tcl*}

test fixed-gate-table-script-exit {the script exits non-zero and writes nothing on a damaged run} -setup {
    set folder [makeDirectory fixed_gate_out]
} -body {
    set status [catch {exec tclsh $::script $folder schematic [file join $::cases corners.toml] 1,7 [file join $::cases runs_garbled]} output]
    list $status [string match {*unparsed line*} $output] [glob -nocomplain -directory $folder *]
} -cleanup {
    removeDirectory fixed_gate_out
} -result {1 1 {}}

test fixed-gate-table-script-missing {the script writes the table and the missing list, and says how many are missing} -setup {
    set folder [makeDirectory fixed_gate_out]
} -body {
    set status [catch {exec tclsh $::script $folder schematic [file join $::cases corners.toml] 1,7 [file join $::cases runs_missing] 2>@1} output]
    list $status [string match {*8 figures missing*} $output] [llength [split [string trim [read_file [file join $folder missing.txt]]] \n]] \
        [file exists [file join $folder table.rst]]
} -cleanup {
    removeDirectory fixed_gate_out
} -result {0 1 8 1}

cleanupTests
