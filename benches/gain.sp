armreadout gain, two rows at two pixel levels

.include spice/armreadout.spice
.include benches/parts/pixel.spice
.include benches/parts/next_stage.spice
.include benches/parts/surroundings.spice

.param code=1
.include benches/parts/gain_code.spice
.param fd_small={fd_reset - 0.2*fd_step} fd_large={fd_reset - fd_step}

* the second row's reset, where a bench that starts in another code changes to code
.param code_change=3.3u

* supply, behind the surroundings' source impedance
vsupply supply 0 {vdd}
vground vss 0 0

* reference, 0.8 V
vvref vref_source 0 0.8

* clocks, 2 ns edges
vreset reset_source 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 3u 0 3.002u {vdd} 4u {vdd} 4.002u 0)
vsel sel_source 0 {vdd}
vsample sample_source 0 pwl(0 {vdd} 2.7u {vdd} 2.702u 0 3u 0 3.002u {vdd} 5.7u {vdd} 5.702u 0)

* floating diffusion, reset level then a 50 ns transfer fall in each row
vfd fd_drive 0 pwl(0 {fd_reset} 1.2u {fd_reset} 1.25u {fd_small} 3u {fd_small} 3.05u {fd_reset} 4.2u {fd_reset} 4.25u {fd_large})

xrig supply vdd vss vref_source vref reset_source reset sel_source sample_source sample fd_drive col surroundings
* feedback bank code
xcode supply vss cf1 cf2 cf4 gain_code first={code_first} next={code} change={code_change} swing={vdd}

xdut vdd vss col vref reset cf1 cf2 cf4 out armreadout
xnext vdd vss out sample held next_stage

.control
set num_threads=1
save v(out) v(col) v(xdut.x) v(vref)
tran 1n 6u 0 2n

* a failed measure keeps its old value, so every one starts from a marker
let unset = 1e30
let col_before1 = unset
let col_sample1 = unset
let out_sample1 = unset
let x_reset1 = unset
let col_before2 = unset
let col_sample2 = unset
let out_sample2 = unset
let x_reset2 = unset
let vref_sample = unset
meas tran col_before1 find v(col) at=1.199u
meas tran col_sample1 find v(col) at=2.7u
meas tran out_sample1 find v(out) at=2.7u
meas tran x_reset1 find v(xdut.x) at=0.999u
meas tran col_before2 find v(col) at=4.199u
meas tran col_sample2 find v(col) at=5.7u
meas tran out_sample2 find v(out) at=5.7u
meas tran x_reset2 find v(xdut.x) at=3.999u
meas tran vref_sample find v(vref) at=2.7u
let missing = (col_before1 >= unset) + (col_sample1 >= unset) + (out_sample1 >= unset) + (x_reset1 >= unset) + (col_before2 >= unset) + (col_sample2 >= unset) + (out_sample2 >= unset) + (x_reset2 >= unset) + (vref_sample >= unset)

* dvcol is positive for a falling column
if missing = 0 and abs(x_reset1 - vref_sample) < 0.05 and abs(x_reset2 - vref_sample) < 0.05
  let dvcol1_v = col_before1 - col_sample1
  let dvcol2_v = col_before2 - col_sample2
  let gain = (out_sample2 - out_sample1)/(dvcol2_v - dvcol1_v)
  let gain_ratio = gain/gain_nominal
  let read_error2_mv = 1e3*abs(out_sample2 - vref_sample - gain_nominal*dvcol2_v)
  echo "dvcol1_v = $&dvcol1_v"
  echo "dvcol2_v = $&dvcol2_v"
  echo "out1_v = $&out_sample1"
  echo "out2_v = $&out_sample2"
  echo "gain = $&gain"
  echo "gain_ratio = $&gain_ratio"
  echo "read_error2_mv = $&read_error2_mv"
else
  echo "gain: invalid run, no figures"
end
.endc

.end
