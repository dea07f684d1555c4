* the columns that the fixed_gate decks place beside armreadout_core, bench parts

* ota with MZ shorted, made by make from the ota's netlist
.include ../build/benches/ota_shorted.spice

* nulling device's gate on a fixed divider in place of rz_bias
.subckt armreadout_fixed_core vdd vss col vref reset cf1 cf2 cf4 x ota_out out
xbias vdd vss vbp vbn gm_bias
xota vdd vss vref x ota_out vbp vrz ota
xcds vdd vss col x out reset cf1 cf2 cf4 cds
xsource vdd vss col vbn vbp column_source

* fixed gate, 5 uA at tt like the rz_bias branch it replaces. The ratio gives the 2.0831 V of
* vrz_v in signoff sim sweeps/crossings.toml replica --schematic --corner tt at commit 2ccf951.
xrtop vdd vrz vss rppd w=1u l=946u
xrbottom vrz vss vss rppd w=1u l=1621.3u

* estimated wire loads
xwire_x x vss cparasitic c=8f
xwire_out out vss cparasitic c=20f
xwire_col col vss cparasitic c=15f
.ends armreadout_fixed_core

* R_Z = 0: the shorted ota, with rz_bias kept so that the bias draws the same current
.subckt armreadout_shorted_core vdd vss col vref reset cf1 cf2 cf4 x ota_out out
xbias vdd vss vbp vbn gm_bias
xreplica vdd vss vbp vrz rz_bias
xota vdd vss vref x ota_out vbp vrz ota_shorted
xcds vdd vss col x out reset cf1 cf2 cf4 cds
xsource vdd vss col vbn vbp column_source

* estimated wire loads
xwire_x x vss cparasitic c=8f
xwire_out out vss cparasitic c=20f
xwire_col col vss cparasitic c=15f
.ends armreadout_shorted_core
