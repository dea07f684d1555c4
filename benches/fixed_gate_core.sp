* armreadout_core with the nulling device's gate on a fixed divider in place of rz_bias, bench part
* for the fixed_gate decks only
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
