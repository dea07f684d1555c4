v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {beta multiplier, k = 4} 0 -560 0 0 0.3 0.3 {}
T {start-up} 900 -560 0 0 0.3 0.3 {}
T {the pull-up gate sits on vnc rather than vss to cut its current once the loop runs} 900 -520 0 0 0.2 0.2 {}
T {copy of mref} 100 -420 0 0 0.2 0.2 {}
T {20u keeps vnc low for m3} 100 -220 0 0 0.2 0.2 {}
T {20u/4u vbn diode, 10 uA, large to cut the flicker noise that the column sink copies} 100 -20 0 0 0.2 0.2 {}
T {10u/1u vbp diode, 10 uA} 550 -420 0 0 0.2 0.2 {}
T {as m1c, so m2 vds tracks m1} 550 -220 0 0 0.2 0.2 {}
T {4 x m1 for k = 4} 550 -20 0 0 0.2 0.2 {}
T {38u/1u gives 10 uA at tt} 550 110 0 0 0.2 0.2 {}
T {l=50u, under 0.4 uA running} 1000 -420 0 0 0.2 0.2 {}
T {w/l of m1, beats the pull-up} 1000 -20 0 0 0.2 0.2 {}
T {0.5u/10u sinks 14 to 35 uA from vbp at zero current:} 1350 -220 0 0 0.2 0.2 {}
T {enough to start cold, small enough that a hot release does not stall} 1350 -190 0 0 0.2 0.2 {}
N 20 -470 20 -430 {lab=vdd}
N 20 -370 20 -300 {lab=vnc}
N 20 -300 20 -230 {lab=vnc}
N 20 -170 20 -100 {lab=vbn}
N 20 -100 20 -30 {lab=vbn}
N 20 30 20 70 {lab=vss}
N 20 -400 60 -400 {lab=vdd}
N 20 -200 60 -200 {lab=vss}
N 20 0 60 0 {lab=vss}
N 470 -470 470 -430 {lab=vdd}
N 470 -370 470 -300 {lab=vbp}
N 470 -300 470 -230 {lab=vbp}
N 470 -170 470 -100 {lab=drain2}
N 470 -100 470 -30 {lab=drain2}
N 470 30 470 65 {lab=source2}
N 470 65 470 100 {lab=source2}
N 470 160 470 200 {lab=vss}
N 470 -400 510 -400 {lab=vdd}
N 470 -200 510 -200 {lab=vss}
N 470 0 510 0 {lab=vss}
N 920 -470 920 -430 {lab=vdd}
N 920 -370 920 -200 {lab=kick}
N 920 -200 920 -30 {lab=kick}
N 920 30 920 70 {lab=vss}
N 920 -400 960 -400 {lab=vdd}
N 920 0 960 0 {lab=vss}
N 1270 -270 1270 -230 {lab=vbp}
N 1270 -170 1270 -130 {lab=vss}
N 1270 -200 1310 -200 {lab=vss}
C {devices/iopin.sym} -300 -520 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -480 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -300 -440 0 0 {name=p3 lab=vbp}
C {devices/opin.sym} -300 -400 0 0 {name=p4 lab=vbn}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=M3
l=1u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=M1C
l=1u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1
l=4u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 60 -400 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=vnc}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l5 sig_type=std_logic lab=vnc}
C {devices/lab_pin.sym} 60 -200 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l7 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l8 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 60 0 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 70 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 -400 0 0 {name=Mref
l=1u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 -200 0 0 {name=M2C
l=1u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 0 0 0 {name=M2
l=4u
w=80u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 470 130 0 0 {name=Rs
w=1e-6
l=38e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 470 -470 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 430 -400 0 0 {name=l12 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 510 -400 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 470 -300 0 1 {name=l14 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 430 -200 0 0 {name=l15 sig_type=std_logic lab=vnc}
C {devices/lab_pin.sym} 510 -200 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 -100 0 1 {name=l17 sig_type=std_logic lab=drain2}
C {devices/lab_pin.sym} 430 0 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 510 0 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 65 0 1 {name=l20 sig_type=std_logic lab=source2}
C {devices/lab_pin.sym} 470 200 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -400 0 0 {name=Mpull
l=50u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=Msense
l=1u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 -200 0 0 {name=Mstart
l=10u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -470 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l23 sig_type=std_logic lab=vnc}
C {devices/lab_pin.sym} 960 -400 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l25 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 880 0 0 0 {name=l26 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 960 0 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 70 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1270 -270 0 1 {name=l29 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1230 -200 0 0 {name=l30 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1310 -200 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1270 -130 0 1 {name=l32 sig_type=std_logic lab=vss}
