# a script that stops early must leave no GDS behind, so the old one goes first
set gds build/layout/cds.gds
file delete $gds

units microns
snap internal
drc off
load cds
box values 0 0 0 0

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc clear {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    erase $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# one cut with 0.05 um of both metals around it
proc via {n x y} {
    square via$n $x $y 0.145
}

# cuts from metal n1 up to metal n2, with pads on the metals between
proc stack {x y n1 n2} {
    for {set n $n1} {$n < $n2} {incr n} {
        via $n $x $y
        if {$n > $n1} {
            square m$n $x $y 0.2
        }
    }
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

proc hwire {layer x1 x2 y {w 0.3}} {
    if {$x1 == $x2} return
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $w / 2.0}] [expr {max($x1, $x2)}] [expr {$y + $w / 2.0}]
}

proc vwire {layer x y1 y2 {w 0.3}} {
    if {$y1 == $y2} return
    rect $layer [expr {$x - $w / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $w / 2.0}] [expr {max($y1, $y2)}]
}

# One finger, gate upright with its contact on top (or at the bottom), the left strip at
# x - 0.415 and the right strip at x + 0.415. The generator moves the diffusion 0.095 um away
# from the contact, so the origin goes that far the other way from the centre y asked for.
proc mos {name kind w x y {cover 100} {contact top}} {
    global devices
    if {$contact eq "top"} {
        set ends {topc 1 botc 0}
        set shift 0.095
    } else {
        set ends {topc 0 botc 1}
        set shift -0.095
    }
    box values 0 0 0 0
    magic::gencell sg13g2::$kind $name w $w l 0.45 nf 1 guard 0 {*}$ends conn_gates 0 doports 0 diffcov $cover viasrc 0 viadrn 0 viagate 0
    set cell [instance list celldef $name]
    select cell $name
    delete
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um [expr {$y + $shift}]um
    identify $name
    set devices($name) [list $x $y $w $contact]
}

proc left {name} {return [expr {[lindex $::devices($name) 0] - 0.415}]}
proc right {name} {return [expr {[lindex $::devices($name) 0] + 0.415}]}
proc mid {name} {return [lindex $::devices($name) 1]}

# a point where a gate net meets its metal3 track, which is drawn over all of them
proc on_track {net y} {
    stack $::track($net) $y 1 3
    lappend ::reach($net) $y
}

# Gate contact out to its track in metal1. The wire of a 0.3 um device is held 0.67 um off
# its centre, clear of the metal2 on its strips.
proc gate_to {name net} {
    lassign $::devices($name) c y w contact
    if {$contact eq "top"} {
        set g [expr {$y + $w / 2.0 + 0.22}]
        set wire [expr {max($g, $y + 0.67)}]
        set end [expr {$wire + 0.1}]
    } else {
        set g [expr {$y - $w / 2.0 - 0.22}]
        set wire [expr {min($g, $y - 0.67)}]
        set end [expr {$wire - 0.1}]
    }
    vwire m1 $c $g $end 0.41
    hwire m1 [expr {$c - 0.205}] [expr {$::track($net) + 0.145}] $wire 0.2
    on_track $net $wire
}

# Strip on one side (-1 left, 1 right) out in metal1 to x at height y, where a via1 goes up.
# Level with the strip, the wire is no taller than the contact of a 0.3 um strip, to keep the
# metal1 that faces across the gate short.
proc strip_to {name side x {y {}}} {
    if {$side < 0} {set s [left $name]} else {set s [right $name]}
    set m [mid $name]
    if {$y eq ""} {set y $m}
    vwire m1 $s $m $y 0.26
    if {$y == $m} {hwire m1 $s $x $y 0.16} else {hwire m1 [expr {$s - 0.13}] $x $y 0.29}
    square m1 $x $y 0.145
    via 1 $x $y
    square m2 $x $y 0.2
}

proc substrate_tie {x1 y1 x2 y2} {
    rect hvpsd $x1 $y1 $x2 $y2
    rect hvpsc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    rect m1 $x1 $y1 $x2 $y2
}

proc well_tie {x1 y1 x2 y2} {
    rect hvnsd $x1 $y1 $x2 $y2
    rect hvnsc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    rect m1 $x1 $y1 $x2 $y2
}

# 125 fF units at an 11.2 um pitch, with room in each gap for a bottom plate tab
set pitch 11.2
set side 9.075
set mim_left 9.925
set mim_right [expr {$mim_left + $side}]
set plate_left [expr {$mim_left - 0.6}]
set plate_right [expr {$mim_right + 0.6}]
set plane_right [expr {$plate_left - 0.6}]
set base 1.6
set units 18
set column_top [expr {$base + ($units - 1) * $pitch + $side + 0.6}]
set height [expr {$column_top + 1.5}]

# net columns
set x_spine 1.55
set bank_drop 8.0
set col_x 16.8
set out_x 18.2
array set spine {bank4 11.4 bank2 12.5 bank1 13.6}
set shields {11.95 13.05}
set cover_right 16.2
set wall 0.525

# vss plane over the left part, under the top plate leads
rect m5 0.4 [expr {$base - 0.6}] $plane_right $column_top

# The order is common-centroid for gains 4, 2 and 1 and puts Cf0 beside the centre, so that one
# unit against eight (gain 8) and eight against eight (gain 1) both match. A dummy at each end
# gives the end units the neighbours of the inner ones. Both of its plates are on vss.
set order {D S F4 F4 S S F2 F0 S S F1 F2 S S F4 F4 S D}
array set plate_net {D vss S col F0 out F1 out F2 out F4 out}
array set top_net {D vss S x F0 x F1 bank1 F2 bank2 F4 bank4}

# Each top plate is contacted at one corner only. The generator covers the whole plate with
# TopMetal1, whose fringe onto the out bottom plate of Cf0 alone is 0.87 fF from x to out in the
# extraction, where a corner pad and its lead give 0.14 fF. Every unit is drawn the same way so
# that the fringe adds to Cs and Cf in the same proportion. Pads sit at the ends that face a col
# or vss neighbour, so that an x pad never faces a bank pad or an out plate across a gap, and a
# bank pad never faces another section, whose coupling would add to Cf in the codes between.
set corner {top bottom top bottom top bottom bottom top top bottom bottom top top bottom top bottom top bottom}

set k 0
foreach unit $order end $corner {
    set y [expr {$base + $k * $pitch}]
    set y2 [expr {$y + $side}]
    rect m5 $plate_left [expr {$y - 0.6}] $plate_right [expr {$y2 + 0.6}]
    rect mimcap $mim_left $y $mim_right $y2
    if {$end eq "bottom"} {set pad $y} else {set pad [expr {$y2 - 1.64}]}
    set yc [expr {$pad + 0.82}]
    set net $top_net($unit)
    if {$net eq "x"} {set drop $x_spine} else {set drop $bank_drop}

    # the lead runs left to a TopVia1 over the plane, into a hole in it for x and the banks
    rect m6 [expr {$drop - 0.63}] $pad [expr {$mim_left + 1.64}] [expr {$pad + 1.64}]
    rect mimcc [expr {$mim_left + 0.25}] [expr {$pad + 0.25}] [expr {$mim_left + 1.39}] [expr {$pad + 1.39}]
    if {$net eq "x"} {
        clear m5 [expr {$drop - 0.61}] [expr {$yc - 0.61}] [expr {$drop + 0.61}] [expr {$yc + 0.61}]
        lappend x_rows $yc
    } elseif {$net ne "vss"} {
        clear m5 [expr {$drop - 0.61}] [expr {$yc - 0.61}] $plane_right [expr {$yc + 0.61}]
        lappend bank_rows($net) $yc
        lappend lead_rows [list $yc $net]
    } else {
        rect m5 $plane_right [expr {$y - 0.6}] $plate_left [expr {$y2 + 0.6}]
    }
    square via5 $drop $yc 0.31
    if {$net eq "x"} {
        square m4 $drop $yc 0.25
        via 4 $drop $yc
        via 3 $drop $yc
    } elseif {$net ne "vss"} {
        rect m4 [expr {$drop - 0.25}] [expr {$yc - 0.25}] [expr {$spine($net) + 0.25}] [expr {$yc + 0.25}]
        via 4 $drop $yc
        via 3 $spine($net) $yc
    }

    # bottom plate tab into the gap below, where via4 keeps 0.81 um from the MIM
    set pnet $plate_net($unit)
    if {$pnet ne "vss"} {
        if {$pnet eq "col"} {set tx $col_x} else {set tx $out_x}
        rect m5 [expr {$tx - 0.25}] [expr {$y - 1.1}] [expr {$tx + 0.25}] [expr {$y - 0.6}]
        via 4 $tx [expr {$y - 0.955}]
        lappend taps($pnet) [expr {$y - 0.955}]
    }
    incr k
}


# Switches beside the bottom of the column. The x-side devices stand in one column with x on
# their left strips, next to the x spine, and everything else leaves them to the right.
set xa 2.75
set xo 7.9
set out_riser 8.7
set tap_riser 9.35
set d_via 4.59
array set track {cf4 3.9 cf4_b 4.36 cf2 4.82 cf2_b 5.28 cf1 5.74 cf1_b 6.2 reset_buf 6.66 reset_b 7.12}

substrate_tie 2.0 1.2 8.6 1.8
stack 3.4 1.5 1 5

# The x-side devices have the smallest contacts the generator draws, which keeps the metal1 that
# faces x across each gate short. The 0.3 um rows of the well are 2 um apart to leave room for
# their gate wires.
mos xmn sg13_hv_nmos 4 $xa 4.6 20
mos xmd sg13_hv_nmos 2 $xa 8.6 20
mos mx4n sg13_hv_nmos 4 $xa 12.6 20
mos mx2n sg13_hv_nmos 2 $xa 16.6 20
mos mx1n sg13_hv_nmos 1 $xa 19.6 20
mos mo4n sg13_hv_nmos 0.3 $xo 12.6 20 bottom
mos mo2n sg13_hv_nmos 0.3 $xo 16.6 20 bottom
mos mo1n sg13_hv_nmos 0.3 $xo 19.6 20 bottom

rect nwell 1.3 20.75 [expr {$tap_riser + 0.9}] 29.8
well_tie 2.0 21.4 [expr {$tap_riser + 0.25}] 22.0
mos xmp sg13_hv_pmos 0.5 $xa 23.2 20 bottom
mos mx4p sg13_hv_pmos 0.3 $xa 24.6 20
mos mx2p sg13_hv_pmos 0.3 $xa 26.6 20
mos mx1p sg13_hv_pmos 0.3 $xa 28.6 20
mos mo4p sg13_hv_pmos 0.3 $xo 24.6 20 bottom
mos mo2p sg13_hv_pmos 0.3 $xo 26.6 20 bottom
mos mo1p sg13_hv_pmos 0.3 $xo 28.6 20 bottom

# x strips to the spine, and the dummy's two strips joined
foreach name {xmn xmd mx4n mx2n mx1n xmp mx4p mx2p mx1p} {
    set y [mid $name]
    hwire m1 [expr {$x_spine - 0.145}] [left $name] $y 0.16
    square m1 $x_spine $y 0.145
    stack $x_spine $y 1 3
}
rect m1 [expr {[left xmd] - 0.13}] [expr {[mid xmd] - 0.15}] [expr {[right xmd] + 0.13}] [expr {[mid xmd] + 0.15}]

# vss over the x-side devices in metal2, and beside the spine in metal3 up past the drivers, so
# that the spine and the x strips see no bank, out, cf or reset wiring
rect m2 1.96 1.0 3.4 30.0
vwire m3 2.5 1.25 50.5
rect m3 1.95 1.25 5.0 1.75
foreach y {1.5 10.2 18.0 29.7} {
    via 2 2.5 $y
}

# gates
gate_to xmn reset_buf
gate_to xmd reset_b
gate_to xmp reset_b
foreach k {4 2 1} {
    gate_to mx${k}n cf$k
    gate_to mx${k}p cf${k}_b
    gate_to mo${k}n cf${k}_b
    gate_to mo${k}p cf$k
}

# bank sections across to their spines, picking up the out-side switches on the way
foreach k {4 2 1} {
    foreach name [list mx${k}n mx${k}p] other [list mo${k}n mo${k}p] {
        set y [mid $name]
        strip_to $name 1 $d_via
        hwire m2 [expr {$d_via - 0.15}] [expr {$spine(bank$k) + 0.15}] $y
        rect m1 [expr {[left $other] - 0.145}] [expr {$y - 0.085}] [expr {[left $other] + 0.145}] [expr {$y + 0.26}]
        via 1 [left $other] [expr {$y + 0.06}]
        via 2 $spine(bank$k) $y
        lappend bank_rows(bank$k) $y
        strip_to $other 1 $out_riser [expr {$y + 0.6}]
        stack $out_riser [expr {$y + 0.6}] 2 3
    }
}

# out of the reset gate, across to the column's out spine
strip_to xmn 1 $d_via
hwire m2 [expr {$d_via - 0.15}] [expr {$out_x + 0.2}] [mid xmn]
stack $out_riser [mid xmn] 2 3
stack $out_x [mid xmn] 2 4
strip_to xmp 1 $d_via
hwire m2 [expr {$d_via - 0.15}] [expr {$out_riser + 0.2}] [mid xmp]
stack $out_riser [mid xmp] 2 3
vwire m3 $out_riser [mid xmn] [expr {[mid mx1p] + 0.6}]
vwire m3 $out_x 0.4 [mid xmn]

# vdd riser up the right side of the devices
vwire m1 $tap_riser 21.4 49.6 0.5

# Drivers above the switches, nmos on the left and pmos on the right of each row. The diffusion
# tops of a row are level, so that one metal1 bar joins the gates above an output bar.
set xn 5.0
set xp 7.7
set rows {
    m1 1 2 31.5
    m2 2 4 36.6
    m3 1 2 39.7
    mi4 1 2 42.8
    mi2 1 2 45.9
    mi1 1 2 49.0
}
substrate_tie 3.2 30.6 3.8 49.6
stack 3.35 39.4 1 5
rect nwell 6.4 29.8 [expr {$tap_riser + 0.9}] 50.0
well_tie [expr {$tap_riser - 0.25}] 29.0 [expr {$tap_riser + 0.25}] 49.3
foreach {name wn wp top} $rows {
    mos ${name}n sg13_hv_nmos $wn $xn [expr {$top - $wn / 2.0}]
    mos ${name}p sg13_hv_pmos $wp $xp [expr {$top - $wp / 2.0}]
    set row($name) $top
    hwire m1 [expr {$xn - 0.205}] [expr {$xp + 0.205}] [expr {$top + 0.22}] 0.2
    rect m1 [right ${name}n] [expr {$top - 0.65}] [left ${name}p] [expr {$top - 0.35}]
    hwire m1 3.8 [left ${name}n] [mid ${name}n]
    hwire m1 [right ${name}p] $tap_riser [mid ${name}p]
}

# reset_n up to the second buffer and reset_buf up to the third, on metal2
via 1 6.3 [expr {$row(m1) - 0.5}]
vwire m2 6.3 [expr {$row(m1) - 0.5}] [expr {$row(m2) + 0.22}]
via 1 6.3 [expr {$row(m2) + 0.22}]
via 1 5.75 [expr {$row(m2) - 0.5}]
vwire m2 5.75 [expr {$row(m2) - 0.5}] [expr {$row(m3) + 0.27}]
via 1 5.75 [expr {$row(m3) + 0.27}]
on_track reset_buf [expr {$row(m3) + 0.22}]
on_track reset_b [expr {$row(m3) - 0.5}]

# each section inverter sends its input on down one track and its output across to another
foreach k {4 2 1} {
    set top $row(mi$k)
    hwire m2 $track(cf$k) 6.845 [expr {$top + 0.22}]
    via 1 6.7 [expr {$top + 0.22}]
    via 2 $track(cf$k) [expr {$top + 0.22}]
    lappend reach(cf$k) [expr {$top + 0.22}]
    via 1 5.6 [expr {$top - 0.5}]
    hwire m2 5.6 $track(cf${k}_b) [expr {$top - 0.5}]
    via 2 $track(cf${k}_b) [expr {$top - 0.5}]
    lappend reach(cf${k}_b) [expr {$top - 0.5}]
}
foreach net [array names track] {
    set ys [lsort -real $reach($net)]
    vwire m3 $track($net) [lindex $ys 0] [lindex $ys end] 0.2
}

# Lines from the top pads run down under the column on metal2. Each turns in below the ones on
# its left, so that none crosses another, and the bank spines pass over them on metal3.
set top_pads {vss 3.3 cf1 13.8 cf2 14.8 cf4 15.8 reset 17.55 vdd 19.1}
array set turn [list cf1 [expr {$row(mi1) + 0.22}] cf2 [expr {$row(mi2) + 0.22}] \
    cf4 [expr {$row(mi4) + 0.22}] reset [expr {$row(m1) + 0.22}] vdd 21.7]
array set turn_end {cf1 6.555 cf2 6.555 cf4 6.555 reset 6.705 vdd 9.35}
foreach {net x} $top_pads {
    rect m3 [expr {$x - 0.25}] [expr {$height - 0.8}] [expr {$x + 0.25}] $height
    pin $net m3 [expr {$x - 0.25}] [expr {$height - 0.8}] [expr {$x + 0.25}] $height
    if {$net eq "vss"} {
        vwire m3 $x [expr {$column_top - 1.0}] [expr {$height - 0.8}] 0.5
        stack $x [expr {$column_top - 1.0}] 3 5
        continue
    }
    via 2 $x [expr {$height - 0.55}]
    vwire m2 $x $turn($net) [expr {$height - 0.55}]
    hwire m2 $turn_end($net) $x $turn($net)
}
via 1 6.85 $turn(reset)
via 1 $tap_riser $turn(vdd)

# spines
foreach net {bank1 bank2 bank4} {
    set ys [lsort -real $bank_rows($net)]
    vwire m3 $spine($net) [lindex $ys 0] [lindex $ys end]
}

# vss between the spines, which run side by side for the column's height: bank1 on beside bank2
# off would otherwise add some 16 fF to Cf at gain 4
set bank_ys [lsort -real [concat $bank_rows(bank1) $bank_rows(bank2) $bank_rows(bank4)]]
foreach x $shields {
    vwire m3 $x [expr {[lindex $bank_ys 0] - 0.5}] [expr {[lindex $bank_ys end] + 0.5}] 0.2
}

# Metal4 on vss under the gap between the plane and the plates, which the leads cross, and on over
# the bank spines. Without it the spines see the x leads in the gap and the out plates above
# them, and a section that is on adds that to Cf. Where a bank lead comes in, it stops short of
# the lead and goes on beyond the lead's spine.
set y1 [expr {$base - 0.6}]
foreach lead [concat [lsort -real -index 0 $lead_rows] [list [list [expr {$column_top + 0.5}] end]]] {
    lassign $lead yc net
    set y2 [expr {min($yc - 0.5, $column_top)}]
    rect m4 [expr {$plane_right - 0.3}] $y1 $cover_right $y2
    via 4 [expr {$plane_right - 0.15}] [expr {($y1 + $y2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    if {$y > [lindex $bank_ys 0] && $y < [lindex $bank_ys end]} {
        foreach x $shields {
            via 3 $x $y
        }
    }
    if {$net ne "end" && $spine($net) + 0.5 < $cover_right} {
        rect m4 [expr {$spine($net) + 0.5}] $y2 $cover_right [expr {$yc + 0.5}]
    }
    set y1 [expr {$yc + 0.5}]
}

set ys [lsort -real $taps(col)]
vwire m4 $col_x [expr {[lindex $ys 0] - 0.25}] [expr {$height - 1.355}] 0.5
via 3 $col_x [expr {$height - 1.5}]
vwire m3 $col_x [expr {$height - 1.645}] [expr {$height - 0.4}] 0.5
set ys [lsort -real $taps(out)]
vwire m4 $out_x [expr {[mid xmn] - 0.25}] [expr {[lindex $ys end] + 0.25}] 0.5
set ys [lsort -real $x_rows]
vwire m3 $x_spine 0.4 [lindex $ys end]

# A vss wall on metal2 to metal4 along the left edge, between the x spine and the right side of
# the neighbouring strip, where its out and col spines and its vdd and reset lines run. Without
# it x picks up 1.2 fF from each of the neighbour's out and col in the extraction of a pair.
foreach layer {m2 m3 m4} {
    vwire $layer $wall 0.4 [expr {[lindex $ys end] + 1.0}] 0.25
}
for {set y 1.0} {$y < [lindex $ys end]} {set y [expr {$y + 10.0}]} {
    foreach n {2 3 4} {via $n [expr {$wall + 0.02}] $y}
}

# ports at the bottom edge
rect m3 [expr {$x_spine - 0.15}] 0.4 4.65 0.9
pin x m3 4.15 0.4 4.65 0.9
rect m3 17.95 0.4 18.45 0.9
pin out m3 17.95 0.4 18.45 0.9
pin col m3 16.55 [expr {$height - 0.9}] 17.05 [expr {$height - 0.4}]

gds write $gds
quit -noprompt
