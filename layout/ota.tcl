units microns
snap internal
drc off
load ota
box values 0 0 0 0

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc tag {net layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $net c $layer
    port make
}

# one cut with 0.05 um of both metals around it
proc via {n x y} {
    rect via$n [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

# A device in its own guard ring, turned so that its fingers stack up the strip with strip 0 at
# the bottom and the gate contacts on the left. The ring's lower edge lies at y, and its upper
# edge is returned. The generator shifts the diffusion 0.095 um to the right, away from the
# contacts, and the ring is moved out on both sides to keep pSD clear of the gates.
proc device {name kind x y w l nf args} {
    global devices
    box values 0 0 0 0
    magic::gencell sg13g2::$kind $name w $w l $l nf $nf guard 1 topc 1 botc 0 set_y_to_guard 0.7 conn_gates 0 doports 0 {*}$args
    set cell [instance list celldef $name]
    lassign [cellname property $cell FIXED_BBOX] x1 y1 x2 y2
    select cell $name
    delete
    set cy [expr {$y + $x2 + 0.15}]
    box values 0 0 0 0
    getcell $cell 270 child 0 0 parent ${x}um ${cy}um
    identify $name
    set devices($name) [list $x $cy $w $l $nf $y2 $x2]
    return [expr {$cy + $x2 + 0.15}]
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

proc ring {name side} {
    lassign $::devices($name) x cy w l nf rx ry
    return [list [expr {$x + $side * $rx}] [expr {$cy + $side * $ry}]]
}

# source and drain strips out to the right in metal2, with via2 to the column at x
proc taps {name strips x} {
    set x1 [expr {[diffusion $name 1] - 0.1}]
    foreach i $strips {
        set y [strip $name $i]
        rect m2 $x1 [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
        via 2 $x $y
    }
}

# gate contacts of the listed fingers to the column at x, out to the left in metal2
proc gates {name fingers x} {
    set p [pad $name]
    foreach j $fingers {
        set y [gate $name $j]
        if {$x < $p} {
            rect m2 [expr {$x - 0.145}] [expr {$y - 0.15}] $p [expr {$y + 0.15}]
        }
        via 2 $x $y
    }
}

# dummy gate joined to the outer strip beside it
proc dummy {name j i} {
    lassign $::devices($name) x cy w l
    set p [pad $name]
    set g [gate $name $j]
    set y [strip $name $i]
    set half [expr {($l - 0.22) / 2.0}]
    rect m2 [expr {$p - 0.145}] [expr {min($y - 0.1, $g - $half)}] [expr {$p + 0.145}] [expr {max($y + 0.1, $g + $half)}]
    rect m2 [expr {$p - 0.145}] [expr {$y - 0.1}] [expr {[diffusion $name -1] + 0.2}] [expr {$y + 0.1}]
}

# outer strip joined to the guard ring below (-1) or above (1) in metal1
proc tie_ring {name i side} {
    set y [strip $name $i]
    set ring [lindex [ring $name $side] 1]
    set x [expr {([diffusion $name -1] + [diffusion $name 1]) / 2.0}]
    rect m1 [expr {$x - 0.5}] [expr {min($y, $ring - 0.08)}] [expr {$x + 0.5}] [expr {max($y, $ring + 0.08)}]
}

# right side of the guard ring up to the column at x
proc ring_tap {name y x} {
    set r [lindex [ring $name 1] 0]
    rect m1 [expr {$r - 0.15}] [expr {$y - 0.25}] [expr {$r + 0.15}] [expr {$y + 0.25}]
    via 1 $r $y
    rect m2 $r [expr {$y - 0.15}] [expr {$x + 0.145}] [expr {$y + 0.15}]
    via 2 $x $y
}

proc column {x y1 y2} {
    rect m3 [expr {$x - 0.25}] [expr {$y1 - 0.25}] [expr {$x + 0.25}] [expr {$y2 + 0.25}]
}

proc jumper {x1 x2 y} {
    via 3 $x1 $y
    via 3 $x2 $y
    rect m4 [expr {$x1 - 0.25}] [expr {$y - 0.25}] [expr {$x2 + 0.25}] [expr {$y + 0.25}]
}

# A straight rhigh standing up the strip from (x, y), with no ring and metal2 pads on both ends.
# The generator puts the origin at the centre of the body and its two 0.43 um heads. The centre
# line and the heights of the two pads are returned.
proc resistor {name x y w l} {
    box values 0 0 0 0
    magic::gencell sg13g2::rhigh $name w $w l $l bar 0 guard 0 doports 0
    set cell [instance list celldef $name]
    select cell $name
    delete
    set cx [expr {$x + $w / 2.0}]
    set cy [expr {$y + $l / 2.0 + 0.43}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${cx}um ${cy}um
    identify $name
    return [list $cx [expr {$y + 0.19}] [expr {$y + $l + 0.67}]]
}

proc every {from to {step 2}} {
    set list {}
    for {set i $from} {$i <= $to} {incr i $step} {lappend list $i}
    return $list
}

# device centre and column positions. the rail column is vdd over m5 and m7 and vss from the
# mirror down, and the tail column turns into miller below m6.
set cx 7.0
set rail_x 13.8
set tail_x 14.8
set n1_x 15.8
set mirror_x 16.8
set out_x 17.8
set vbp_x 1.875
set inp_x 3.1
set inn_x 4.0

# miller capacitor, 1.5 pF, bottom plate on out. one tall plate keeps metal5 under the 30 um slit width.
set cap_w 18.0
set cap_l 55.47
box values 0 0 0 0
magic::gencell sg13g2::cap_cmim cc w $cap_w l $cap_l wmax $cap_w lmax $cap_l doports 0
set plate_top [expr {$cap_l + 1.2}]

# top plate down from the miller column, clear of the wide bottom plate
set landing [list [expr {$tail_x - 1.1}] [expr {$plate_top + 0.8}] [expr {$tail_x + 1.1}] [expr {$plate_top + 3.0}]]
lassign $landing x1 y1 x2 y2
foreach metal {m3 m4 m5 m6} {rect $metal $x1 $y1 $x2 $y2}
rect via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
rect via4 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
rect via5 [expr {$x1 + 0.6}] [expr {$y1 + 0.6}] [expr {$x2 - 0.6}] [expr {$y2 - 0.6}]
rect m6 $x1 [expr {$cap_l - 2.0}] $x2 $y2
set landing_y [expr {($y1 + $y2) / 2.0}]

# bottom plate up to the out column
set out_low [expr {$plate_top + 2.5}]
rect m5 [expr {$out_x - 0.3}] [expr {$plate_top - 1.0}] [expr {$out_x + 0.3}] [expr {$out_low + 0.3}]
rect m4 [expr {$out_x - 0.3}] [expr {$out_low - 0.3}] [expr {$out_x + 0.3}] [expr {$out_low + 0.3}]
via 4 $out_x $out_low
via 3 $out_x $out_low

# rzp across mz, one straight piece up the free left edge from the landing to the mirror
lassign [resistor rzp 0.6 [expr {$y1 + 0.5}] 0.5 38.6] rzp_x rzp_low rzp_high
rect m2 [expr {$rzp_x - 0.18}] [expr {$rzp_low - 0.1}] [expr {$tail_x + 0.145}] [expr {$rzp_low + 0.1}]
via 2 $tail_x $rzp_low
rect m2 [expr {$rzp_x - 0.25}] [expr {$rzp_high - 0.25}] [expr {$rzp_x + 0.25}] [expr {$rzp_high + 0.25}]
via 2 $rzp_x $rzp_high
column $rzp_x $rzp_high $rzp_high

# nulling device: dummy, six mz fingers, dummy. both dummies sit on miller, where lvs drops them.
# the contacts of the 0.3 um strips alone are under the metal1 area rule, so each strip's metal1
# is drawn on to the right.
set top [device mz sg13_hv_nmos $cx [expr {$y2 + 1.0}] 0.3 1 8]
foreach i [every 0 8 1] {
    set y [strip mz $i]
    rect m1 [expr {[diffusion mz -1] + 0.045}] [expr {$y - 0.15}] [expr {[diffusion mz 1] + 0.3}] [expr {$y + 0.15}]
}
taps mz {0 1 3 5 7 8} $tail_x
taps mz {2 4 6} $n1_x
gates mz [every 1 6 1] [pad mz]
dummy mz 0 0
dummy mz 7 8
ring_tap mz [gate mz 0] $rail_x
set miller_top [strip mz 8]
set vss_low [gate mz 0]
set n1_low [strip mz 2]
set vrz_y [list [gate mz 1] [gate mz 6]]

# second stage: dummy, seven m6 fingers, dummy
set top [device m6 sg13_hv_nmos $cx [expr {$top + 1.5}] 3 1 9]
taps m6 {1 3 5 7} $rail_x
taps m6 {2 4 6 8 9} $out_x
gates m6 [every 1 7 1] [pad m6]
dummy m6 0 0
dummy m6 8 9
tie_ring m6 0 -1
column [pad m6] [gate m6 1] [gate m6 7]
jumper [pad m6] $n1_x [gate m6 4]

# mirror: dummy, m3, m4 m4, m3, dummy. the dummies sit on mirror, where lvs drops them.
set top [device mirror sg13_hv_nmos $cx [expr {$top + 1.5}] 5 4 6]
taps mirror {0 1 5 6} $mirror_x
taps mirror {2 4} $rail_x
taps mirror {3} $n1_x
gates mirror [every 0 5 1] [pad mirror]
dummy mirror 0 0
dummy mirror 5 6
ring_tap mirror [gate mirror 0] $rail_x
column [pad mirror] [gate mirror 0] [gate mirror 5]
set vss_top [strip mirror 4]
set mirror_low [strip mirror 0]

# input pair: dummy, m1 m1 m2 m2 m2 m2 m1 m1, m1 m1 m2 m2 m2 m2 m1 m1, dummy. the ring is the
# pair's own well, tied to tail.
set top [device pair sg13_hv_pmos $cx [expr {$top + 1.5}] 4 1 18]
taps pair [concat 0 [every 1 17] 18] $tail_x
taps pair {2 8 10 16} $mirror_x
taps pair {4 6 12 14} $n1_x
gates pair {1 2 7 8 9 10 15 16} $inn_x
gates pair {3 4 5 6 11 12 13 14} $inp_x
dummy pair 0 0
dummy pair 17 18
tie_ring pair 0 -1
tie_ring pair 18 1
column $inn_x [gate pair 1] [gate pair 16]
column $inp_x [gate pair 3] [gate pair 14]
set tail_low [strip pair 0]
set mirror_top [strip pair 16]
set n1_top [strip pair 14]

# tail, five 7.5 um fingers. the pair's well and this one's are on different nets, hence the gap.
set top [device m5 sg13_hv_pmos $cx [expr {$top + 3.2}] 7.5 1 5]
taps m5 {0 2 4} $rail_x
taps m5 {1 3 5} $tail_x
gates m5 [every 0 4 1] $vbp_x
tie_ring m5 0 -1
set vdd_low [strip m5 0]
set tail_top [strip m5 5]
set vbp_low [gate m5 0]

# load, seven 5 um fingers
set top [device m7 sg13_hv_pmos $cx [expr {$top + 2.0}] 5 1 7]
taps m7 {0 2 4 6} $rail_x
taps m7 {1 3 5 7} $out_x
gates m7 [every 0 6 1] $vbp_x
tie_ring m7 0 -1
set vdd_top [strip m7 6]
set out_top [strip m7 7]
set vbp_top [gate m7 6]

# columns
column $rail_x $vss_low $vss_top
column $rail_x $vdd_low $vdd_top
column $tail_x $landing_y $miller_top
column $tail_x $tail_low $tail_top
column $n1_x $n1_low $n1_top
column $mirror_x $mirror_low $mirror_top
column $out_x $out_low $out_top
column $vbp_x $vbp_low $vbp_top
column [pad mz] {*}$vrz_y
jumper $rzp_x $n1_x $rzp_high

# ports
tag vdd m3 [expr {$rail_x - 0.25}] [expr {$vdd_top - 0.25}] [expr {$rail_x + 0.25}] [expr {$vdd_top + 0.25}]
tag vss m3 [expr {$rail_x - 0.25}] [expr {$vss_top - 0.25}] [expr {$rail_x + 0.25}] [expr {$vss_top + 0.25}]
tag inp m3 [expr {$inp_x - 0.25}] [expr {[gate pair 3] - 0.25}] [expr {$inp_x + 0.25}] [expr {[gate pair 3] + 0.25}]
tag inn m3 [expr {$inn_x - 0.25}] [expr {[gate pair 1] - 0.25}] [expr {$inn_x + 0.25}] [expr {[gate pair 1] + 0.25}]
tag out m3 [expr {$out_x - 0.25}] [expr {$out_top - 0.25}] [expr {$out_x + 0.25}] [expr {$out_top + 0.25}]
tag vbp m3 [expr {$vbp_x - 0.25}] [expr {$vbp_top - 0.25}] [expr {$vbp_x + 0.25}] [expr {$vbp_top + 0.25}]
tag vrz m3 [expr {[pad mz] - 0.25}] [expr {[gate mz 1] - 0.25}] [expr {[pad mz] + 0.25}] [expr {[gate mz 1] + 0.25}]

gds write build/layout/ota.gds
quit -noprompt
