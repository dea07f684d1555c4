* pixel source follower and column line, bench parts
.subckt pixel vpix vss col sel fd_drive

* floating diffusion, 10 kohm drive impedance into 5 fF
xrfd fd_drive fd vss rppd w=0.5u l=19u
xcfd fd vss cap_cmim w=1.78u l=1.78u

* follower gain 0.85 at the 10 uA column current, wide select so it drops little
xmsf vpix fd follow vss sg13_hv_nmos w=4u l=0.5u ng=1
xmsel follow sel col vss sg13_hv_nmos w=4u l=0.45u ng=1
.ends pixel

* 2 pF column line
.subckt column_line col vss
xline col vss cap_cmim w=36.46u l=36.46u
.ends column_line
