# a script that stops early must leave no GDS behind, so the old one goes first
set gds build/layout/gm_bias.gds
file delete $gds

units microns
snap internal
drc off
load gm_bias
box values 0 0 0 0

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# one cut with 0.05 um of both metals around it
proc via {n x y} {
    rect via$n [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

proc pin {name layer x y} {
    box values [expr {$x - 0.25}]um [expr {$y - 0.25}]um [expr {$x + 0.25}]um [expr {$y + 0.25}]um
    label $name c $layer
    port make
}

# A device turned as in the ota, its fingers stacked up the strip with strip 0 at the bottom and
# the gate contacts on the left. The diffusion starts at y, and its top is returned. The
# generator shifts the diffusion 0.095 um to the right, away from the gate contacts.
proc device {name kind x y w l nf} {
    global devices
    box values 0 0 0 0
    magic::gencell sg13g2::$kind $name w $w l $l nf $nf guard 0 topc 1 botc 0 conn_gates 0 doports 0
    set cell [instance list celldef $name]
    select cell $name
    delete
    set half [expr {$nf * ($l + 0.38) / 2.0 + 0.15}]
    set cy [expr {$y + $half}]
    box values 0 0 0 0
    getcell $cell 270 child 0 0 parent ${x}um ${cy}um
    identify $name
    set devices($name) [list $x $cy $w $l $nf]
    return [expr {$cy + $half}]
}

proc strip {name i} {
    lassign $::devices($name) x cy w l nf
    return [expr {$cy + ($i - $nf / 2.0) * ($l + 0.38)}]
}

proc gate {name j} {
    lassign $::devices($name) x cy w l
    return [expr {[strip $name $j] + ($l + 0.38) / 2.0}]
}

proc diffusion {name side} {
    lassign $::devices($name) x cy w
    return [expr {$x + $side * $w / 2.0 + 0.095}]
}

proc pad {name} {
    return [expr {[diffusion $name -1] - 0.22}]
}

# source and drain strips to the column at x, which runs over the device
proc taps {name strips x} {
    foreach i $strips {
        via 2 $x [strip $name $i]
    }
}

# gate contacts of the listed fingers to the column over their pads
proc gates {name fingers} {
    foreach j $fingers {
        via 2 [pad $name] [gate $name $j]
    }
}

# dummy gate joined to the outer strip beside it
proc dummy {name j i} {
    lassign $::devices($name) x cy w l
    set p [pad $name]
    set g [gate $name $j]
    set y [strip $name $i]
    set half [expr {($l - 0.22) / 2.0}]
    rect metal2 [expr {$p - 0.145}] [expr {min($y - 0.1, $g - $half)}] [expr {$p + 0.145}] [expr {max($y + 0.1, $g + $half)}]
    rect metal2 [expr {$p - 0.145}] [expr {$y - 0.1}] [expr {[diffusion $name -1] + 0.2}] [expr {$y + 0.1}]
}

# strips from-to joined at the right end of the fingers, over the gates between them
proc join_right {name from to} {
    set x [expr {[diffusion $name 1] - 0.03}]
    rect metal2 [expr {$x - 0.2}] [expr {[strip $name $from] - 0.1}] $x [expr {[strip $name $to] + 0.1}]
}

# outer strip to the tie row at y in metal1, over the middle of the fingers
proc bridge {name i y} {
    lassign $::devices($name) x
    set s [strip $name $i]
    rect metal1 [expr {$x - 1.5}] [expr {min($s, $y) - 0.15}] [expr {$x + 1.5}] [expr {max($s, $y) + 0.15}]
}

# substrate tie row along the strip at height y, to the vss column at x
proc tie_row {x1 x2 y rail} {
    rect hvpsd $x1 [expr {$y - 0.22}] $x2 [expr {$y + 0.22}]
    rect hvpsc [expr {$x1 + 0.1}] [expr {$y - 0.15}] [expr {$x2 - 0.1}] [expr {$y + 0.15}]
    rect metal1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    via 1 [expr {$x2 - 0.3}] $y
    rect metal2 [expr {$x2 - 0.445}] [expr {$y - 0.145}] [expr {$rail + 0.145}] [expr {$y + 0.145}]
    via 2 $rail $y
}

# The strips of a 0.5 um finger alone are under the metal2 area rule, so each is drawn on
# outwards, away from the gate contacts.
proc stretch {name} {
    lassign $::devices($name) x
    set low [strip $name 0]
    set high [strip $name 1]
    rect metal2 [expr {$x - 0.125}] [expr {$low - 0.3}] [expr {$x + 0.315}] [expr {$low + 0.1}]
    rect metal2 [expr {$x - 0.125}] [expr {$high - 0.1}] [expr {$x + 0.315}] [expr {$high + 0.3}]
}

proc column {x1 x2 y1 y2} {
    rect metal3 $x1 [expr {$y1 - 0.145}] $x2 [expr {$y2 + 0.145}]
}

proc track {x y1 y2} {
    column [expr {$x - 0.25}] [expr {$x + 0.25}] $y1 $y2
}

# horizontal metal2 run at y from x1 to x2
proc run {y x1 x2} {
    rect metal2 [expr {min($x1, $x2) - 0.145}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.145}] [expr {$y + 0.15}]
}

# A straight rppd standing up the strip from (x, y), with no ring. The generator puts the origin
# at the middle of the body, with 0.43 um heads on both ends. The heights of the two contact
# rows are returned.
proc resistor {name x y w l} {
    box values 0 0 0 0
    magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 0 doports 0
    set cell [instance list celldef $name]
    select cell $name
    delete
    set cy [expr {$y + $l / 2.0 + 0.43}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${cy}um
    identify $name
    return [list [expr {$cy - $l / 2.0 - 0.24}] [expr {$cy + $l / 2.0 + 0.24}]]
}

# strip positions: the two mirror columns, the rows above them, the resistor and the pull-up
set left_x 3.325
set right_x 9.1
set row_x 7.4
set vss_x 12.5
set rs_x {12.8 14.05 15.3}
set rs_tap 14.36
set pull_x 16.855

# metal3 columns over the mirror: vbn over the gate contacts, then source2 and drain2
set vbn_left {0.45 1.65}
set vbn_right {6.225 7.45}
set vbn_tap_left 1.4
set vbn_tap_right 7.2
set source2_left 2.8
set source2_right 10.8
set drain2_left 5.4
set drain2_right 9.6

# metal3 columns over the rows
set vnc_x 4.4
set vbp_x 8.4
set vdd_x 11.5
set row_tap 3.05

# M1 and M2: two columns of 5 um by 4 um fingers in pairs, each pair on its own diffusion with a
# substrate tie row on both sides and a dummy at each end. The two M1 pairs sit crosswise, so
# that M1 and M2 share their centre. A: M1 (vss, vbn, vss), B: M2 (source2, drain2, source2).
set pattern_left {B A B B B}
set pattern_right {B B B A B}

set y 0.6
set top [device dummy_left_0 sg13_hv_nmos $left_x $y 5 4 1]
device dummy_right_0 sg13_hv_nmos $right_x $y 5 4 1
set ties {}
set index 0
foreach left $pattern_left right $pattern_right {
    set tie [expr {$top + 0.5}]
    lappend ties $tie
    set y [expr {$tie + 0.5}]
    foreach side {left right} kind [list $left $right] {
        set name pair_${side}_$index
        set top [device $name sg13_hv_nmos [set ${side}_x] $y 5 4 2]
        lappend pairs($side) $name $kind
    }
    incr index
}
set tie [expr {$top + 0.5}]
lappend ties $tie
set top [device dummy_left_1 sg13_hv_nmos $left_x [expr {$tie + 0.5}] 5 4 1]
device dummy_right_1 sg13_hv_nmos $right_x [expr {$tie + 0.5}] 5 4 1
set mirror_top $top

foreach tie $ties {
    tie_row 1.1 11.9 $tie $vss_x
}

foreach side {left right} {
    foreach {name kind} $pairs($side) {
        gates $name {0 1}
        if {$kind eq "A"} {
            taps $name {1} [set vbn_tap_$side]
            bridge $name 0 [expr {[strip $name 0] - 0.65}]
            bridge $name 2 [expr {[strip $name 2] + 0.65}]
        } else {
            taps $name {0 2} [set source2_$side]
            taps $name {1} [set drain2_$side]
        }
    }
    dummy dummy_${side}_0 0 0
    join_right dummy_${side}_0 0 1
    bridge dummy_${side}_0 1 [lindex $ties 0]
    dummy dummy_${side}_1 0 1
    join_right dummy_${side}_1 0 1
    bridge dummy_${side}_1 0 [lindex $ties end]
}
set gate_low [gate pair_left_0 0]
set pair_low [strip pair_left_0 0]

# channel above the mirror: vbn, source2, vbp and vnc across the strip
set vbn_run [expr {$mirror_top + 0.35}]
set source2_run [expr {$vbn_run + 0.6}]
set vbp_run [expr {$source2_run + 0.6}]
set vnc_run [expr {$vbp_run + 0.6}]

# cascodes: dummy, m1c | m2c m2c | m1c, dummy, one 10 um finger each
set y [expr {$vnc_run + 0.6}]
set top [device cascode_0 sg13_hv_nmos $row_x $y 10 1 2]
set top [device cascode_1 sg13_hv_nmos $row_x [expr {$top + 0.3}] 10 1 2]
set top [device cascode_2 sg13_hv_nmos $row_x [expr {$top + 0.3}] 10 1 2]
gates cascode_0 {1}
gates cascode_1 {0 1}
gates cascode_2 {0}
dummy cascode_0 0 0
dummy cascode_2 1 2
taps cascode_0 {2} $row_tap
taps cascode_2 {0} $row_tap
taps cascode_0 {2} $vnc_x
taps cascode_2 {0} $vnc_x
taps cascode_0 {0 1} $vbn_tap_right
taps cascode_2 {1 2} $vbn_tap_right
taps cascode_1 {0 2} $drain2_left
taps cascode_1 {0 2} $drain2_right
taps cascode_1 {1} $vbp_x
set cascode_top $top

# Mref and M3 between dummies, sources shared: dummy, mref, m3, dummy
set y [expr {$cascode_top + 1.3}]
set top [device pmos sg13_hv_pmos $row_x $y 10 1 4]
gates pmos {0 1 2}
dummy pmos 3 4
taps pmos {0 1} $row_tap
taps pmos {0 1} $vbp_x
taps pmos {2} $vdd_x
taps pmos {3 4} $vnc_x
set pmos_top $top

# well tie row above, vdd
set ntap [expr {$pmos_top + 0.6}]
rect hvnsd 2.5 [expr {$ntap - 0.22}] 18.09 [expr {$ntap + 0.22}]
rect hvnsc 2.6 [expr {$ntap - 0.15}] 18.02 [expr {$ntap + 0.15}]
rect metal1 2.5 [expr {$ntap - 0.15}] 18.09 [expr {$ntap + 0.15}]
via 1 [expr {$vdd_x - 0.4}] $ntap
rect metal2 [expr {$vdd_x - 0.545}] [expr {$ntap - 0.145}] [expr {$vdd_x + 0.145}] [expr {$ntap + 0.145}]
via 2 $vdd_x $ntap

# pull-up, one 50 um finger, its source at the top on the tie row and its drain on kick
set pull_low [expr {$pmos_top - 50.68}]
device pull sg13_hv_pmos $pull_x $pull_low 0.5 50 1
set kick_low [strip pull 0]
set pull_source [strip pull 1]
stretch pull

# well tie strip beside the pull-up, so that its whole length lies near a tie
rect hvnsd 17.65 [expr {$pull_low + 0.2}] 18.09 $ntap
rect hvnsc 17.72 [expr {$pull_low + 0.3}] 18.02 $ntap
rect metal1 17.67 [expr {$pull_low + 0.25}] 18.07 $ntap
rect metal1 [expr {$pull_x - 0.085}] [expr {$pull_source - 0.15}] 18.09 [expr {$pull_source + 0.15}]
rect metal1 [expr {$pull_x - 0.085}] [expr {$pull_source - 0.15}] [expr {$pull_x + 0.275}] $ntap

rect nwell 1.875 [expr {$cascode_top + 0.7}] 18.71 [expr {$ntap + 0.84}]
rect nwell [expr {$pull_x - 0.775}] [expr {$pull_low - 0.62}] 18.71 [expr {$ntap + 0.84}]

# rs between two dummies, both dummies shorted and on vss
set rs_low 0.5
foreach x $rs_x name {rs_dummy_0 rs rs_dummy_1} {
    lassign [resistor $name $x $rs_low 1.0 38.0] head_low head_high
}
foreach x [list [lindex $rs_x 0] [lindex $rs_x 2]] {
    rect metal2 [expr {$x + 0.1}] $head_low [expr {$x + 0.4}] $head_high
}
rect metal2 [expr {[lindex $rs_x 0] - 0.43}] [expr {$head_low - 0.185}] [expr {[lindex $rs_x 2] + 0.43}] [expr {$head_low + 0.185}]
via 2 [lindex $rs_x 0] $head_low
rect metal3 [expr {$vss_x - 0.25}] [expr {$head_low - 0.145}] [expr {[lindex $rs_x 0] + 0.195}] [expr {$head_low + 0.145}]
via 2 $rs_tap $head_high

# start-up: mstart turned like the mirror, msense upright beside it
set start_x 13.425
set start_low [expr {$head_high + 4.2}]
device start sg13_hv_nmos $start_x $start_low 0.5 10 1
set start_source [strip start 0]
set start_drain [strip start 1]
set start_tap [expr {$start_x + 0.17}]
stretch start
via 2 $start_tap $start_source
rect metal3 [expr {$vss_x - 0.25}] [expr {$start_source - 0.145}] [expr {$start_tap + 0.195}] [expr {$start_source + 0.145}]
via 2 $start_tap $start_drain

set sense_x 14.5
set sense_low [expr {$start_drain + 1.6}]
box values 0 0 0 0
magic::gencell sg13g2::sg13_hv_nmos sense w 5 l 1 nf 1 guard 0 topc 1 botc 0 conn_gates 0 doports 0
set cell [instance list celldef sense]
select cell sense
delete
box values 0 0 0 0
getcell $cell child 0 0 parent ${sense_x}um [expr {$sense_low + 2.595}]um
identify sense
set sense_gate [expr {$sense_low + 2.595 + 2.625}]
set sense_source [expr {$sense_x - 0.69}]
set sense_drain [expr {$sense_x + 0.69}]

# kick: pull-up drain up to msense's drain, then under msense in metal1 to mstart's gate
set kick_y [expr {$sense_low + 1.6}]
via 2 [expr {$pull_x + 0.095}] $kick_low
rect metal3 [expr {$pull_x + 0.095 - 0.25}] [expr {$kick_low - 0.145}] [expr {$pull_x + 0.095 + 0.25}] [expr {$kick_y + 0.145}]
rect metal3 [expr {$sense_drain - 0.195}] [expr {$kick_y - 0.145}] [expr {$pull_x + 0.095 + 0.25}] [expr {$kick_y + 0.145}]
via 2 $sense_drain $kick_y
set under [expr {$sense_low - 0.5}]
rect metal1 [expr {$sense_drain - 0.15}] [expr {$under - 0.15}] [expr {$sense_drain + 0.15}] [expr {$sense_low + 0.2}]
rect metal1 [expr {$start_x - 0.7}] [expr {$under - 0.15}] [expr {$sense_drain + 0.15}] [expr {$under + 0.15}]
rect metal1 [expr {$start_x - 0.7}] [expr {$start_drain - 0.6}] [expr {$start_x - 0.4}] [expr {$under + 0.15}]

# msense source on the last tie row, gate up to the vbn run
set last_tie [lindex $ties end]
rect metal2 $vss_x [expr {$last_tie - 0.145}] [expr {$sense_source + 0.1}] [expr {$last_tie + 0.145}]
rect metal2 [expr {$sense_x - 0.15}] [expr {$sense_gate - 0.1}] [expr {$sense_x + 0.15}] $vbn_run

# channel runs
run $vbn_run [expr {[lindex $vbn_left 0] + 0.25}] [expr {$sense_x + 0.15}]
via 2 [expr {[lindex $vbn_left 0] + 0.25}] $vbn_run
via 2 $vbn_tap_right $vbn_run
run $source2_run $source2_left $rs_tap
foreach x [list $source2_left $source2_right $rs_tap] {
    via 2 $x $source2_run
}
run $vbp_run $vbp_x $start_tap
via 2 $vbp_x $vbp_run
via 2 $start_tap $vbp_run
run $vnc_run $vnc_x [expr {$pull_x - 0.375}]
via 2 $vnc_x $vnc_run

# columns
column {*}$vbn_left $gate_low $vbn_run
column {*}$vbn_right $gate_low [strip cascode_2 2]
track $source2_left $pair_low $source2_run
track $source2_right $pair_low $source2_run
track $drain2_left [strip pair_left_0 1] [strip cascode_1 2]
track $drain2_right [strip pair_right_0 1] [strip cascode_1 2]
track $vss_x $head_low $last_tie
track $rs_tap $head_high $source2_run
track $start_tap $start_drain $vbp_run
column 2.025 3.35 [gate cascode_0 1] [gate cascode_2 0]
column 2.025 3.35 [strip pmos 0] [gate pmos 2]
track $vnc_x $vnc_run [strip pmos 4]
track $vbp_x $vbp_run [strip pmos 1]
track $vdd_x [strip pmos 2] $ntap

# ports on the top cell's own metal
pin vbn metal3 1.3 [gate pair_left_2 0]
pin vss metal3 $vss_x [lindex $ties 2]
pin vbp metal3 2.275 [gate pmos 1]
pin vdd metal3 $vdd_x [gate pmos 2]

gds write $gds
quit -noprompt
