package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts extracted.tcl]
set cases [file join $root tests cases]

proc coupling_case {name cell from targets} {
    extracted::measure [cli::read_text [file join $::cases $name] netlist] $cell $from $targets
}

proc femto {found} {
    set result {}
    dict for {net value} $found {
        lappend result $net [format %.4f [expr {$value * 1e15}]]
    }
    return $result
}

test coupling-known {each target's capacitance from x, in either node order, others left out} -body {
    femto [coupling_case coupling_good.spice cds x {out bank1 bank2 bank4}]
} -result {out 0.1200 bank1 0.0500 bank2 0.0300 bank4 0.0010}

test coupling-order {a capacitor written from the target to x counts the same} -body {
    femto [coupling_case coupling_good.spice cds x {bank1}]
} -result {bank1 0.0500}

test coupling-other-from {the same netlist measured from bank1 finds its own neighbours} -body {
    femto [coupling_case coupling_good.spice cds bank1 {out x}]
} -result {out 5.0000 x 0.0500}

test coupling-units {plain farads and a suffix read alike} -body {
    list [extracted::farads 3e-17] [extracted::farads 0.03f] [extracted::farads 30A] [extracted::farads 1.5p]
} -result {3e-17 3e-17 3e-17 1.5e-12}

test coupling-case {net and cell names are compared without case} -body {
    femto [coupling_case coupling_good.spice CDS X {OUT}]
} -result {out 0.1200}

test coupling-missing-target {a target net that the cell does not have fails} -body {
    coupling_case coupling_good.spice cds x {out bank8}
} -returnCodes error -result {net bank8 is not in .subckt cds}

test coupling-missing-from {a from net that the cell does not have fails} -body {
    coupling_case coupling_good.spice cds summing {out}
} -returnCodes error -result {net summing is not in .subckt cds}

test coupling-garbled {a value that does not parse fails} -body {
    coupling_case coupling_garbled.spice cds x {out}
} -returnCodes error -result {unparsed capacitance 0.03q}

test coupling-short-line {a capacitor line with a node or value missing fails} -body {
    coupling_case coupling_short_line.spice cds x {out}
} -returnCodes error -match glob -result {unparsed capacitor line: cw6 bank4*}

test coupling-other-cell {a netlist without the cell fails} -body {
    coupling_case coupling_other_cell.spice cds x {out}
} -returnCodes error -result {no .subckt cds in the netlist}

test coupling-no-ends {a truncated netlist fails} -body {
    coupling_case coupling_no_ends.spice cds x {out}
} -returnCodes error -result {.subckt cds has no .ends}

test coupling-missing-file {a missing netlist fails} -body {
    coupling_case coupling_absent.spice cds x {out}
} -returnCodes error -match glob -result {no netlist *coupling_absent.spice}

test coupling-script {the script prints the sum of the targets} -body {
    set output [exec tclsh [file join $::root scripts extracted.tcl] -netlist [file join $::cases coupling_good.spice] coupling cds x out bank1 bank2 bank4]
    lindex [split $output \n] end
} -result {x_out_ff = 0.2010}

test coupling-script-exit {the script exits non-zero and prints no figure on a missing net} -body {
    set status [catch {exec tclsh [file join $::root scripts extracted.tcl] -netlist [file join $::cases coupling_good.spice] coupling cds x out bank8} output]
    list $status [string match {*x_out_ff =*} $output]
} -result {1 0}

test coupling-script-no-netlist {the script fails without a netlist} -body {
    set saved [array get ::env SIGNOFF_NETLIST]
    unset -nocomplain ::env(SIGNOFF_NETLIST)
    set status [catch {exec tclsh [file join $::root scripts extracted.tcl] coupling cds x out} output]
    array set ::env $saved
    list $status $output
} -result {1 {extracted: no netlist: give -netlist or set SIGNOFF_NETLIST}}

test mim-known {the area of the cell's cap_cmim devices, transistors left out} -body {
    lassign [extracted::mim_area [cli::read_text [file join $::cases coupling_good.spice] netlist] cds] count area
    list $count [format %.3f $area]
} -result {2 164.711}

test mim-units {w and l in metres or microns read alike} -body {
    set text ".subckt c a b\nX0 a b cap_cmim l=9.075u w=9.075u\nX1 a b cap_cmim l=2e-6 w=0.5e-5\n.ends\n"
    lassign [extracted::mim_area $text c] count area
    list $count [format %.4f $area]
} -result {2 92.3556}

test mim-none {a cell without a cap_cmim fails} -body {
    extracted::mim_area ".subckt c a b\nX0 a b a b sg13_hv_nmos w=1u l=1u\n.ends\n" c
} -returnCodes error -result {no cap_cmim in .subckt c}

test mim-unsized {a cap_cmim without its size fails} -body {
    extracted::mim_area ".subckt c a b\nX0 a b cap_cmim w=1u\n.ends\n" c
} -returnCodes error -match glob -result {cap_cmim without w and l: *}

test mim-script {the script prints the area} -body {
    set output [exec tclsh [file join $::root scripts extracted.tcl] -netlist [file join $::cases coupling_good.spice] mim cds]
    lindex [split $output \n] end
} -result {mim_area_um2 = 164.7}

test extracted-usage {a call without its command fails} -body {
    set status [catch {exec tclsh [file join $::root scripts extracted.tcl] -netlist [file join $::cases coupling_good.spice] cds x out} output]
    list $status [string match {*usage*} $output]
} -result {1 1}

cleanupTests
