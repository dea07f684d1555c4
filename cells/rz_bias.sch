v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -230 20 -250 {lab=vdd}
N -20 -200 -40 -200 {lab=vbp}
N 20 -170 20 -150 {lab=vrz}
N 20 -200 40 -200 {lab=vdd}
N 20 -90 20 -110 {lab=vrz}
N -20 -60 -40 -60 {lab=vrz}
N 20 -30 20 -10 {lab=replica}
N 20 -60 40 -60 {lab=vss}
N 20 50 20 30 {lab=replica}
N -20 80 -40 80 {lab=replica}
N 20 110 20 130 {lab=vss}
N 20 80 40 80 {lab=vss}
C {devices/iopin.sym} -300 -250 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -220 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -190 0 0 {name=p3 lab=vbp}
C {devices/opin.sym} -300 -160 0 0 {name=p4 lab=vrz}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MP
w=5u
l=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -60 0 0 {name=MZR
w=0.3u
l=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 80 0 0 {name=M6R
w=3u
l=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -40 -200 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l3 lab=vrz}
C {devices/lab_pin.sym} 40 -200 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 20 -110 0 0 {name=l5 lab=vrz}
C {devices/lab_pin.sym} -40 -60 0 0 {name=l6 lab=vrz}
C {devices/lab_pin.sym} 20 -10 0 0 {name=l7 lab=replica}
C {devices/lab_pin.sym} 40 -60 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 20 30 0 0 {name=l9 lab=replica}
C {devices/lab_pin.sym} -40 80 0 0 {name=l10 lab=replica}
C {devices/lab_pin.sym} 20 130 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 40 80 0 1 {name=l12 lab=vss}
T {half a vbp unit, 5 uA} 90 -225 0 0 0.2 0.2 {}
T {one 0.3u finger of mz at 5 uA} 90 -95 0 0 0.2 0.2 {}
T {vov near 0.5 V leaves mp headroom} 90 -75 0 0 0.2 0.2 {}
T {one 3u finger of m6 at m6 density} 90 45 0 0 0.2 0.2 {}
