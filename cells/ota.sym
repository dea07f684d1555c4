v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 7 0 -80 0 -60 {}
L 7 0 60 0 80 {}
L 7 -100 -30 -80 -30 {}
L 7 -100 -10 -80 -10 {}
L 7 80 0 100 0 {}
L 7 -100 20 -80 20 {}
L 7 -100 40 -80 40 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=inp dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=inn dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=vbp dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=vrz dir=in}
T {vdd} 5 -57 0 0 0.15 0.15 {}
T {vss} 5 45 0 0 0.15 0.15 {}
T {inp} -75 -36 0 0 0.15 0.15 {}
T {inn} -75 -16 0 0 0.15 0.15 {}
T {out} 75 -6 0 1 0.15 0.15 {}
T {vbp} -75 14 0 0 0.15 0.15 {}
T {vrz} -75 34 0 0 0.15 0.15 {}
T {@symname} -20 -10 0 0 0.25 0.25 {}
T {@name} 85 -75 0 0 0.2 0.2 {}
