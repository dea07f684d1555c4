armreadout offset, one row with no signal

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

* clocks, 2 ns edges
vreset reset_source 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
vsel sel_source 0 {vdd}
vsample sample_source 0 pwl(0 {vdd} 2.7u {vdd} 2.702u 0)

* floating diffusion held at its reset level, no transfer
vfd fd_drive 0 {fd_reset}

xrig supply vdd vss vref_source vref reset_source reset sel_source sample_source sample fd_drive col surroundings
* feedback bank code
xcode supply vss cf1 cf2 cf4 gain_code first={code_first} next={code} change={code_change} swing={vdd}

xdut vdd vss col vref reset cf1 cf2 cf4 out armreadout
xnext vdd vss out sample held next_stage

.control
set num_threads=1
save v(out) v(xdut.x) v(vref)
tran 1n 3u 0 2n

* a failed measure keeps its old value, so every one starts from a marker
let unset = 1e30
let out_sample = unset
let x_reset = unset
let vref_sample = unset
meas tran out_sample find v(out) at=2.7u
meas tran x_reset find v(xdut.x) at=0.999u
meas tran vref_sample find v(vref) at=2.7u
let missing = (out_sample >= unset) + (x_reset >= unset) + (vref_sample >= unset)

* input referred through the gain of 4, signed
if missing = 0 and abs(x_reset - vref_sample) < 0.05
  let offset_mv = 1e3*(out_sample - vref_sample)/4
  echo "out_sample_v = $&out_sample"
  echo "offset_mv = $&offset_mv"
else
  echo "offset: invalid run, no figures"
end
.endc

.end
