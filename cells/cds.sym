v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 -80 70 80 70 {}
L 4 -80 -70 -80 70 {}
L 4 80 -70 80 70 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=col dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=x dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=out dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=reset dir=in}
T {vdd} 5 -67 0 0 0.2 0.2 {}
T {vss} 5 52 0 0 0.2 0.2 {}
T {col} -75 -27 0 0 0.2 0.2 {}
T {reset} -75 13 0 0 0.2 0.2 {}
T {x} 65 -27 0 0 0.2 0.2 {}
T {out} 55 13 0 0 0.2 0.2 {}
T {@symname} -20 -10 0 0 0.25 0.25 {}
T {@name} 85 -85 0 0 0.2 0.2 {}
