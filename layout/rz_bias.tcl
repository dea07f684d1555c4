# a script that stops early must leave no GDS behind, so the old one goes first
set gds build/layout/rz_bias.gds
file delete $gds

units microns
snap internal

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# one cut with 0.05 um of both metals around it
proc via {n x y} {
    rect via$n [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# One finger between two dummies, turned as the ota's rows are, so that the middle finger has the
# neighbours of an inner finger of the device it copies. The diffusion starts at y, and the four
# strips are returned from the bottom. The generator shifts the diffusion 0.095 um to the right.
proc finger {name type w y} {
    global fingers
    magic::gencell sg13g2::$type $name w $w l 1.0 nf 3 guard 0 topc 1 botc 0 conn_gates 0 doports 0
    set cell [instance list celldef $name]
    select cell $name
    delete
    set cy [expr {$y + 2.22}]
    box values 0 0 0 0
    getcell $cell 270 child 0 0 parent 0um ${cy}um
    identify $name
    set fingers($name) [list $w $cy]
    set strips {}
    foreach i {0 1 2 3} {
        lappend strips [expr {$cy + ($i - 1.5) * 1.38}]
    }
    return $strips
}

proc left {name} {
    return [expr {-[lindex $::fingers($name) 0] / 2.0 + 0.095}]
}

proc right {name} {
    return [expr {[lindex $::fingers($name) 0] / 2.0 + 0.095}]
}

# strips out to the right in metal2, with via2 to the column at x
proc taps {name ys x} {
    foreach y $ys {
        rect metal2 [expr {[right $name] - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
        via 2 $x $y
    }
}

# gate contacts of fingers from-to joined in metal2, and to the listed strips at their left ends
proc bridge {name from to ys} {
    set pad [expr {[left $name] - 0.22}]
    set cy [lindex $::fingers($name) 1]
    set y1 [expr {$cy + ($from - 1.0) * 1.38 - 0.39}]
    set y2 [expr {$cy + ($to - 1.0) * 1.38 + 0.39}]
    foreach y $ys {
        set y1 [expr {min($y1, $y - 0.1)}]
        set y2 [expr {max($y2, $y + 0.1)}]
        rect metal2 [expr {$pad - 0.145}] [expr {$y - 0.1}] [expr {[left $name] + 0.2}] [expr {$y + 0.1}]
    }
    rect metal2 [expr {$pad - 0.145}] $y1 [expr {$pad + 0.145}] $y2
}

proc column {x y1 y2} {
    rect metal3 [expr {$x - 0.25}] [expr {$y1 - 0.25}] [expr {$x + 0.25}] [expr {$y2 + 0.25}]
}

drc off
load rz_bias
box values 0 0 0 0

set rail_x 3.8
set replica_x 4.7
set vrz_x 5.6

# substrate tie row, vss
rect hvpsd -3.0 0.0 3.0 0.6
rect hvpsc -2.85 0.15 2.85 0.45
rect metal1 -3.0 0.0 3.0 0.6
via 1 2.6 0.3
rect metal2 2.45 0.15 [expr {$rail_x + 0.145}] 0.45
via 2 $rail_x 0.3

# m6r: source at the bottom, drain and gate above
lassign [finger m6r sg13_hv_nmos 3.0 1.6] s0 s1 s2 s3
bridge m6r 0 0 [list $s0]
bridge m6r 1 2 [list $s2 $s3]
taps m6r [list $s0 $s1] $rail_x
taps m6r [list $s2 $s3] $replica_x
set vss_top $s1
set replica_low $s2

# mzr: source at the bottom, drain and gate above
lassign [finger mzr sg13_hv_nmos 0.3 [expr {$s3 + 1.75}]] s0 s1 s2 s3

# the 0.3 um contact strips alone are under the metal1 area rule
foreach y [list $s0 $s1 $s2 $s3] {
    rect metal1 [expr {[left mzr] + 0.045}] [expr {$y - 0.15}] [expr {[right mzr] + 0.3}] [expr {$y + 0.15}]
}
bridge mzr 0 0 [list $s0]
bridge mzr 1 2 [list $s2 $s3]
taps mzr [list $s0 $s1] $replica_x
taps mzr [list $s2 $s3] $vrz_x
set replica_top $s1
set vrz_low $s2

# mp: source at the bottom, drain above, gate to vbp
lassign [finger mp sg13_hv_pmos 5.0 [expr {$s3 + 1.75}]] s0 s1 s2 s3
bridge mp 0 0 [list $s0]
bridge mp 2 2 [list $s3]
taps mp [list $s0 $s1] $rail_x
taps mp [list $s2 $s3] $vrz_x
set pad [expr {[left mp] - 0.22}]
set vbp_y [expr {$s1 + 0.69}]
rect metal2 -4.0 [expr {$vbp_y - 0.15}] $pad [expr {$vbp_y + 0.15}]
set vdd_low $s0
set vrz_top $s3

# well tie row above mp, vdd
set tie [expr {$s3 + 1.4}]
rect nwell -3.6 [expr {$s0 - 0.85}] 3.6 [expr {$tie + 1.3}]
rect hvnsd -2.9 $tie 2.9 [expr {$tie + 0.6}]
rect hvnsc -2.75 [expr {$tie + 0.15}] 2.75 [expr {$tie + 0.45}]
rect metal1 -2.9 $tie 2.9 [expr {$tie + 0.6}]
via 1 2.6 [expr {$tie + 0.3}]
rect metal2 2.45 [expr {$tie + 0.15}] [expr {$rail_x + 0.145}] [expr {$tie + 0.45}]
via 2 $rail_x [expr {$tie + 0.3}]

# columns
column $rail_x 0.3 $vss_top
column $rail_x $vdd_low [expr {$tie + 0.3}]
column $replica_x $replica_low $replica_top
column $vrz_x $vrz_low $vrz_top

# ports on the top cell's own metal
pin vss metal3 [expr {$rail_x - 0.25}] 0.05 [expr {$rail_x + 0.25}] 0.55
pin vdd metal3 [expr {$rail_x - 0.25}] [expr {$tie + 0.05}] [expr {$rail_x + 0.25}] [expr {$tie + 0.55}]
pin vbp metal2 -4.0 [expr {$vbp_y - 0.15}] -3.5 [expr {$vbp_y + 0.15}]
pin vrz metal3 [expr {$vrz_x - 0.25}] [expr {$vrz_top - 0.25}] [expr {$vrz_x + 0.25}] [expr {$vrz_top + 0.25}]

gds write $gds
quit -noprompt
