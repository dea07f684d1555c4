v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sampling capacitor, 8 units} 0 -520 0 0 0.3 0.3 {}
T {always-on unit, gain 8} 1080 -520 0 0 0.3 0.3 {}
T {bank of 1, 2 and 4 units, bottom plates on out} 1320 -520 0 0 0.3 0.3 {}
T {section switches: x-side gate on when cfn is high,} 1080 -900 0 0 0.3 0.3 {}
T {out-side gate ties an off section's plate to out} 1080 -870 0 0 0.3 0.3 {}
T {x-side nmos 1u a unit, under 2 kohm into 125 fF a unit} 1080 -700 0 0 0.2 0.2 {}
T {an off section holds no charge and loads nothing} 1080 -680 0 0 0.2 0.2 {}
T {out-side gates 0.3u: they carry only leakage, and their junctions join x when on} 1080 -640 0 0 0.2 0.2 {}
T {x-side pmos 0.3u: held off at vref by body effect, and its junction on x leaks into x when hot} 1080 -660 0 0 0.2 0.2 {}
T {static inverters, cfn to cfn_b} 1080 -1120 0 0 0.3 0.3 {}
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
C {devices/ipin.sym} -300 -260 0 0 {name=p7 lab=cf1}
C {devices/ipin.sym} -300 -220 0 0 {name=p8 lab=cf2}
C {devices/ipin.sym} -300 -180 0 0 {name=p9 lab=cf4}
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
C {sg13g2_pr/cap_cmim.sym} 1080 -400 0 0 {name=Cf0
model=cap_cmim
w=9.075u
l=9.075u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 -430 0 0 {name=lCf0_t sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1080 -370 0 0 {name=lCf0_b sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 1320 -400 0 0 {name=Cf1_1
model=cap_cmim
w=9.075u
l=9.075u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -430 0 0 {name=lCf1_1_t sig_type=std_logic lab=bank1}
C {devices/lab_pin.sym} 1320 -370 0 0 {name=lCf1_1_b sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 1560 -400 0 0 {name=Cf2_1
model=cap_cmim
w=9.075u
l=9.075u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1560 -430 0 0 {name=lCf2_1_t sig_type=std_logic lab=bank2}
C {devices/lab_pin.sym} 1560 -370 0 0 {name=lCf2_1_b sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 1680 -400 0 0 {name=Cf2_2
model=cap_cmim
w=9.075u
l=9.075u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 -430 0 0 {name=lCf2_2_t sig_type=std_logic lab=bank2}
C {devices/lab_pin.sym} 1680 -370 0 0 {name=lCf2_2_b sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 1920 -400 0 0 {name=Cf4_1
model=cap_cmim
w=9.075u
l=9.075u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -430 0 0 {name=lCf4_1_t sig_type=std_logic lab=bank4}
C {devices/lab_pin.sym} 1920 -370 0 0 {name=lCf4_1_b sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 2040 -400 0 0 {name=Cf4_2
model=cap_cmim
w=9.075u
l=9.075u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2040 -430 0 0 {name=lCf4_2_t sig_type=std_logic lab=bank4}
C {devices/lab_pin.sym} 2040 -370 0 0 {name=lCf4_2_b sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 2160 -400 0 0 {name=Cf4_3
model=cap_cmim
w=9.075u
l=9.075u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2160 -430 0 0 {name=lCf4_3_t sig_type=std_logic lab=bank4}
C {devices/lab_pin.sym} 2160 -370 0 0 {name=lCf4_3_b sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 2280 -400 0 0 {name=Cf4_4
model=cap_cmim
w=9.075u
l=9.075u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2280 -430 0 0 {name=lCf4_4_t sig_type=std_logic lab=bank4}
C {devices/lab_pin.sym} 2280 -370 0 0 {name=lCf4_4_b sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 -800 0 0 {name=Mx1n
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -830 0 0 {name=lMx1n_d sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1060 -800 0 0 {name=lMx1n_g sig_type=std_logic lab=cf1}
C {devices/lab_pin.sym} 1100 -770 0 0 {name=lMx1n_s sig_type=std_logic lab=bank1}
C {devices/lab_pin.sym} 1100 -800 2 0 {name=lMx1n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1230 -800 0 0 {name=Mx1p
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1250 -830 0 0 {name=lMx1p_d sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1210 -800 0 0 {name=lMx1p_g sig_type=std_logic lab=cf1_b}
C {devices/lab_pin.sym} 1250 -770 0 0 {name=lMx1p_s sig_type=std_logic lab=bank1}
C {devices/lab_pin.sym} 1250 -800 2 0 {name=lMx1p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 -800 0 0 {name=Mo1n
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1400 -830 0 0 {name=lMo1n_d sig_type=std_logic lab=bank1}
C {devices/lab_pin.sym} 1360 -800 0 0 {name=lMo1n_g sig_type=std_logic lab=cf1_b}
C {devices/lab_pin.sym} 1400 -770 0 0 {name=lMo1n_s sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1400 -800 2 0 {name=lMo1n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1530 -800 0 0 {name=Mo1p
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1550 -830 0 0 {name=lMo1p_d sig_type=std_logic lab=bank1}
C {devices/lab_pin.sym} 1510 -800 0 0 {name=lMo1p_g sig_type=std_logic lab=cf1}
C {devices/lab_pin.sym} 1550 -770 0 0 {name=lMo1p_s sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1550 -800 2 0 {name=lMo1p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -1050 0 0 {name=Mi1p
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -1080 0 0 {name=lMi1p_d sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 -1050 0 0 {name=lMi1p_g sig_type=std_logic lab=cf1}
C {devices/lab_pin.sym} 1100 -1020 0 0 {name=lMi1p_s sig_type=std_logic lab=cf1_b}
C {devices/lab_pin.sym} 1100 -1050 2 0 {name=lMi1p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1230 -1050 0 0 {name=Mi1n
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1250 -1080 0 0 {name=lMi1n_d sig_type=std_logic lab=cf1_b}
C {devices/lab_pin.sym} 1210 -1050 0 0 {name=lMi1n_g sig_type=std_logic lab=cf1}
C {devices/lab_pin.sym} 1250 -1020 0 0 {name=lMi1n_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1250 -1050 2 0 {name=lMi1n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 -800 0 0 {name=Mx2n
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1800 -830 0 0 {name=lMx2n_d sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1760 -800 0 0 {name=lMx2n_g sig_type=std_logic lab=cf2}
C {devices/lab_pin.sym} 1800 -770 0 0 {name=lMx2n_s sig_type=std_logic lab=bank2}
C {devices/lab_pin.sym} 1800 -800 2 0 {name=lMx2n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1930 -800 0 0 {name=Mx2p
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1950 -830 0 0 {name=lMx2p_d sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1910 -800 0 0 {name=lMx2p_g sig_type=std_logic lab=cf2_b}
C {devices/lab_pin.sym} 1950 -770 0 0 {name=lMx2p_s sig_type=std_logic lab=bank2}
C {devices/lab_pin.sym} 1950 -800 2 0 {name=lMx2p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 -800 0 0 {name=Mo2n
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 -830 0 0 {name=lMo2n_d sig_type=std_logic lab=bank2}
C {devices/lab_pin.sym} 2060 -800 0 0 {name=lMo2n_g sig_type=std_logic lab=cf2_b}
C {devices/lab_pin.sym} 2100 -770 0 0 {name=lMo2n_s sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2100 -800 2 0 {name=lMo2n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2230 -800 0 0 {name=Mo2p
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2250 -830 0 0 {name=lMo2p_d sig_type=std_logic lab=bank2}
C {devices/lab_pin.sym} 2210 -800 0 0 {name=lMo2p_g sig_type=std_logic lab=cf2}
C {devices/lab_pin.sym} 2250 -770 0 0 {name=lMo2p_s sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2250 -800 2 0 {name=lMo2p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 -1050 0 0 {name=Mi2p
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1800 -1080 0 0 {name=lMi2p_d sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1760 -1050 0 0 {name=lMi2p_g sig_type=std_logic lab=cf2}
C {devices/lab_pin.sym} 1800 -1020 0 0 {name=lMi2p_s sig_type=std_logic lab=cf2_b}
C {devices/lab_pin.sym} 1800 -1050 2 0 {name=lMi2p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1930 -1050 0 0 {name=Mi2n
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1950 -1080 0 0 {name=lMi2n_d sig_type=std_logic lab=cf2_b}
C {devices/lab_pin.sym} 1910 -1050 0 0 {name=lMi2n_g sig_type=std_logic lab=cf2}
C {devices/lab_pin.sym} 1950 -1020 0 0 {name=lMi2n_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1950 -1050 2 0 {name=lMi2n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 -800 0 0 {name=Mx4n
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2500 -830 0 0 {name=lMx4n_d sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2460 -800 0 0 {name=lMx4n_g sig_type=std_logic lab=cf4}
C {devices/lab_pin.sym} 2500 -770 0 0 {name=lMx4n_s sig_type=std_logic lab=bank4}
C {devices/lab_pin.sym} 2500 -800 2 0 {name=lMx4n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2630 -800 0 0 {name=Mx4p
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2650 -830 0 0 {name=lMx4p_d sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2610 -800 0 0 {name=lMx4p_g sig_type=std_logic lab=cf4_b}
C {devices/lab_pin.sym} 2650 -770 0 0 {name=lMx4p_s sig_type=std_logic lab=bank4}
C {devices/lab_pin.sym} 2650 -800 2 0 {name=lMx4p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2780 -800 0 0 {name=Mo4n
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2800 -830 0 0 {name=lMo4n_d sig_type=std_logic lab=bank4}
C {devices/lab_pin.sym} 2760 -800 0 0 {name=lMo4n_g sig_type=std_logic lab=cf4_b}
C {devices/lab_pin.sym} 2800 -770 0 0 {name=lMo4n_s sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2800 -800 2 0 {name=lMo4n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2930 -800 0 0 {name=Mo4p
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2950 -830 0 0 {name=lMo4p_d sig_type=std_logic lab=bank4}
C {devices/lab_pin.sym} 2910 -800 0 0 {name=lMo4p_g sig_type=std_logic lab=cf4}
C {devices/lab_pin.sym} 2950 -770 0 0 {name=lMo4p_s sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2950 -800 2 0 {name=lMo4p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 -1050 0 0 {name=Mi4p
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2500 -1080 0 0 {name=lMi4p_d sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2460 -1050 0 0 {name=lMi4p_g sig_type=std_logic lab=cf4}
C {devices/lab_pin.sym} 2500 -1020 0 0 {name=lMi4p_s sig_type=std_logic lab=cf4_b}
C {devices/lab_pin.sym} 2500 -1050 2 0 {name=lMi4p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2630 -1050 0 0 {name=Mi4n
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2650 -1080 0 0 {name=lMi4n_d sig_type=std_logic lab=cf4_b}
C {devices/lab_pin.sym} 2610 -1050 0 0 {name=lMi4n_g sig_type=std_logic lab=cf4}
C {devices/lab_pin.sym} 2650 -1020 0 0 {name=lMi4n_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2650 -1050 2 0 {name=lMi4n_b sig_type=std_logic lab=vss}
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
