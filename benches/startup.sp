* armreadout start-up of the constant-gm bias, after a supply ramp and from its zero-current state
.include spice/armreadout.spice
.include benches/parts/pixel.spice
.include benches/parts/next_stage.spice

.param code=1
.include benches/parts/gain_code.spice

.csparam tend = {ramp + 20u}
.csparam tmax = {ramp / 500}
.csparam vdd_level = {vdd}
.csparam release = 200n
.csparam zero_end = {200n + 20u}
.csparam zero_tmax = 4n

* supply ramp through its source impedance
vsupply supply 0 pwl(0 0 {ramp} {vdd})
xrsupply supply vdd vss rppd w=20u l=0.5u
vground vss 0 0

* vref, reset, sampling switch and column follow the supply
vrefsource vref_source 0 pwl(0 0 {ramp} 0.8)
xrvref vref_source vref vss rppd w=2u l=1.27u
vresetsource reset_source 0 pwl(0 0 {ramp} {vdd})
xrreset reset_source reset vss rppd w=0.5u l=1.67u
vsamplesource sample_source 0 pwl(0 0 {ramp} {vdd})
xrsample sample_source sample vss rppd w=0.5u l=1.67u

* the pixel's place is taken by a 10 kohm source at a mid-range column level
vcolumnsource column_source 0 pwl(0 0 {ramp} 1.5)
xrcolumn column_source col vss rppd w=0.5u l=19u
xline col vss column_line

xnext vdd vss out sample held next_stage
* feedback bank code
xcode supply vss cf1 cf2 cf4 gain_code first={code_first} next={code} change={code_change} swing={vdd}

* the column, its core instanced here so that the bias's inner net reads the same drawn or not
xcore vdd vss col vref reset cf1 cf2 cf4 x out out armreadout_core

* bench aid, not part of the column: for the zero start it shorts vbp to vdd, which holds every
* device of the loop at zero current while the start-up pulls against it, and lets go at release.
* It stays open through the ramp start. roff only pulls vbp toward the off state.
vhold hold 0 pwl(0 0 1n 0 2n 0)
shold vdd xcore.vbp hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=100 roff=1e10

* measurement aids, not part of the column: copies of Mref and Mstart whose gates and drains are
* held by VCVS at the voltages of the devices that they copy, so that the currents can be read
* while gm_bias is simulated from its extraction, whose devices are renumbered. The VCVS draw no
* current from vbp or kick. The copies' channel current is read, because their drain current
* carries some 25 uA of charging current in the first 50 ps of the zero start.
erefgate ref_gate 0 xcore.vbp 0 1
erefdrain ref_drain 0 xcore.vbp 0 1
xrefcopy ref_drain ref_gate vdd vdd sg13_hv_pmos w=10u l=1u ng=1 m=1
estartgate start_gate 0 xcore.xbias.kick 0 1
estartdrain start_drain 0 xcore.vbp 0 1
xstartcopy start_drain start_gate vss vss sg13_hv_nmos w=0.5u l=10u ng=1 m=1

.control
set num_threads=1
save @n.xrefcopy.nsg13_hv_pmos[ids] @n.xstartcopy.nsg13_hv_nmos[ids]
let unset = -1

* ramp start, read 20 us after the ramp. The loop's regeneration during a slow ramp stalled the
* extracted column with "timestep too small" (ff, 3.6 V, -20 C, wcs passives), so this run keeps
* charge 100 times tighter than the default. The zero start keeps the default.
option chgtol=1e-16
tran $&tmax $&tend 0 $&tmax
option chgtol=1e-14
let ramp_start_ua = unset
let ramp_bias_ua = unset
let time_last = 0
let last = length(time) - 1
let time_last = time[last]
if time_last < tend - tmax
  echo startup: ramp start stopped at $&time_last s before its end at $&tend s
else
  let start_current = abs(@n.xstartcopy.nsg13_hv_nmos[ids])
  let reference_current = abs(@n.xrefcopy.nsg13_hv_pmos[ids])
  let ramp_start_ua = start_current[last] * 1e6
  let ramp_bias_ua = reference_current[last] * 1e6
end
set ramp_start = "$&ramp_start_ua"
set ramp_bias = "$&ramp_bias_ua"

* zero start: every source at its final level from t = 0, the loop held at zero until release.
* Every node starts at 0 V (uic), because the held state's operating point does not converge
* with the drawn cells extracted (tt, 3.0 V, 85 C), and the aid keeps vbp on vdd from the start.
alter @vsupply[pwl] = [ 0 $&vdd_level 1 $&vdd_level ]
alter @vrefsource[pwl] = [ 0 0.8 1 0.8 ]
alter @vresetsource[pwl] = [ 0 $&vdd_level 1 $&vdd_level ]
alter @vsamplesource[pwl] = [ 0 $&vdd_level 1 $&vdd_level ]
alter @vcolumnsource[pwl] = [ 0 1.5 1 1.5 ]
let release_end = release + 1n
alter @vhold[pwl] = [ 0 1 $&release 1 $&release_end 0 ]
tran $&zero_tmax $&zero_end 0 $&zero_tmax uic
let zero_start_ua = unset
let zero_bias_ua = unset
let kick_ua = unset
let time_last = 0
let last = length(time) - 1
let time_last = time[last]
if time_last < zero_end - zero_tmax
  echo startup: zero start stopped at $&time_last s before its end at $&zero_end s
else
  let start_current = abs(@n.xstartcopy.nsg13_hv_nmos[ids])
  let reference_current = abs(@n.xrefcopy.nsg13_hv_pmos[ids])
  let zero_start_ua = start_current[last] * 1e6
  let zero_bias_ua = reference_current[last] * 1e6
  let kick_ua = vecmax(start_current) * 1e6
end

* both starts or neither, so that one start cannot pass the row for the other
let ramp_start_ua = $ramp_start
let ramp_bias_ua = $ramp_bias
echo startup: ramp start, then zero start
if ramp_bias_ua ge 0
  echo start_ua = $&ramp_start_ua
end
if zero_bias_ua ge 0
  echo start_ua = $&zero_start_ua
  echo kick_ua = $&kick_ua
end
if ramp_bias_ua lt 0 or zero_bias_ua lt 0
  echo startup: a start did not run to its end so no bias_ua
else
  if ramp_start_ua lt 0.01 * ramp_bias_ua and zero_start_ua lt 0.01 * zero_bias_ua
    echo bias_ua = $&ramp_bias_ua
    echo bias_ua = $&zero_bias_ua
  else
    echo startup: reference $&ramp_bias_ua and $&zero_bias_ua uA with $&ramp_start_ua and $&zero_start_ua uA in the start-up branch, so no bias_ua
  end
end
.endc
.end
