armreadout replica bias against a fixed gate and R_Z = 0, one row read and held by one column

.include spice/armreadout.spice
.include benches/fixed_gate_core.sp
.include benches/parts/pixel.spice
.include benches/parts/next_stage.spice
.include benches/parts/surroundings.spice

.param code=1
.include benches/parts/gain_code.spice
.param fd_signal={fd_reset - fd_step}

* the column of this run: 1 replica-biased, 2 fixed gate, 3 R_Z = 0, each on its own as in the
* fixed-gate loop bench
.param column=1
.csparam column={column}

* supply and reference
vsupply supply 0 {vdd}
vground vss 0 0
vvref vref_source 0 0.8

* clocks, 2 ns edges
vreset reset_source 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
vsel sel_source 0 {vdd}
vsample sample_source 0 {vdd}

* floating diffusion, 50 ns transfer fall
vfd fd_drive 0 pwl(0 {fd_reset} 1.2u {fd_reset} 1.25u {fd_signal})

* feedback bank code
xcode supply vss cf1 cf2 cf4 gain_code first={code_first} next={code} change={code_change} swing={vdd}

.if (column == 1)
* replica-biased column
xrig_replica supply vdd_replica vss vref_source vref_replica reset_source reset_replica sel_source sample_source sample_replica fd_drive col_replica surroundings
xcore_replica vdd_replica vss col_replica vref_replica reset_replica cf1 cf2 cf4 x_replica out_replica out_replica armreadout_core
xnext_replica vdd_replica vss out_replica sample_replica held_replica next_stage

.elseif (column == 2)
* fixed-gate column
xrig_fixed supply vdd_fixed vss vref_source vref_fixed reset_source reset_fixed sel_source sample_source sample_fixed fd_drive col_fixed surroundings
xcore_fixed vdd_fixed vss col_fixed vref_fixed reset_fixed cf1 cf2 cf4 x_fixed out_fixed out_fixed armreadout_fixed_core
xnext_fixed vdd_fixed vss out_fixed sample_fixed held_fixed next_stage

.else
* R_Z = 0 column
xrig_shorted supply vdd_shorted vss vref_source vref_shorted reset_source reset_shorted sel_source sample_source sample_shorted fd_drive col_shorted surroundings
xcore_shorted vdd_shorted vss col_shorted vref_shorted reset_shorted cf1 cf2 cf4 x_shorted out_shorted out_shorted armreadout_shorted_core
xnext_shorted vdd_shorted vss out_shorted sample_shorted held_shorted next_stage
.endif

.control
set num_threads=1
set variant = replica
if column = 2
  set variant = fixed
end
if column = 3
  set variant = shorted
end

save v(out_{$variant}) v(col_{$variant}) v(x_{$variant}) v(vref_{$variant})
tran 1n 5.7u 0 2n

* a failed measure keeps its old value, so every one starts from a marker
let unset = 1e30
let col_before = unset
let col_sample = unset
let out_before = unset
let out_final = unset
let x_reset = unset
let vref_sample = unset
meas tran col_before find v(col_{$variant}) at=1.199u
meas tran col_sample find v(col_{$variant}) at=2.7u
meas tran out_before find v(out_{$variant}) at=1.199u
meas tran out_final find v(out_{$variant}) at=5.7u
meas tran x_reset find v(x_{$variant}) at=0.999u
meas tran vref_sample find v(vref_{$variant}) at=2.7u
let missing = (col_before ge unset) + (col_sample ge unset) + (out_before ge unset) + (out_final ge unset) + (x_reset ge unset) + (vref_sample ge unset)
let x_error_v = abs(x_reset - vref_sample)

* x away from vref at the end of reset means the autozero loop never settled
if missing = 0 and x_error_v lt 0.05
  let dvcol_v = col_before - col_sample
  let step_v = out_final - out_before
  echo "dvcol_{$variant}_v = $&dvcol_v"
  echo "step_{$variant}_v = $&step_v"
  set wr_singlescale
  set wr_vecnames
  wrdata out_{$variant}.txt v(out_{$variant})
  echo $&step_out > step.txt
else
  echo "fixed_gate_column: invalid run of the $variant column, no waveform"
end
.endc

.end
