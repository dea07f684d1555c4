* a flat strip as the sign-off writes it: extracted devices and the ties of floating nets
.subckt armreadout_core vdd vss col vref reset cf1 cf2 cf4 x ota_out out
X0 ota_out xota_n1 vss vss sg13_hv_nmos w=3u l=1u
X1 xota_tail x xota_mirror xota_tail sg13_hv_pmos w=4u l=1u
X2 vrz vbp vdd vdd sg13_hv_pmos w=5u l=1u
X3 vdd vdd spare vdd sg13_hv_pmos w=10u l=1u
X4 xsource_sink vbn vss vss sg13_hv_nmos w=5u l=4u
X5 out xcds_reset_buf x vss sg13_hv_nmos w=4u l=0.45u
X6 xreplica_replica vbp vdd vdd sg13_hv_pmos w=5u l=1u
X7 xbias_source2 vss vss rppd w=1u l=38u
X8 vss vss vss vss sg13_hv_nmos w=5u l=4u
X9 vrz vrz vrz vss sg13_hv_nmos w=0.3u l=1u
X10 x col cap_cmim w=9.075u l=9.075u
Rfloat0 net_1_2_3 0 1e15
.ends
