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

# known answers

test fixed-gate-table-known {two values files give the known table and csv} -setup {
    set folder [makeDirectory fixed_gate_out]
} -body {
    exec tclsh $::script $folder [file join $::cases schematic.csv] [file join $::cases extracted.csv]
    list [string equal [read_file [file join $folder table.rst]] [read_file [file join $::cases expected_table.rst]]] \
        [string equal [read_file [file join $folder fixed_gate.csv]] [read_file [file join $::cases expected.csv]]]
} -cleanup {
    removeDirectory fixed_gate_out
} -result {1 1}

test fixed-gate-table-files-order {the figures do not depend on the order of the files} -body {
    lassign [fixed_gate_case schematic.csv extracted.csv] corners found
    lassign [fixed_gate_case extracted.csv schematic.csv] other_corners other_found
    list $corners [string equal [fixed_gate_table::csv $corners $found] [fixed_gate_table::csv $corners $other_found]]
} -result {{tt ss_hot ff_cold} 1}

# least and greatest in both orders

test fixed-gate-table-spread {each figure's least and greatest, with their corners} -body {
    lassign [fixed_gate_case schematic.csv extracted.csv] corners found
    set spread [fixed_gate_table::spread $corners $found]
    list [dict get $spread rz_gm6_fixed] [dict get $spread pm_fixed_deg] [dict get $spread settle_fixed_us]
} -result {{0.625 ff_cold 3.125 tt} {58.5 tt 101.5 ff_cold} {0.4468 ff_cold 1.625 tt}}

test fixed-gate-table-spread-reversed {the corners in reverse order give the same spread} -body {
    lassign [fixed_gate_case schematic.csv extracted.csv] corners found
    string equal [fixed_gate_table::spread $corners $found] [fixed_gate_table::spread [lreverse $corners] $found]
} -result 1

test fixed-gate-table-numeric {101.5 deg is greater than 95.25 deg, not less as text} -body {
    lassign [fixed_gate_case schematic.csv extracted.csv] corners found
    lindex [dict get [fixed_gate_table::spread {ss_hot ff_cold} $found] pm_fixed_deg] 2
} -result 101.5

# inputs that must fail

test fixed-gate-table-missing-file {a missing values file fails} -body {
    fixed_gate_case schematic.csv extracted_absent.csv
} -returnCodes error -match glob -result {no values file *}

test fixed-gate-table-garbled {a value that does not parse fails} -body {
    fixed_gate_case schematic.csv extracted_garbled.csv
} -returnCodes error -match glob -result {unparsed line *nan*}

test fixed-gate-table-missing-figure {a corner without one of the six figures fails} -body {
    fixed_gate_case schematic.csv extracted_missing.csv
} -returnCodes error -result {no settle_fixed_us at ss_hot}

test fixed-gate-table-extra-corner {a corner that only one run reached fails} -body {
    fixed_gate_case schematic.csv extracted_extra_corner.csv
} -returnCodes error -result {no rz_gm6_replica at ss_cold}

test fixed-gate-table-twice {a figure given twice at a corner fails} -body {
    fixed_gate_case schematic.csv extracted_twice.csv
} -returnCodes error -result {pm_fixed_deg given 2 times at tt}

test fixed-gate-table-one-run {the schematic run alone lacks the loop and settling figures} -body {
    fixed_gate_case schematic.csv
} -returnCodes error -result {no pm_replica_deg at tt}

test fixed-gate-table-script-exit {the script exits non-zero and writes nothing on a damaged file} -setup {
    set folder [makeDirectory fixed_gate_out]
} -body {
    set status [catch {exec tclsh $::script $folder [file join $::cases schematic.csv] [file join $::cases extracted_missing.csv]} output]
    list $status [string match {*no settle_fixed_us at ss_hot*} $output] [glob -nocomplain -directory $folder *]
} -cleanup {
    removeDirectory fixed_gate_out
} -result {1 1 {}}

cleanupTests
