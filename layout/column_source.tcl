# a script that stops early must leave no GDS behind, so the old one goes first
set gds build/layout/column_source.gds
file delete $gds

units microns
snap internal
drc off
load column_source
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
    paint $layer
    label $name c $layer
    port make
}

# A device turned as in gm_bias, its fingers stacked up the strip with strip 0 at the bottom and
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

# strip out to the right in metal2, to the column at x beyond the device
proc reach {name i x} {
    set y [strip $name $i]
    rect metal2 [expr {[diffusion $name 1] - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
    via 2 $x $y
}

# gate contacts of the listed fingers to the column over their pads
proc gates {name fingers} {
    foreach j $fingers {
        via 2 [pad $name] [gate $name $j]
    }
}

# gate joined to the strip beside it, at the gate contact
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

# substrate tie row across the strip at height y, to the vss column at rail
proc tie_row {x1 x2 y rail} {
    rect hvpsd $x1 [expr {$y - 0.22}] $x2 [expr {$y + 0.22}]
    rect hvpsc [expr {$x1 + 0.1}] [expr {$y - 0.15}] [expr {$x2 - 0.1}] [expr {$y + 0.15}]
    rect metal1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    via 1 [expr {$x2 - 0.3}] $y
    rect metal2 [expr {min($x2 - 0.445, $rail - 0.145)}] [expr {$y - 0.145}] [expr {max($x2 - 0.155, $rail + 0.145)}] [expr {$y + 0.145}]
    via 2 $rail $y
}

proc column {x1 x2 y1 y2} {
    rect metal3 $x1 [expr {$y1 - 0.145}] $x2 [expr {$y2 + 0.145}]
}

proc track {x y1 y2} {
    column [expr {$x - 0.25}] [expr {$x + 0.25}] $y1 $y2
}

# horizontal metal3 run at y from x1 to x2
proc run {y x1 x2} {
    rect metal3 [expr {min($x1, $x2) - 0.145}] [expr {$y - 0.145}] [expr {max($x1, $x2) + 0.145}] [expr {$y + 0.145}]
}

# the sink's column lies over the gm_bias mirror's left column, the other devices to its right
set sink_x 3.325
set cascode_x 13.3
set bias_x 8.8
set feed_x 9.8

# metal3 columns: vbn over the sink's gate contacts, sink over its drains, vcas over the gate
# contacts of mcascode and mbias
set vbn_column {0.45 1.65}
set sink_tap 5.4
set vcas_x 8.175
set cascode_tap 9.0
set vbp_x 2.275
set vdd_x 11.5
set vss_x 12.5
set col_x 16.8
set tie_start 1.1
set tie_end 12.2

# Msink as the vbn diode M1 of gm_bias is drawn: 5 um by 4 um fingers in pairs, each pair on its
# own diffusion between two substrate tie rows, sources outside, and a dummy at each end.
set top [device sink_dummy_0 sg13_hv_nmos $sink_x 0.6 5 4 1]
set ties {}
foreach index {0 1} {
    set tie [expr {$top + 0.5}]
    lappend ties $tie
    set top [device sink_$index sg13_hv_nmos $sink_x [expr {$tie + 0.5}] 5 4 2]
    gates sink_$index {0 1}
    taps sink_$index {1} $sink_tap
    bridge sink_$index 0 $tie
    bridge sink_$index 2 [expr {[strip sink_$index 2] + 0.65}]
}
set tie [expr {$top + 0.5}]
lappend ties $tie
set top [device sink_dummy_1 sg13_hv_nmos $sink_x [expr {$tie + 0.5}] 5 4 1]
dummy sink_dummy_0 0 0
join_right sink_dummy_0 0 1
bridge sink_dummy_0 1 [lindex $ties 0]
dummy sink_dummy_1 0 1
join_right sink_dummy_1 0 1
bridge sink_dummy_1 0 [lindex $ties end]

foreach tie $ties {
    tie_row $tie_start $tie_end $tie $vss_x
}

# Mcascode below the first tie row: sink at the bottom, col at the top
device cascode sg13_hv_nmos $cascode_x 0.6 10 1 1
gates cascode {0}
taps cascode {0} $cascode_tap
taps cascode {1} $col_x
set sink_low [strip cascode 0]
run $sink_low $sink_tap $cascode_tap

# Mbias between the first two tie rows, its gate on its drain
device bias sg13_hv_nmos $bias_x [expr {[lindex $ties 0] + 0.62}] 1 4 1
gates bias {0}
dummy bias 0 1
reach bias 0 $vss_x

# Mfeed in its own well at the top, the well's tie row above it and the well level with the sink
set ntap [expr {$top - 0.82}]
device feed sg13_hv_pmos $feed_x [expr {$ntap - 2.28}] 5 1 1
gates feed {0}
taps feed {0} $vcas_x
taps feed {1} $vdd_x
rect hvnsd [diffusion feed -1] [expr {$ntap - 0.22}] [diffusion feed 1] [expr {$ntap + 0.22}]
rect hvnsc [expr {[diffusion feed -1] + 0.1}] [expr {$ntap - 0.15}] [expr {[diffusion feed 1] - 0.1}] [expr {$ntap + 0.15}]
rect metal1 [diffusion feed -1] [expr {$ntap - 0.15}] [diffusion feed 1] [expr {$ntap + 0.15}]
via 1 [expr {$vdd_x - 0.4}] $ntap
rect metal2 [expr {$vdd_x - 0.545}] [expr {$ntap - 0.145}] [expr {$vdd_x + 0.145}] [expr {$ntap + 0.145}]
via 2 $vdd_x $ntap
rect nwell [expr {[diffusion feed -1] - 0.62}] [expr {[strip feed 0] - 0.77}] [expr {[diffusion feed 1] + 0.62}] [expr {$ntap + 0.84}]

# vbp in from its bus on metal3, above the end of the sink column
set vbp_y [gate feed 0]
run $vbp_y $vbp_x [pad feed]

# columns
column {*}$vbn_column [gate sink_0 0] [gate sink_1 1]
track $sink_tap $sink_low [strip sink_1 1]
track $vcas_x [gate cascode 0] [strip feed 0]
track $vss_x [lindex $ties 0] [lindex $ties end]
track $vdd_x [strip feed 1] $ntap

# ports on the top cell's own metal
pin vbn metal3 1.3 [gate sink_0 0]
pin vbp metal3 $vbp_x $vbp_y
pin vdd metal3 $vdd_x [strip feed 1]
pin vss metal3 $vss_x [lindex $ties 1]
pin col metal3 $col_x [strip cascode 1]

# Outline across the whole pitch, 0.3 um above the drawing, whose thick oxide lies 0.27 um beyond
# the diffusion. The tie rows start at tie_start because the oxide of a row that starts nearer
# the sink's gate contacts is bridged out to within 0.4 um of the left edge.
property FIXED_BBOX "0 0 20 [expr {$top + 0.57}]"

gds write $gds
quit -noprompt
