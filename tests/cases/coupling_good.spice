* cds, extracted by Magic
.subckt cds vdd vss col x out reset cf1 cf2 cf4
X0 x cf1 bank1 vss sg13_hv_nmos ad=0.19p pd=2.38u as=0.19p ps=2.38u w=1u l=0.45u
X1 x col cap_cmim l=9.075u w=9.075u
X2 bank1 out cap_cmim l=9.075u w=9.075u
Cw0 x out 1e-16
Cw1 bank1 x 5e-17
Cw2 out x 2.0e-17
Cw3 x vss 1.0e-14
Cw4 bank1 out 5e-15
Cw5 x bank2 0.03f
Cw6 bank4 x
+ 1e-18
C7 x col 2e-15
Cw8 x 0 4e-15
.ends
