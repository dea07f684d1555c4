v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -330 20 -350 {lab=vdd}
N -20 -300 -40 -300 {lab=vbp}
N 20 -270 20 -250 {lab=tail}
N 20 -300 40 -300 {lab=vdd}
N -180 -180 -180 -200 {lab=tail}
N -220 -150 -240 -150 {lab=inn}
N -180 -120 -180 -100 {lab=mirror}
N -180 -150 -160 -150 {lab=tail}
N 220 -180 220 -200 {lab=tail}
N 180 -150 160 -150 {lab=inp}
N 220 -120 220 -100 {lab=n1}
N 220 -150 240 -150 {lab=tail}
N -180 20 -180 0 {lab=mirror}
N -220 50 -240 50 {lab=mirror}
N -180 80 -180 100 {lab=vss}
N -180 50 -160 50 {lab=vss}
N 220 20 220 0 {lab=n1}
N 180 50 160 50 {lab=mirror}
N 220 80 220 100 {lab=vss}
N 220 50 240 50 {lab=vss}
N 620 20 620 0 {lab=out}
N 580 50 560 50 {lab=n1}
N 620 80 620 100 {lab=vss}
N 620 50 640 50 {lab=vss}
N 620 -330 620 -350 {lab=vdd}
N 580 -300 560 -300 {lab=vbp}
N 620 -270 620 -250 {lab=out}
N 620 -300 640 -300 {lab=vdd}
N 420 -180 420 -200 {lab=miller}
N 380 -150 360 -150 {lab=vrz}
N 420 -120 420 -100 {lab=n1}
N 420 -150 440 -150 {lab=vss}
N 800 -180 800 -200 {lab=miller}
N 800 -120 800 -100 {lab=out}
C {devices/iopin.sym} -500 -350 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -500 -320 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -500 -290 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -500 -260 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -500 -230 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -500 -200 0 0 {name=p6 lab=vbp}
C {devices/ipin.sym} -500 -170 0 0 {name=p7 lab=vrz}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=M5
w=37.5u
l=1u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -150 0 0 {name=M1
w=32u
l=1u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -150 0 0 {name=M2
w=32u
l=1u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 50 0 0 {name=M3
w=10u
l=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 50 0 0 {name=M4
w=10u
l=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 50 0 0 {name=M6
w=21u
l=1u
ng=7
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=M7
w=35u
l=1u
ng=7
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -150 0 0 {name=MZ
w=1.8u
l=1u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 400 0 0 0 {name=RZP
w=0.5e-6
l=38.6e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l40 sig_type=std_logic lab=miller}
C {devices/lab_pin.sym} 400 30 0 0 {name=l41 sig_type=std_logic lab=n1}
C {sg13g2_pr/cap_cmim.sym} 800 -150 0 0 {name=CC
model=cap_cmim
w=18e-6
l=55.47e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -350 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -40 -300 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 40 -300 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} -180 -200 0 0 {name=l5 lab=tail}
C {devices/lab_pin.sym} -240 -150 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} -180 -100 0 0 {name=l7 lab=mirror}
C {devices/lab_pin.sym} -160 -150 0 1 {name=l8 lab=tail}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} 160 -150 0 0 {name=l10 lab=inp}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l11 lab=n1}
C {devices/lab_pin.sym} 240 -150 0 1 {name=l12 lab=tail}
C {devices/lab_pin.sym} -180 0 0 0 {name=l13 lab=mirror}
C {devices/lab_pin.sym} -240 50 0 0 {name=l14 lab=mirror}
C {devices/lab_pin.sym} -180 100 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} -160 50 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 220 0 0 0 {name=l17 lab=n1}
C {devices/lab_pin.sym} 160 50 0 0 {name=l18 lab=mirror}
C {devices/lab_pin.sym} 220 100 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 240 50 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l21 lab=out}
C {devices/lab_pin.sym} 560 50 0 0 {name=l22 lab=n1}
C {devices/lab_pin.sym} 620 100 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 640 50 0 1 {name=l24 lab=vss}
C {devices/lab_pin.sym} 620 -350 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 560 -300 0 0 {name=l26 lab=vbp}
C {devices/lab_pin.sym} 620 -250 0 0 {name=l27 lab=out}
C {devices/lab_pin.sym} 640 -300 0 1 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l29 lab=miller}
C {devices/lab_pin.sym} 360 -150 0 0 {name=l30 lab=vrz}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l31 lab=n1}
C {devices/lab_pin.sym} 440 -150 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} 800 -200 0 0 {name=l33 lab=miller}
C {devices/lab_pin.sym} 800 -100 0 0 {name=l34 lab=out}
T {37.5 uA tail, five 7.5u fingers off the vbp diode} 70 -325 0 0 0.2 0.2 {}
T {gm1 near 155 uS at 18.75 uA with cc 1.5 pF, gain 8 crosses 1.1 MHz hot} -150 -195 0 0 0.2 0.2 {}
T {well tied to tail, no body effect,} -150 -175 0 0 0.2 0.2 {}
T {tail keeps 1 V at 3.0 V and vref 0.8 V} -150 -155 0 0 0.2 0.2 {}
T {matched to m1} 250 -175 0 0 0.2 0.2 {}
T {l=4u, gm3 near gm1/2 cuts mirror noise} -150 25 0 0 0.2 0.2 {}
T {w=10u keeps m1 in saturation when hot} -150 45 0 0 0.2 0.2 {}
T {matched to m3} 250 25 0 0 0.2 0.2 {}
T {gm6 350 uS at 35 uA, its pole sits on} 650 25 0 0 0.2 0.2 {}
T {the replica-set zero, 3u fingers like m6r} 650 45 0 0 0.2 0.2 {}
T {35 uA, seven half vbp units} 650 -325 0 0 0.2 0.2 {}
T {6 fingers of mzr set rz near 2.5/gm6,} 450 -195 0 0 0.2 0.2 {}
T {k = 1 + cl/cc puts the zero on p2 in reset} 450 -175 0 0 0.2 0.2 {}
T {105 kohm keeps the zero when a low supply turns mz off,} 430 60 0 0 0.2 0.2 {}
T {and takes 6% of its conductance when running} 430 80 0 0 0.2 0.2 {}
T {1.5 pF, as small as the gain 4 noise allows, bottom plate on out} 830 -165 0 0 0.2 0.2 {}
T {18u x 55.47u fits the 20 um column} 830 -145 0 0 0.2 0.2 {}
