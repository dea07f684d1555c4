# a script that stops early must leave no GDS behind, so the old one goes first
set gds build/layout/rz_bias.gds
file delete $gds

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# via1 with its metal1 and metal2 pads, centred on x y
proc via {x y} {
    rect via1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# One finger between two dummies at the generator's finger pitch, so that the middle finger has
# the neighbours of an inner finger of a multi-finger device. Poly runs vertically, with the gate
# contacts on top. The diffusion starts at y, and the contact row is returned.
proc finger {name type w y} {
    magic::gencell sg13g2::$type $name w $w l 1.0 nf 3 topc 1 botc 0 viagate 0

    # place again by the cell's origin, which lies 0.095 um below the middle of the diffusion
    set cell [instance list celldef $name]
    select cell $name
    delete
    box values 0 0 0 0
    getcell $cell child 0 0 parent 0um [expr {$y + 0.5 * $w + 0.095}]um
    identify $name

    # each dummy's gate joins the plate over its source and drain, so it is shorted
    set row [expr {$y + $w + 0.22}]
    via -1.38 $row
    via 1.38 $row
    return $row
}

# metal2 over the outer diffusion, the dummy and the inner diffusion of one side
proc plate {side y1 y2} {
    if {$side eq "left"} {
        rect metal2 -2.17 $y1 -0.59 $y2
    } else {
        rect metal2 0.59 $y1 2.17 $y2
    }
}

drc off
load rz_bias
box values 0 0 0 0

# substrate tie row, vss
rect hvpsd -3.0 0.0 3.0 0.6
rect hvpsc -2.85 0.15 2.85 0.45
rect metal1 -3.0 0.0 3.0 0.6
via 1.38 0.3

# m6r: drain and gate on the left, source on the right
set m6r 1.6
set row [finger m6r sg13_hv_nmos 4.0 $m6r]
via 0 $row
rect metal2 -0.59 [expr {$row - 0.145}] 0.145 [expr {$row + 0.145}]
plate right 0.15 [expr {$row + 0.145}]

# mzr: source on the left, drain and gate on the right
set mzr 7.2
set row [finger mzr sg13_hv_nmos 0.3 $mzr]
via 0 $row
rect metal2 -0.145 [expr {$row - 0.145}] 0.59 [expr {$row + 0.145}]
plate left [expr {$m6r + 0.03}] [expr {$row + 0.145}]

# the 0.3 um contact strips alone are under the metal1 area rule
foreach x {-2.07 -0.69 0.69 2.07} {
    rect metal1 [expr {$x - 0.15}] [expr {$mzr - 0.25}] [expr {$x + 0.15}] [expr {$mzr + 0.255}]
}

# mp: source on the left, drain on the right, gate up to vbp
set mp 10.0
set row [finger mp sg13_hv_pmos 10.0 $mp]
via 0 $row
plate left [expr {$mp + 0.03}] 21.6
plate right [expr {$mzr + 0.03}] [expr {$row + 0.145}]
rect metal2 -0.145 $row 0.145 23.0

# well tie row above mp, vdd
rect nwell -3.2 9.38 3.2 22.3
rect hvnsd -2.5 21.0 2.5 21.6
rect hvnsc -2.35 21.15 2.35 21.45
rect metal1 -2.5 21.0 2.5 21.6
via -1.38 21.3

# ports on the top cell's own metal
pin vss metal1 -3.0 0.0 3.0 0.6
pin vdd metal1 -2.5 21.0 2.5 21.6
pin vbp metal2 -0.145 22.6 0.145 23.0
pin vrz metal2 0.59 8.4 2.17 9.0

gds write $gds
quit -noprompt
