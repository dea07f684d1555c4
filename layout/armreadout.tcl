# a script that stops early must leave no GDS behind, so the old ones go first
set outputs {armreadout_core armreadout armreadout_pair}
foreach cell $outputs {
    file delete build/layout/$cell.gds
}

units microns
snap internal
drc off

# the leaves keep the layers that their own scripts and resistor_layers.py wrote
gds readonly true
foreach leaf {ota rz_bias cds gm_bias column_source} {
    gds read build/layout/$leaf.gds
}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# bounding box of a cell, and the centre of one of its labels, in its own coordinates. A
# selection left in place stops the next load from changing the edit cell.
proc extent {cell} {
    load $cell
    select top cell
    set values [box values]
    select clear
    return $values
}

# findlabel only prints when it finds nothing, so the box is parked far away to tell
proc label_at {cell name} {
    load $cell
    box values -1000um -1000um -1000um -1000um
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    if {$x1 == -1000 && $y1 == -1000} {
        error "$cell has no label $name"
    }
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# via stacks with their pads; cut sizes follow layout/ota.tcl
proc via {n x y} {
    rect via$n [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

proc pad {layer x y {half 0.25}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# from metal FROM up to metal TO at one point
proc stack {from to x y} {
    for {set n $from} {$n < $to} {incr n} {
        if {$n < 5} {
            via $n $x $y
            pad m$n $x $y
            pad m[expr {$n + 1}] $x $y
        } elseif {$n == 5} {
            pad m5 $x $y 0.5
            rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
            pad m6 $x $y 1.0
        } else {
            pad m6 $x $y 1.0
            rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
            pad m7 $x $y 1.0
        }
    }
}

proc bus {layer x y1 y2} {
    rect $layer [expr {$x - 0.25}] [expr {min($y1, $y2) - 0.25}] [expr {$x + 0.25}] [expr {max($y1, $y2) + 0.25}]
}

proc line {layer y width} {
    rect $layer 0 $y 20 [expr {$y + $width}]
}

# bus x across the strip, and the two straps on TopMetal2 that join the bands' supply lines. vss
# runs over the cds's top-plate leads and vdd over the right of its column, where its fringe to x
# is a tenth, to keep supply ripple off x.
array set track {
    vbn 1.3 vbp 2.275 vref 3.5 x 4.4 vrz 7.125 vss_rz 7.95
    vdd_up 11.5 vss_up 12.5 supply_ota 14.2 col 16.8 out 18.2
}
array set strap {vss 9.8 vdd 15.5}

# leaves from the bottom: where each sits and how far its own origin lies from the strip's
set ota_x 0.4
set rz_bias_x 4.15
set gap 1.0
set vdd_width 2.0
set signal_width 0.5
set spacing 0.6

lassign [extent ota] - - - ota_top
set ota_y 0.0

# lower band: vdd nearest the ota, so that vss can pass over vdd's stack on metal5
set band2(vdd) [expr {$ota_top + $gap}]
set band2(vss) [expr {$band2(vdd) + $vdd_width + $spacing}]
set band2(vref) [expr {$band2(vss) + $vdd_width + $spacing}]
set band2_top [expr {$band2(vref) + $signal_width}]

lassign [extent cds] - cds_low - cds_high
set cds_y [expr {$band2_top + $gap - $cds_low}]
set cds_top [expr {$cds_y + $cds_high}]

# upper band: the cds's own lines nearest it, the supplies above
set y [expr {$cds_top + $gap}]
foreach net {cf4 cf2 cf1 reset} {
    set band1($net) $y
    set y [expr {$y + $signal_width + $spacing}]
}
set band1(vss) $y
set band1(vdd) [expr {$y + $vdd_width + $spacing}]
set band1_top [expr {$band1(vdd) + $vdd_width}]

set y [expr {$band1_top + $gap}]
foreach leaf {rz_bias gm_bias column_source} {
    lassign [extent $leaf] - low - high
    set leaf_y($leaf) [expr {$y - $low}]
    set y [expr {$leaf_y($leaf) + $high + $gap}]
}
set strip_top [expr {$y - $gap}]
set leaf_y(ota) $ota_y
set leaf_y(cds) $cds_y
set leaf_x(ota) $ota_x
set leaf_x(rz_bias) $rz_bias_x
foreach leaf {cds gm_bias column_source} {
    set leaf_x($leaf) 0.0
}

# every port the strip joins, in the strip's coordinates
foreach {leaf names} {
    ota {vdd vss inp inn out vbp vrz}
    rz_bias {vdd vss vbp vrz}
    cds {vdd vss col x out reset cf1 cf2 cf4}
    gm_bias {vdd vss vbp vbn}
    column_source {vdd vss col vbp vbn}
} {
    foreach name $names {
        lassign [label_at $leaf $name] x y
        set port($leaf.$name) [list [expr {$x + $leaf_x($leaf)}] [expr {$y + $leaf_y($leaf)}]]
    }
}

proc port_y {name} {
    return [lindex $::port($name) 1]
}

proc port_x {name} {
    return [lindex $::port($name) 0]
}

# a leaf's metal3 pad joined to the metal4 bus above it, with a check that the pad sits on its bus
proc on_bus {name x} {
    if {abs([port_x $name] - $x) > 0.01} {
        error "$name lies at x [port_x $name], off its bus at $x"
    }
    stack 3 4 $x [port_y $name]
}

cellname create armreadout_core
load armreadout_core
box values 0 0 0 0
foreach leaf {ota cds rz_bias gm_bias column_source} {
    getcell $leaf child 0 0 parent $leaf_x($leaf)um $leaf_y($leaf)um
}

# lower band
line m2 $band2(vdd) $vdd_width
line m2 $band2(vss) $vdd_width
line m2 $band2(vref) $signal_width
set lower(vdd) [expr {$band2(vdd) + $vdd_width / 2.0}]
set lower(vss) [expr {$band2(vss) + $vdd_width / 2.0}]
set lower(vref) [expr {$band2(vref) + $signal_width / 2.0}]

# upper band
foreach net {cf4 cf2 cf1 reset} {
    line m2 $band1($net) $signal_width
    set upper($net) [expr {$band1($net) + $signal_width / 2.0}]
}
foreach net {vss vdd} {
    line m2 $band1($net) $vdd_width
    set upper($net) [expr {$band1($net) + $vdd_width / 2.0}]
}

# the ota's supplies from the lower band. vss comes down on metal5 over vdd's stack, and passes
# over the ota's rows to the mirror, where its rail column turns from vss to vdd.
on_bus ota.vdd $track(supply_ota)
bus m4 $track(supply_ota) [port_y ota.vdd] $lower(vdd)
stack 2 4 $track(supply_ota) $lower(vdd)
stack 3 5 $track(supply_ota) [port_y ota.vss]
bus m5 $track(supply_ota) [port_y ota.vss] $lower(vss)
stack 2 5 $track(supply_ota) $lower(vss)

# vref from the lower band down to the input pair
on_bus ota.inp $track(vref)
bus m4 $track(vref) [port_y ota.inp] $lower(vref)
stack 2 4 $track(vref) $lower(vref)

# x, from the cds straight down to the pair's inn column
on_bus ota.inn $track(x)
on_bus cds.x $track(x)
bus m4 $track(x) [port_y ota.inn] [port_y cds.x]

# ota output and the cds's out end apart in the lower band, where the complete strip joins them
set joint [expr {$band2(vss) - $spacing / 2.0}]
on_bus ota.out $track(out)
bus m4 $track(out) [port_y ota.out] [expr {$joint - 0.55}]
on_bus cds.out $track(out)
bus m4 $track(out) [port_y cds.out] [expr {$joint + 0.55}]

# vrz leaves metal4 above the ota's jumpers, which cross the strip below 97.5 um
set vrz_turn [expr {$ota_y + 99.0}]
stack 3 5 $track(vrz) [port_y ota.vrz]
bus m5 $track(vrz) [port_y ota.vrz] $vrz_turn
stack 4 5 $track(vrz) $vrz_turn

# the cds's lines straight up into the upper band on metal3, col from the strip's top edge
foreach net {vdd vss reset cf1 cf2 cf4} {
    set x [port_x cds.$net]
    bus m3 $x [port_y cds.$net] $upper($net)
    stack 2 3 $x $upper($net)
}
on_bus cds.col $track(col)
on_bus column_source.col $track(col)
bus m4 $track(col) [port_y cds.col] $strip_top

# rz_bias: vss from the band below it, vdd over to the upper cells' bus, vrz over to its own bus
on_bus rz_bias.vss $track(vss_rz)
bus m4 $track(vss_rz) [port_y rz_bias.vss] $upper(vss)
stack 2 4 $track(vss_rz) $upper(vss)
stack 3 4 [port_x rz_bias.vdd] [port_y rz_bias.vdd]
rect m4 [port_x rz_bias.vdd] [expr {[port_y rz_bias.vdd] - 0.25}] $track(vdd_up) [expr {[port_y rz_bias.vdd] + 0.25}]
stack 3 4 [port_x rz_bias.vrz] [port_y rz_bias.vrz]
rect m4 $track(vrz) [expr {[port_y rz_bias.vrz] - 0.25}] [port_x rz_bias.vrz] [expr {[port_y rz_bias.vrz] + 0.25}]
bus m4 $track(vrz) [port_y rz_bias.vrz] $vrz_turn

# rz_bias's vbp comes in on metal2 at its left edge
lassign $port(rz_bias.vbp) x y
stack 2 3 $x $y
rect m3 $x [expr {$y - 0.25}] $track(vbp) [expr {$y + 0.25}]

# vbp from the bias down to the ota, vbn between the bias and the column source
on_bus ota.vbp $track(vbp)
stack 3 4 $track(vbp) [port_y rz_bias.vbp]
on_bus gm_bias.vbp $track(vbp)
on_bus column_source.vbp $track(vbp)
bus m4 $track(vbp) [port_y ota.vbp] [port_y column_source.vbp]
on_bus gm_bias.vbn $track(vbn)
on_bus column_source.vbn $track(vbn)
bus m4 $track(vbn) [port_y gm_bias.vbn] [port_y column_source.vbn]

# supplies of the upper cells
foreach {net name} {vdd vdd_up vss vss_up} {
    stack 2 4 $track($name) $upper($net)
    on_bus gm_bias.$net $track($name)
    on_bus column_source.$net $track($name)
    bus m4 $track($name) $upper($net) [port_y column_source.$net]
}

# straps that join the two bands' supply lines over the cds
foreach net {vdd vss} {
    stack 2 7 $strap($net) $lower($net)
    stack 2 7 $strap($net) $upper($net)
    rect m7 [expr {$strap($net) - 1.0}] $lower($net) [expr {$strap($net) + 1.0}] $upper($net)
}

# ports of the strip with its loop open between the ota and the cds
foreach net {vdd vss reset cf1 cf2 cf4} {
    set y $band1($net)
    pin $net m2 0 $y 0.5 [expr {$y + ($net in {vdd vss} ? $vdd_width : $signal_width)}]
}
pin vref m2 0 $band2(vref) 0.5 [expr {$band2(vref) + $signal_width}]
pin col m4 [expr {$track(col) - 0.25}] [expr {$strip_top - 0.5}] [expr {$track(col) + 0.25}] $strip_top
pin x m4 [expr {$track(x) - 0.25}] $lower(vss) [expr {$track(x) + 0.25}] [expr {$lower(vss) + 0.5}]
pin ota_out m4 [expr {$track(out) - 0.25}] [expr {$joint - 1.3}] [expr {$track(out) + 0.25}] [expr {$joint - 0.8}]
pin out m4 [expr {$track(out) - 0.25}] [expr {$joint + 0.8}] [expr {$track(out) + 0.25}] [expr {$joint + 1.3}]
gds write build/layout/armreadout_core.gds

# the complete strip: the core with its output joined
cellname create armreadout
load armreadout
box values 0 0 0 0
getcell armreadout_core child 0 0 parent 0 0
rect m4 [expr {$track(out) - 0.25}] [expr {$joint - 0.8}] [expr {$track(out) + 0.25}] [expr {$joint + 0.8}]
pin out m4 [expr {$track(out) - 0.25}] [expr {$joint - 0.3}] [expr {$track(out) + 0.25}] [expr {$joint + 0.3}]
foreach net {vdd vss reset cf1 cf2 cf4} {
    set y $band1($net)
    pin $net m2 0 $y 0.5 [expr {$y + ($net in {vdd vss} ? $vdd_width : $signal_width)}]
}
pin vref m2 0 $band2(vref) 0.5 [expr {$band2(vref) + $signal_width}]
pin col m4 [expr {$track(col) - 0.25}] [expr {$strip_top - 0.5}] [expr {$track(col) + 0.25}] $strip_top
gds write build/layout/armreadout.gds

# two strips abutted at the pitch, for the neighbour's crosstalk
cellname create armreadout_pair
load armreadout_pair
box values 0 0 0 0
getcell armreadout child 0 0 parent 0 0
getcell armreadout child 0 0 parent 20um 0
foreach net {vdd vss reset cf1 cf2 cf4} {
    set y $band1($net)
    pin $net m2 19.75 $y 20.25 [expr {$y + ($net in {vdd vss} ? $vdd_width : $signal_width)}]
}
pin vref m2 19.75 $band2(vref) 20.25 [expr {$band2(vref) + $signal_width}]
foreach {side offset} {a 0 b 20} {
    set x [expr {$track(col) + $offset}]
    pin col_$side m4 [expr {$x - 0.25}] [expr {$strip_top - 0.5}] [expr {$x + 0.25}] $strip_top
    set x [expr {$track(out) + $offset}]
    pin out_$side m4 [expr {$x - 0.25}] [expr {$joint - 0.3}] [expr {$x + 0.25}] [expr {$joint + 0.3}]
}
gds write build/layout/armreadout_pair.gds

# the floor plan, for the datasheet
foreach leaf {ota cds rz_bias gm_bias column_source} {
    lassign [extent $leaf] - low - high
    puts [format "cell %s: %.2f to %.2f um" $leaf [expr {$leaf_y($leaf) + $low}] [expr {$leaf_y($leaf) + $high}]]
}
foreach net {vdd vss vref} {
    puts [format "lower line %s: %.2f um" $net $lower($net)]
}
foreach net {cf4 cf2 cf1 reset vss vdd} {
    puts [format "upper line %s: %.2f um" $net $upper($net)]
}
puts [format "strip: %.2f x %.2f um" 20.0 $strip_top]
quit -noprompt
