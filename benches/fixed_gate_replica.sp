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
xcore_replica vdd_replica vss col_replica vref_replica reset_replica cf1 cf2 cf4 x_replica out_replica out_replica armreadout_core
raid_replica out_replica x_replica 1g noisy=0
xrig_replica supply vdd_replica vss vref_source vref_replica reset_source reset_replica sel_source sample_source sample_replica fd_drive col_replica surroundings
xnext_replica vdd_replica vss out_replica sample_replica held_replica next_stage

.else
* fixed-gate column
xcore_fixed vdd_fixed vss col_fixed vref_fixed reset_fixed cf1 cf2 cf4 x_fixed out_fixed out_fixed armreadout_fixed_core
raid_fixed out_fixed x_fixed 1g noisy=0
xrig_fixed supply vdd_fixed vss vref_source vref_fixed reset_source reset_fixed sel_source sample_source sample_fixed fd_drive col_fixed surroundings
xnext_fixed vdd_fixed vss out_fixed sample_fixed held_fixed next_stage
.endif

.control
set num_threads=1
set variant = replica
if column = 2
  set variant = fixed
end

optran 1 1 1 0 10u 0
op

* the probes name schematic devices, so this deck runs on the schematic netlists alone
let out_v = v(out_{$variant})
let vrz_v = v(xcore_{$variant}.vrz)
let rz_gm6 = @n.xcore_{$variant}.xota.xm6.nsg13_hv_nmos[gm] / @n.xcore_{$variant}.xota.xmz.nsg13_hv_nmos[gds]
let rz_kohm = 1e-3 / @n.xcore_{$variant}.xota.xmz.nsg13_hv_nmos[gds]
let gm6_us = 1e6 * @n.xcore_{$variant}.xota.xm6.nsg13_hv_nmos[gm]
let m6_margin_v = @n.xcore_{$variant}.xota.xm6.nsg13_hv_nmos[vds] - @n.xcore_{$variant}.xota.xm6.nsg13_hv_nmos[vdss]
let m7_margin_v = @n.xcore_{$variant}.xota.xm7.nsg13_hv_pmos[vds] - @n.xcore_{$variant}.xota.xm7.nsg13_hv_pmos[vdss]
let out_error_v = abs(out_v - v(x_{$variant}))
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
