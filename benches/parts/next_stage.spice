* next stage sampling capacitor behind its own transmission gate, bench part
.subckt next_stage vdd vss out sample held

* sample complement, two small gates to drive
xinvp sample_b sample vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
xinvn sample_b sample vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* switch under 2 kohm over the 0.8 to 2.0 V output range, 1 pF hold with its bottom plate on vss
xmn out sample held vss sg13_hv_nmos w=4u l=0.45u ng=1
xmp out sample_b held vdd sg13_hv_pmos w=8u l=0.45u ng=1
xchold held vss cap_cmim w=25.765u l=25.765u
.ends next_stage
