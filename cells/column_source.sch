v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cascode bias} 0 -360 0 0 0.3 0.3 {}
T {column sink} 450 -360 0 0 0.3 0.3 {}
T {half of mref, 5 uA} 100 -220 0 0 0.2 0.2 {}
T {1u/4u puts vcas near 1.25 v} 100 -20 0 0 0.2 0.2 {}
T {wide, saturated down to col 0.9 v} 550 -220 0 0 0.2 0.2 {}
T {copy of the 20u/4u vbn diode, 10 uA} 550 -20 0 0 0.2 0.2 {}
N 20 -270 20 -230 {lab=vdd}
N 20 -170 20 -100 {lab=vcas}
N 20 -100 20 -30 {lab=vcas}
N 20 30 20 70 {lab=vss}
N 20 -200 60 -200 {lab=vdd}
N 20 0 60 0 {lab=vss}
N 470 -270 470 -230 {lab=col}
N 470 -170 470 -100 {lab=sink}
N 470 -100 470 -30 {lab=sink}
N 470 30 470 70 {lab=vss}
N 470 -200 510 -200 {lab=vss}
N 470 0 510 0 {lab=vss}
C {devices/iopin.sym} -300 -320 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -280 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -300 -240 0 0 {name=p3 lab=col}
C {devices/ipin.sym} -300 -200 0 0 {name=p4 lab=vbn}
C {devices/ipin.sym} -300 -160 0 0 {name=p5 lab=vbp}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=Mfeed
l=1u
w=5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Mbias
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 60 -200 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} -20 0 0 0 {name=l5 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 60 0 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 70 0 1 {name=l7 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 -200 0 0 {name=Mcascode
l=1u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 0 0 0 {name=Msink
l=4u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 470 -270 0 1 {name=l8 sig_type=std_logic lab=col}
C {devices/lab_pin.sym} 430 -200 0 0 {name=l9 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 510 -200 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 -100 0 1 {name=l11 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 430 0 0 0 {name=l12 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 510 0 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 70 0 1 {name=l14 sig_type=std_logic lab=vss}
