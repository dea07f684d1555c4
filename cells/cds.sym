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
L 4 -100 40 -80 40 {}
L 4 -100 50 -80 50 {}
L 4 -100 60 -80 60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=col dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=x dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=out dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=reset dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=cf1 dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=cf2 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=cf4 dir=in}
T {vdd} 5 -67 0 0 0.2 0.2 {}
T {vss} 5 52 0 0 0.2 0.2 {}
T {col} -75 -27 0 0 0.2 0.2 {}
T {reset} -75 13 0 0 0.2 0.2 {}
T {cf1 cf2 cf4} -75 40 0 0 0.15 0.15 {}
T {x} 65 -27 0 0 0.2 0.2 {}
T {out} 55 13 0 0 0.2 0.2 {}
T {@symname} -20 -10 0 0 0.25 0.25 {}
T {@name} 85 -85 0 0 0.2 0.2 {}
