armreadout replica bias against a fixed gate, r_z against 1/gm6 at the hold-phase operating point

.include spice/armreadout.spice
.include benches/fixed_gate_core.sp
.include benches/parts/pixel.spice
.include benches/parts/next_stage.spice
.include benches/parts/surroundings.spice

.param code=1
.include benches/parts/gain_code.spice

* the column of this run: 1 replica-biased, 2 fixed gate, each on its own as in the fixed-gate loop bench
.param column=1
.csparam column={column}

* supply, reference and hold-phase levels
vsupply supply 0 {vdd}
vground vss 0 0
vvref vref_source 0 0.8
vreset reset_source 0 0
vsel sel_source 0 {vdd}
vsample sample_source 0 {vdd}
vfd fd_drive 0 {fd_reset}

* feedback bank code
xcode supply vss cf1 cf2 cf4 gain_code first={code_first} next={code} change={code_change} swing={vdd}

.if (column == 1)
* replica-biased column
xcore vdd vss col vref reset cf1 cf2 cf4 x out out armreadout_core
.else
* fixed-gate column
xcore vdd vss col vref reset cf1 cf2 cf4 x out out armreadout_fixed_core
.endif

* measurement aid, as in the hold-loop bench
raid out x 1g noisy=0
xrig supply vdd vss vref_source vref reset_source reset sel_source sample_source sample fd_drive col surroundings
xnext vdd vss out sample held next_stage

.control
set num_threads=1
set variant = replica
if column = 2
  set variant = fixed
end

optran 1 1 1 0 10u 0
op

* the probes name schematic devices, so this deck runs on the schematic netlists alone
let out_v = v(out)
let vrz_v = v(xcore.vrz)
let rz_gm6 = @n.xcore.xota.xm6.nsg13_hv_nmos[gm] / @n.xcore.xota.xmz.nsg13_hv_nmos[gds]
let rz_kohm = 1e-3 / @n.xcore.xota.xmz.nsg13_hv_nmos[gds]
let gm6_us = 1e6 * @n.xcore.xota.xm6.nsg13_hv_nmos[gm]
let m6_margin_v = @n.xcore.xota.xm6.nsg13_hv_nmos[vds] - @n.xcore.xota.xm6.nsg13_hv_nmos[vdss]
let m7_margin_v = @n.xcore.xota.xm7.nsg13_hv_pmos[vds] - @n.xcore.xota.xm7.nsg13_hv_pmos[vdss]
let out_error_v = abs(out_v - v(x))
echo "out_{$variant}_v = $&out_v"
echo "vrz_{$variant}_v = $&vrz_v"
echo "m6_margin_{$variant}_v = $&m6_margin_v"
echo "m7_margin_{$variant}_v = $&m7_margin_v"
if out_error_v gt 10m or m6_margin_v le 0 or m7_margin_v le 0
  echo "fixed_gate_replica: $variant column's out away from x or output stage out of saturation, no figures"
else
  echo "gm6_{$variant}_us = $&gm6_us"
  echo "rz_{$variant}_kohm = $&rz_kohm"
  echo "rz_gm6_{$variant} = $&rz_gm6"
end
.endc

.end
