armreadout crosstalk, a full-scale row in one strip beside a dark row in its neighbour

.include spice/armreadout.spice
.include spice/armreadout_pair.spice
.include benches/parts/pixel.spice
.include benches/parts/next_stage.spice
.include benches/parts/surroundings.spice

.param code=1
.include benches/parts/gain_code.spice

* a full-scale output swing of 1.2 V (0.8 to 2.0 V) in the aggressor, through the follower
.param fd_full={fd_reset - 1.2/(gain_nominal*follower_gain)}
.csparam dark_level = {fd_reset}

* supply, behind the surroundings' source impedance
vsupply supply 0 {vdd}
vground vss 0 0

* reference, 0.8 V
vvref vref_source 0 0.8

* clocks, 2 ns edges
vreset reset_source 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
vsel sel_source 0 {vdd}
vsample sample_source 0 pwl(0 {vdd} 2.7u {vdd} 2.702u 0)

* aggressor's floating diffusion falls at the transfer edge, the victim's stays at its reset level
vfd_a fd_a 0 pwl(0 {fd_reset} 1.2u {fd_reset} 1.25u {fd_full})
vfd_b fd_b 0 {fd_reset}

* the rig drives the shared lines and the aggressor's pixel, the victim has a pixel and line of its own
xrig supply vdd vss vref_source vref reset_source reset sel_source sample_source sample fd_a col_a surroundings
xrsel_b sel_source sel_b vss rppd w=0.5u l=1.67u
xpixel_b vdd vss col_b sel_b fd_b pixel
xline_b col_b vss column_line

* feedback bank code
xcode supply vss cf1 cf2 cf4 gain_code first={code_first} next={code} change={code_change} swing={vdd}

xdut vdd vss vref reset cf1 cf2 cf4 col_a out_a col_b out_b armreadout_pair
xnext_a vdd vss out_a sample held_a next_stage
xnext_b vdd vss out_b sample held_b next_stage

.control
set num_threads=1
let unset = 1e30
save v(out_a) v(out_b)

* aggressor stepping, then dark, so that the victim's own offset and injection cancel
tran 1n 2.8u 0 2n
let victim_step = unset
let aggressor_step = unset
meas tran victim_step find v(out_b) at=2.7u
meas tran aggressor_step find v(out_a) at=2.7u
set victim_with = "$&victim_step"
set aggressor_with = "$&aggressor_step"

alter @vfd_a[pwl] = [ 0 $&dark_level 1 $&dark_level ]
tran 1n 2.8u 0 2n
let victim_dark = unset
let aggressor_dark = unset
meas tran victim_dark find v(out_b) at=2.7u
meas tran aggressor_dark find v(out_a) at=2.7u

let victim_step = $victim_with
let aggressor_step = $aggressor_with
let missing = (victim_step >= unset) + (aggressor_step >= unset) + (victim_dark >= unset) + (aggressor_dark >= unset)

* the aggressor must have made its full swing, or the figure says nothing
if missing = 0 and abs(aggressor_step - aggressor_dark - 1.2) lt 0.06
  let aggressor_swing_v = aggressor_step - aggressor_dark
  let crosstalk_mv = 1e3*abs(victim_step - victim_dark)
  echo "aggressor_swing_v = $&aggressor_swing_v"
  echo "crosstalk_mv = $&crosstalk_mv"
else
  echo "crosstalk: invalid run, no figures"
end
.endc

.end
