* armreadout column readout amplifier
.include ../build/netlists/gm_bias.spice
.include ../build/netlists/rz_bias.spice
.include ../build/netlists/ota.spice
.include ../build/netlists/cds.spice
.include ../build/netlists/column_source.spice

.subckt armreadout vdd vss col vref reset cf1 cf2 cf4 out
xcore vdd vss col vref reset cf1 cf2 cf4 x out out armreadout_core
.ends armreadout

* the column with x and the ota output brought out, so that the loop testbenches can break the loop there
.subckt armreadout_core vdd vss col vref reset cf1 cf2 cf4 x ota_out out
xbias vdd vss vbp vbn gm_bias
xreplica vdd vss vbp vrz rz_bias
xota vdd vss vref x ota_out vbp vrz ota
xcds vdd vss col x out reset cf1 cf2 cf4 cds
xsource vdd vss col vbn vbp column_source

* estimated wire loads
xwire_x x vss cparasitic c=8f
xwire_out out vss cparasitic c=20f
xwire_col col vss cparasitic c=15f
.ends armreadout_core
