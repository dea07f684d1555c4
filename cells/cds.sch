v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sampling capacitor, 8 units} 0 -520 0 0 0.3 0.3 {}
T {feedback capacitor, 2 units} 1080 -520 0 0 0.3 0.3 {}
T {9.075u square is one 125 fF unit} 0 -330 0 0 0.2 0.2 {}
T {bottom plates face col and out} 0 -300 0 0 0.2 0.2 {}
T {reset gate} 0 -170 0 0 0.3 0.3 {}
T {4u keeps ron under 1 kohm at ss_hot} -40 60 0 0 0.2 0.2 {}
T {l=0.45u keeps channel charge small} -40 85 0 0 0.2 0.2 {}
T {held off at vref 0.8 v, small for} 260 60 0 0 0.2 0.2 {}
T {little gate feedthrough} 260 85 0 0 0.2 0.2 {}
T {half of mn, cancels its charge on x} 560 60 0 0 0.2 0.2 {}
T {reset buffers} 0 190 0 0 0.3 0.3 {}
T {squares the bench edge} -40 460 0 0 0.2 0.2 {}
T {fast edge on mn, so its charge splits evenly} 260 460 0 0 0.2 0.2 {}
T {reset_b rises after mn is off} 560 460 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -500 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -460 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -420 0 0 {name=p3 lab=col}
C {devices/iopin.sym} -300 -380 0 0 {name=p4 lab=x}
C {devices/iopin.sym} -300 -340 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -300 -300 0 0 {name=p6 lab=reset}
C {sg13g2_pr/cap_cmim.sym} 0 -400 0 0 {name=Cs1
model=cap_cmim
w=9.075u
l=9.075u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -430 0 0 {name=l1 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l2 sig_type=std_logic lab=col}
C {sg13g2_pr/cap_cmim.sym} 120 -400 0 0 {name=Cs2
model=cap_cmim
w=9.075u
l=9.075u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -430 0 0 {name=l3 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 120 -370 0 0 {name=l4 sig_type=std_logic lab=col}
C {sg13g2_pr/cap_cmim.sym} 240 -400 0 0 {name=Cs3
model=cap_cmim
w=9.075u
l=9.075u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 240 -430 0 0 {name=l5 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 240 -370 0 0 {name=l6 sig_type=std_logic lab=col}
C {sg13g2_pr/cap_cmim.sym} 360 -400 0 0 {name=Cs4
model=cap_cmim
w=9.075u
l=9.075u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 360 -430 0 0 {name=l7 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 360 -370 0 0 {name=l8 sig_type=std_logic lab=col}
C {sg13g2_pr/cap_cmim.sym} 480 -400 0 0 {name=Cs5
model=cap_cmim
w=9.075u
l=9.075u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -430 0 0 {name=l9 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 480 -370 0 0 {name=l10 sig_type=std_logic lab=col}
C {sg13g2_pr/cap_cmim.sym} 600 -400 0 0 {name=Cs6
model=cap_cmim
w=9.075u
l=9.075u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 600 -430 0 0 {name=l11 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 600 -370 0 0 {name=l12 sig_type=std_logic lab=col}
C {sg13g2_pr/cap_cmim.sym} 720 -400 0 0 {name=Cs7
model=cap_cmim
w=9.075u
l=9.075u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -430 0 0 {name=l13 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 720 -370 0 0 {name=l14 sig_type=std_logic lab=col}
C {sg13g2_pr/cap_cmim.sym} 840 -400 0 0 {name=Cs8
model=cap_cmim
w=9.075u
l=9.075u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 840 -430 0 0 {name=l15 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 840 -370 0 0 {name=l16 sig_type=std_logic lab=col}
C {sg13g2_pr/cap_cmim.sym} 1080 -400 0 0 {name=Cf1
model=cap_cmim
w=9.075u
l=9.075u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 -430 0 0 {name=l17 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1080 -370 0 0 {name=l18 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 1200 -400 0 0 {name=Cf2
model=cap_cmim
w=9.075u
l=9.075u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 -430 0 0 {name=l19 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1200 -370 0 0 {name=l20 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Mn
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l21 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -20 0 0 0 {name=l22 sig_type=std_logic lab=reset_buf}
C {devices/lab_pin.sym} 20 30 0 0 {name=l23 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 0 2 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=Mp
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l25 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 280 0 0 0 {name=l26 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 320 30 0 0 {name=l27 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 320 0 2 0 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=Md
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l29 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 580 0 0 0 {name=l30 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 620 30 0 0 {name=l31 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 620 0 2 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 270 0 0 {name=M1p
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 240 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 270 0 0 {name=l34 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 20 300 0 0 {name=l35 sig_type=std_logic lab=reset_n}
C {devices/lab_pin.sym} 20 270 2 0 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=M1n
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 0 {name=l37 sig_type=std_logic lab=reset_n}
C {devices/lab_pin.sym} -20 400 0 0 {name=l38 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 20 430 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 400 2 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 270 0 0 {name=M2p
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 240 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 270 0 0 {name=l42 sig_type=std_logic lab=reset_n}
C {devices/lab_pin.sym} 320 300 0 0 {name=l43 sig_type=std_logic lab=reset_buf}
C {devices/lab_pin.sym} 320 270 2 0 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 400 0 0 {name=M2n
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 370 0 0 {name=l45 sig_type=std_logic lab=reset_buf}
C {devices/lab_pin.sym} 280 400 0 0 {name=l46 sig_type=std_logic lab=reset_n}
C {devices/lab_pin.sym} 320 430 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 400 2 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 270 0 0 {name=M3p
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 240 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 270 0 0 {name=l50 sig_type=std_logic lab=reset_buf}
C {devices/lab_pin.sym} 620 300 0 0 {name=l51 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 620 270 2 0 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=M3n
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 370 0 0 {name=l53 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 580 400 0 0 {name=l54 sig_type=std_logic lab=reset_buf}
C {devices/lab_pin.sym} 620 430 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 400 2 0 {name=l56 sig_type=std_logic lab=vss}
