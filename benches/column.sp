armreadout column, one row read and held

.include spice/armreadout.spice
.include benches/parts/pixel.spice
.include benches/parts/next_stage.spice
.include benches/parts/surroundings.spice

.param code=1
.include benches/parts/gain_code.spice
.param fd_signal={fd_reset - fd_step}

* supply, behind the surroundings' source impedance
vsupply supply 0 {vdd}
vground vss 0 0

* reference, 0.8 V
vvref vref_source 0 0.8

* clocks, 2 ns edges
vreset reset_source 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
vsel sel_source 0 {vdd}
vsample sample_source 0 {vdd}

* floating diffusion, 50 ns transfer fall
vfd fd_drive 0 pwl(0 {fd_reset} 1.2u {fd_reset} 1.25u {fd_signal})

xrig supply vdd vss vref_source vref reset_source reset sel_source sample_source sample fd_drive col surroundings
* feedback bank code
xcode supply vss cf1 cf2 cf4 gain_code first={code_first} next={code} change={code_change} swing={vdd}

xdut vdd vss col vref reset cf1 cf2 cf4 out armreadout
xnext vdd vss out sample held next_stage

.control
set num_threads=1
save v(out) v(col) v(xdut.x) v(vref) v(supply) i(vsupply)
tran 1n 5.7u 0 2n

* a failed measure keeps its old value, so every one starts from a marker
let unset = 1e30
let col_before = unset
let col_sample = unset
let out_before = unset
let out_sample = unset
let out_final = unset
let x_reset = unset
let vref_sample = unset
let supply_mean = unset
meas tran col_before find v(col) at=1.199u
meas tran col_sample find v(col) at=2.7u
meas tran out_before find v(out) at=1.199u
meas tran out_sample find v(out) at=2.7u
meas tran out_final find v(out) at=5.7u
meas tran x_reset find v(xdut.x) at=0.999u
meas tran vref_sample find v(vref) at=2.7u
let supply_power = -v(supply)*i(vsupply)
meas tran supply_mean avg supply_power from=0 to=3u
let missing = (col_before >= unset) + (col_sample >= unset) + (out_before >= unset) + (out_sample >= unset) + (out_final >= unset) + (x_reset >= unset) + (vref_sample >= unset) + (supply_mean >= unset)

* x away from vref at the end of reset means the autozero loop never settled
if missing = 0 and abs(x_reset - vref_sample) < 0.05
  let dvcol_v = col_before - col_sample
  let out_sample_v = out_sample
  let step_v = out_final - out_before
  let read_error_mv = 1e3*abs(out_sample - vref_sample - gain_nominal*dvcol_v)
  let power_mw = 1e3*supply_mean
  echo "dvcol_v = $&dvcol_v"
  echo "out_sample_v = $&out_sample_v"
  echo "step_v = $&step_v"
  echo "read_error_mv = $&read_error_mv"
  echo "power_mw = $&power_mw"
  echo "step_nominal_v = $&step_out"
  set wr_singlescale
  set wr_vecnames
  wrdata out.txt v(out)
  echo $&step_out > step.txt
else
  echo "column: invalid run, no figures"
end
.endc

.end
