units microns
snap internal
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

# one device row: the generator's cell with its own guard ring, its ring's lower left corner at (x, y).
# its gate straps (conn_gates) come too close to the strips in metal2, so gates are joined in metal3.
proc row {name kind x y w l nf args} {
    global rows
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$kind $name w $w l $l nf $nf guard 1 conn_gates 0 doports 0 {*}$args
    lassign [cellname property [instance list celldef $name] FIXED_BBOX] x1 y1 x2 y2
    set rows($name) [list [expr {$x - $x1}] [expr {$y - $y1}] $w [expr {$l + 0.38}] $nf $x2]
}

proc centre {name} {
    return [lrange $::rows($name) 0 1]
}

proc strip {name i} {
    lassign $::rows($name) cx cy w pitch nf
    return [expr {$cx + ($i - $nf / 2.0) * $pitch}]
}

proc gate {name j} {
    return [expr {[strip $name $j] + [lindex $::rows($name) 3] / 2.0}]
}

proc ring_side {name side} {
    lassign $::rows($name) cx cy w pitch nf hx
    return [expr {$cx + $side * $hx}]
}

# a cut with both its metals drawn 0.05 um wider
proc via {n x1 y1 x2 y2} {
    foreach metal [list m$n m[expr {$n + 1}]] {
        rect $metal [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    }
    rect via$n $x1 $y1 $x2 $y2
}

# metal3 bus over the diffusion, with via2 down to the listed source and drain strips
proc bus {name dy strips x1 x2} {
    set y [expr {[lindex [centre $name] 1] + $dy}]
    foreach i $strips {
        set x [strip $name $i]
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] [expr {$y + 0.2}]
    }
    rect m3 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    return $y
}

# metal3 track on the gate contacts of the listed fingers, above (1) or below (-1) the row
proc gates {name side fingers x1 x2} {
    lassign $::rows($name) cx cy w
    set y [expr {$cy + $side * ($w / 2.0 + 0.22)}]
    foreach j $fingers {
        set x [gate $name $j]
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    }
    rect m3 $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
    return $y
}

# outer strip joined to the guard ring in metal1
proc tie_ring {name i side} {
    set cy [lindex [centre $name] 1]
    set x [strip $name $i]
    set ring [ring_side $name $side]
    rect m1 [expr {min($x, $ring)}] [expr {$cy - 0.5}] [expr {max($x, $ring)}] [expr {$cy + 0.5}]
}

# guard ring brought up to metal3 on its left side
proc ring_up {name y} {
    set x [ring_side $name -1]
    rect m1 [expr {$x - 1.0}] [expr {$y - 0.3}] [expr {$x + 0.08}] [expr {$y + 0.3}]
    via 1 [expr {$x - 0.9}] [expr {$y - 0.2}] [expr {$x - 0.5}] [expr {$y + 0.2}]
    via 2 [expr {$x - 0.9}] [expr {$y - 0.2}] [expr {$x - 0.5}] [expr {$y + 0.2}]
}

# dummy gate tied to the strip beside it, in metal1 over the top gate contact
proc dummy {name j i} {
    lassign $::rows($name) cx cy w
    set x [strip $name $i]
    set g [gate $name $j]
    set top [expr {$cy + $w / 2.0 + 0.325}]
    rect m1 [expr {$x - 0.15}] [expr {$cy + $w / 2.0 - 0.5}] [expr {$x + 0.15}] $top
    rect m1 [expr {min($x - 0.15, $g - 0.44)}] [expr {$top - 0.21}] [expr {max($x + 0.15, $g + 0.44)}] $top
}

proc trunk {x y1 y2} {
    rect m4 [expr {$x - 0.3}] [expr {$y1 - 0.25}] [expr {$x + 0.3}] [expr {$y2 + 0.25}]
}

proc drop {x y} {
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.25}] [expr {$x + 0.3}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc every {from to {step 2}} {
    set list {}
    for {set i $from} {$i <= $to} {incr i $step} {lappend list $i}
    return $list
}

# trunks and rows
set tail_x 2.0
set mirror_x 3.5
set n1_x 5.0
set vss_x 6.5
set out_x 38.3
set left 9.0
set cap_x 45.5

row mp sg13_hv_pmos $left 33.61 10 1 14
row pair sg13_hv_pmos $left 21.91 6 1 10
row mirror sg13_hv_nmos $left 13.41 4 4 6
row m6 sg13_hv_nmos $left 6.41 4 1 10
# gate contacts on top only, so that the source and drain pads of the 0.3 um fingers can grow
# downwards, and the ring moved out to keep pSD clear of the gates
row mz sg13_hv_nmos $left 1.875 0.3 1 22 botc 0 set_y_to_guard 0.7

# m5 (fingers 0 to 3) and m7 (4 to 13) share the vdd strips
set vdd_y [bus mp 3.0 [every 0 14] 0 [expr {[strip mp 14] + 0.3}]]
set tail_top [bus mp 0 {1 3} [expr {$tail_x - 0.3}] [expr {[strip mp 3] + 0.3}]]
set out_top [bus mp -3.0 [every 5 13] [expr {[strip mp 5] - 0.3}] [expr {$out_x + 0.3}]]
set vbp_y [gates mp 1 [every 0 13 1] 0 [expr {[gate mp 13] + 0.3}]]
tie_ring mp 0 -1
tie_ring mp 14 1

# input pair: dummy, m1 m1, m2 m2 m2 m2, m1 m1, dummy
set tail_bottom [bus pair 1.8 {0 1 3 5 7 9 10} [expr {$tail_x - 0.3}] [expr {[strip pair 10] + 0.3}]]
set mirror_top [bus pair 0 {2 8} [expr {$mirror_x - 0.3}] [expr {[strip pair 8] + 0.3}]]
set n1_top [bus pair -1.8 {4 6} [expr {$n1_x - 0.3}] [expr {[strip pair 6] + 0.3}]]
set inn_y [gates pair 1 {1 2 7 8} 0 [expr {[gate pair 8] + 0.3}]]
set inp_y [gates pair -1 {3 4 5 6} 0 [expr {[gate pair 6] + 0.3}]]
dummy pair 0 0
dummy pair 9 10
tie_ring pair 0 -1
tie_ring pair 10 1

# mirror: dummy, m3, m4 m4, m3, dummy. the outer strips are drains of m3, so the dummies
# are shorted on mirror, where lvs drops them, and not tied to vss
set mirror_bottom [bus mirror 1.0 {0 1 5 6} [expr {$mirror_x - 0.3}] [expr {[strip mirror 6] + 0.3}]]
set vss_top [bus mirror 0 {2 4} [expr {$vss_x - 0.3}] [expr {[strip mirror 4] + 0.3}]]
set n1_mirror [bus mirror -1.0 {3} [expr {$n1_x - 0.3}] [expr {[strip mirror 3] + 0.3}]]
set mirror_gate [gates mirror 1 [every 0 5 1] [expr {$mirror_x - 0.3}] [expr {[gate mirror 5] + 0.3}]]
ring_up mirror $vss_top

# second stage
set vss_m6 [bus m6 0.8 [every 0 10] [expr {$vss_x - 0.3}] [expr {[strip m6 10] + 0.3}]]
set out_bottom [bus m6 -0.8 [every 1 9] [expr {[strip m6 1] - 0.3}] [expr {$out_x + 0.3}]]
set m6_gate [gates m6 1 [every 0 9 1] [expr {$n1_x - 0.3}] [expr {[gate m6 9] + 0.3}]]
tie_ring m6 0 -1
tie_ring m6 10 1

# nulling device: the 0.3 um fingers leave no room for a bus over the diffusion, so each
# strip has a metal3 stub (miller up, n1 down) and the gates are joined in metal2
lassign [centre mz] mz_x mz_y
set miller_y [expr {$mz_y + 1.6}]
set n1_mz [expr {$mz_y - 1.6}]
foreach i [every 0 22 1] {
    set x [strip mz $i]
    rect m1 [expr {$x - 0.15}] [expr {$mz_y - 0.38}] [expr {$x + 0.15}] [expr {$mz_y + 0.01}]
    rect m2 [expr {$x - 0.1}] [expr {$mz_y - 0.7}] [expr {$x + 0.1}] [expr {$mz_y + 0.05}]
    rect via2 [expr {$x - 0.1}] [expr {$mz_y - 0.65}] [expr {$x + 0.1}] [expr {$mz_y - 0.35}]
    if {$i % 2 == 0} {
        rect m3 [expr {$x - 0.1}] [expr {$mz_y - 0.7}] [expr {$x + 0.1}] [expr {$miller_y + 0.25}]
    } else {
        rect m3 [expr {$x - 0.1}] [expr {$n1_mz - 0.25}] [expr {$x + 0.1}] [expr {$mz_y - 0.3}]
    }
}
rect m3 [expr {[strip mz 0] - 0.1}] [expr {$miller_y - 0.25}] 43.7 [expr {$miller_y + 0.25}]
rect m3 [expr {$n1_x - 0.3}] [expr {$n1_mz - 0.25}] [expr {[strip mz 21] + 0.1}] [expr {$n1_mz + 0.25}]
set vrz_y [expr {$mz_y + 0.575}]
rect m2 0 [expr {$vrz_y - 0.225}] [expr {[gate mz 21] + 0.39}] [expr {$vrz_y + 0.225}]
set vss_mz [expr {$mz_y - 0.35}]
ring_up mz $vss_mz
rect m3 [expr {$vss_x - 0.3}] [expr {$vss_mz - 0.25}] [expr {$left - 0.45}] [expr {$vss_mz + 0.25}]

# left trunks
trunk $tail_x $tail_bottom $tail_top
drop $tail_x $tail_bottom
drop $tail_x $tail_top
trunk $mirror_x $mirror_bottom $mirror_top
foreach y [list $mirror_bottom $mirror_gate $mirror_top] {drop $mirror_x $y}
trunk $n1_x $n1_mz $n1_top
foreach y [list $n1_mz $m6_gate $n1_mirror $n1_top] {drop $n1_x $y}
trunk $vss_x $vss_mz $vss_top
foreach y [list $vss_mz $vss_m6 $vss_top] {drop $vss_x $y}

# miller capacitor, bottom plate on out. the generator stops at 30 um, the metal slit limit,
# but the kit's deck asks for no slits on a mim
box values ${cap_x}um 0um ${cap_x}um 0um
magic::gencell sg13g2::cap_cmim cc w 36.5 l 36.5 wmax 36.5 lmax 36.5 doports 0

# out trunk to the bottom plate
trunk $out_x $out_bottom $out_top
drop $out_x $out_bottom
drop $out_x $out_top
rect m5 [expr {$out_x - 0.3}] 19.5 [expr {$cap_x + 0.5}] 20.5
rect via4 [expr {$out_x - 0.2}] 19.6 [expr {$out_x + 0.2}] 20.4

# top plate down to the miller bus
set landing [list 41.5 [expr {$miller_y - 1.1}] 43.7 [expr {$miller_y + 1.1}]]
lassign $landing x1 y1 x2 y2
foreach metal {m3 m4 m5 m6} {rect $metal $x1 $y1 $x2 $y2}
rect via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
rect via4 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
rect via5 [expr {$x1 + 0.6}] [expr {$y1 + 0.6}] [expr {$x2 - 0.6}] [expr {$y2 - 0.6}]
rect m6 $x1 $y1 [expr {$cap_x + 2.0}] $y2

# ports
tag vdd m3 0 [expr {$vdd_y - 0.25}] 1.0 [expr {$vdd_y + 0.25}]
tag vbp m3 0 [expr {$vbp_y - 0.145}] 1.0 [expr {$vbp_y + 0.145}]
tag inn m3 0 [expr {$inn_y - 0.145}] 1.0 [expr {$inn_y + 0.145}]
tag inp m3 0 [expr {$inp_y - 0.145}] 1.0 [expr {$inp_y + 0.145}]
tag vrz m2 0 [expr {$vrz_y - 0.225}] 1.0 [expr {$vrz_y + 0.225}]
tag vss m4 [expr {$vss_x - 0.3}] 5.0 [expr {$vss_x + 0.3}] 6.0
tag out m4 [expr {$out_x - 0.3}] 25.0 [expr {$out_x + 0.3}] 26.0

gds write build/layout/ota.gds
quit -noprompt
