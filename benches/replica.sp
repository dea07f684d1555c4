armreadout replica nulling bias, r_z against 1/gm6 at the hold-phase operating point

.include spice/armreadout.spice
.include benches/parts/pixel.spice
.include benches/parts/next_stage.spice
.include benches/parts/surroundings.spice

.param code=1
.include benches/parts/gain_code.spice

* supply, behind the surroundings' source impedance
vsupply supply 0 {vdd}
vground vss 0 0

* reference, 0.8 V
vvref vref_source 0 0.8

* hold phase: reset low, row selected, sampling switch closed
vreset reset_source 0 0
vsel sel_source 0 {vdd}
vsample sample_source 0 {vdd}
vfd fd_drive 0 {fd_reset}

* feedback bank code
xcode supply vss cf1 cf2 cf4 gain_code first={code_first} next={code} change={code_change} swing={vdd}

xcore vdd vss col vref reset cf1 cf2 cf4 x out out armreadout_core

* measurement aid outside the column, as in the hold-loop bench: it sets x at dc with reset low
raid out x 1g noisy=0

xrig supply vdd vss vref_source vref reset_source reset sel_source sample_source sample fd_drive col surroundings
xnext vdd vss out sample held next_stage

.control
set num_threads=1
optran 1 1 1 0 10u 0
op

* the probes name schematic devices, so this deck runs on the schematic netlists alone. r_z is
* that of mz alone: the 105 kohm rhigh across it lowers the nulling resistance by 5 to 8% more.
let out_v = v(out)
let vrz_v = v(xcore.vrz)
let rz_gm6 = @n.xcore.xota.xm6.nsg13_hv_nmos[gm] / @n.xcore.xota.xmz.nsg13_hv_nmos[gds]
let rz_kohm = 1e-3 / @n.xcore.xota.xmz.nsg13_hv_nmos[gds]
let gm6_us = 1e6 * @n.xcore.xota.xm6.nsg13_hv_nmos[gm]
let m6_margin_v = @n.xcore.xota.xm6.nsg13_hv_nmos[vds] - @n.xcore.xota.xm6.nsg13_hv_nmos[vdss]
let m7_margin_v = @n.xcore.xota.xm7.nsg13_hv_pmos[vds] - @n.xcore.xota.xm7.nsg13_hv_pmos[vdss]
echo "out_v = $&out_v"
echo "vrz_v = $&vrz_v"
echo "m6_margin_v = $&m6_margin_v"
echo "m7_margin_v = $&m7_margin_v"

* headroom of the replica's own devices
let mp_margin_v = @n.xcore.xreplica.xmp.nsg13_hv_pmos[vds] - @n.xcore.xreplica.xmp.nsg13_hv_pmos[vdss]
let mzr_margin_v = @n.xcore.xreplica.xmzr.nsg13_hv_nmos[vds] - @n.xcore.xreplica.xmzr.nsg13_hv_nmos[vdss]
let m6r_margin_v = @n.xcore.xreplica.xm6r.nsg13_hv_nmos[vds] - @n.xcore.xreplica.xm6r.nsg13_hv_nmos[vdss]
let replica_margin_v = min(mp_margin_v, min(mzr_margin_v, m6r_margin_v))
echo "mp_margin_v = $&mp_margin_v"
echo "mzr_margin_v = $&mzr_margin_v"
echo "m6r_margin_v = $&m6r_margin_v"
echo "replica_margin_v = $&replica_margin_v"
if abs(out_v - v(x)) gt 10m or m6_margin_v le 0 or m7_margin_v le 0
  echo "replica: out away from x or output stage out of saturation, no figures"
  quit
end
echo "gm6_us = $&gm6_us"
echo "rz_kohm = $&rz_kohm"
echo "rz_gm6 = $&rz_gm6"
.endc

.end
