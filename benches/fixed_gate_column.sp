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

xrig supply vdd vss vref_source vref reset_source reset sel_source sample_source sample fd_drive col surroundings

.if (column == 1)
* replica-biased column
xcore vdd vss col vref reset cf1 cf2 cf4 x out out armreadout_core
.elseif (column == 2)
* fixed-gate column
xcore vdd vss col vref reset cf1 cf2 cf4 x out out armreadout_fixed_core
.else
* R_Z = 0 column
xcore vdd vss col vref reset cf1 cf2 cf4 x out out armreadout_shorted_core
.endif

xnext vdd vss out sample held next_stage

.control
set num_threads=1
set variant = replica
if column = 2
  set variant = fixed
end
if column = 3
  set variant = shorted
end

save v(out) v(col) v(x) v(vref)
tran 1n 5.7u 0 2n

* a failed measure keeps its old value, so every one starts from a marker
let unset = 1e30
let col_before = unset
let col_sample = unset
let out_before = unset
let out_final = unset
let x_reset = unset
let vref_sample = unset
meas tran col_before find v(col) at=1.199u
meas tran col_sample find v(col) at=2.7u
meas tran out_before find v(out) at=1.199u
meas tran out_final find v(out) at=5.7u
meas tran x_reset find v(x) at=0.999u
meas tran vref_sample find v(vref) at=2.7u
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
  wrdata out_{$variant}.txt v(out)
  echo $&step_out > step.txt
else
  echo "fixed_gate_column: invalid run of the $variant column, no waveform"
end
.endc

.end
