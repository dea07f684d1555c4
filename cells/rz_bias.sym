v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -50 70 -50 {}
L 4 70 -50 70 50 {}
L 4 70 50 -70 50 {}
L 4 -70 50 -70 -50 {}
L 7 0 -70 0 -50 {}
L 7 0 50 0 70 {}
L 7 -90 0 -70 0 {}
L 7 70 0 90 0 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
B 5 -92.5 -2.5 -87.5 2.5 {name=vbp dir=in}
B 5 87.5 -2.5 92.5 2.5 {name=vrz dir=out}
T {vdd} 5 -47 0 0 0.15 0.15 {}
T {vss} 5 35 0 0 0.15 0.15 {}
T {vbp} -65 -6 0 0 0.15 0.15 {}
T {vrz} 65 -6 0 1 0.15 0.15 {}
T {@symname} -30 -30 0 0 0.25 0.25 {}
T {@name} 75 -65 0 0 0.2 0.2 {}
