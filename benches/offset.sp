armreadout offset, one row with no signal

.include spice/armreadout.spice
.include benches/parts/pixel.spice
.include benches/parts/next_stage.spice

.param fd_reset=2.6

* supply shared by the ip and the pixel
vsupply supply 0 {vdd}
xrsupply supply vdd vss rppd w=20u l=0.5u
vground vss 0 0

* reference, 200 ohm buffer output
vvref vref_source 0 0.8
xrvref vref_source vref vss rppd w=2u l=1.27u

* clocks, 2 ns edges behind 1 kohm drivers
vreset reset_source 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
xrreset reset_source reset vss rppd w=0.5u l=1.67u
vsel sel_source 0 {vdd}
xrsel sel_source sel vss rppd w=0.5u l=1.67u
vsample sample_source 0 pwl(0 {vdd} 2.7u {vdd} 2.702u 0)
xrsample sample_source sample vss rppd w=0.5u l=1.67u

* floating diffusion held at its reset level, no transfer
vfd fd_drive 0 {fd_reset}

xpixel vdd vss col sel fd_drive pixel
xline col vss column_line
xdut vdd vss col vref reset out armreadout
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
