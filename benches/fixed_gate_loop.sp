armreadout replica bias against a fixed gate and R_Z = 0, hold-phase and reset-phase loop gain of one column, broken at the ota output

.include spice/armreadout.spice
.include benches/fixed_gate_core.sp
.include benches/parts/pixel.spice
.include benches/parts/next_stage.spice
.include benches/parts/surroundings.spice

.param code=1
.include benches/parts/gain_code.spice
.csparam supply_level={vdd}

* the column of this run: 1 replica-biased, 2 fixed gate, 3 R_Z = 0. Each runs on its own, because
* an operating point of all three in one matrix failed at cold 3.6 V corners where each alone converges.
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
* replica-biased column, with ota_out split from out
xcore vdd vss col vref reset cf1 cf2 cf4 x ota_out out armreadout_core
.elseif (column == 2)
* fixed-gate column
xcore vdd vss col vref reset cf1 cf2 cf4 x ota_out out armreadout_fixed_core
.else
* R_Z = 0 column
xcore vdd vss col vref reset cf1 cf2 cf4 x ota_out out armreadout_shorted_core
.endif

* loop probe, measurement aid and surroundings, as in the loop benches
vprobe out ota_out dc 0 ac 0
iprobe vss ota_out dc 0 ac 0
raid out x 1g noisy=0
xrig supply vdd vss vref_source vref reset_source reset sel_source sample_source sample fd_drive col surroundings
xnext vdd vss out sample held next_stage

.control
set num_threads=1
let unset = 1e30

set variant = replica
if column = 2
  set variant = fixed
end
if column = 3
  set variant = shorted
end

* no transient operating point, as in the hold-loop bench
optran 1 1 1 0 10u 0

* the hold phase, then the reset phase with reset high. In the reset phase the aid lies across a
* reset switch of about 0.5 kohm, so the loop is that of the reset-loop bench.
foreach phase 0 1
  set label = hold
  if $phase = 1
    set label = reset
    alter vreset dc = $&supply_level
  end

  op
  set op_plot = $curplot
  let op_out_v = unset
  let op_x_v = unset
  let op_out_v = v(out)
  let op_x_v = v(x)
  echo "{$label}_op_out_{$variant}_v = $&op_out_v"
  echo "{$label}_op_x_{$variant}_v = $&op_x_v"
  let valid = op_out_v lt unset and abs(op_out_v - op_x_v) le 10m

  * voltage injection, then current injection
  alter vprobe acmag=1
  alter iprobe acmag=0
  ac dec 50 1 1g
  set voltage_plot = $curplot
  let tv = -v(ota_out)/v(out)
  let stage1 = abs(v(xcore.xota.n1)/v(x))
  let stage2 = abs(v(ota_out)/v(xcore.xota.n1))
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 50 1 1g

  * middlebrook's general result from the two injections
  let iload = -i(vprobe)
  let ti = (1 - iload)/iload
  let tv = {$voltage_plot}.tv
  let tloop = (tv*ti - 1)/(tv + ti + 2)
  let tloop_db = db(tloop)
  let tloop_deg = 180/pi*cph(tloop)

  let ugf = unset
  let phase_ugf = unset
  let phase_start = unset
  meas ac ugf when tloop_db=0 fall=1
  meas ac phase_ugf find tloop_deg at=ugf
  meas ac phase_start find tloop_deg at=1

  let stage1_gain = {$voltage_plot}.stage1[0]
  let stage2_gain = {$voltage_plot}.stage2[0]
  let a0_db = db(stage1_gain*stage2_gain)
  echo "{$label}_stage1_gain_{$variant} = $&stage1_gain"
  echo "{$label}_stage2_gain_{$variant} = $&stage2_gain"
  echo "{$label}_a0_{$variant}_db = $&a0_db"

  * the checks of the loop benches
  let valid = {$op_plot}.valid
  let crossed = ugf lt unset and phase_ugf lt unset and abs(phase_start) le 45
  let saturated = stage1_gain ge 20 and stage2_gain ge 20 and a0_db ge 74
  if valid = 0
    echo "fixed_gate_loop: $label phase, $variant column has no operating point or out too far from x, no loop figures"
  else
    if crossed = 0
      echo "fixed_gate_loop: $label phase, $variant column has no crossover or the wrong loop sign, no loop figures"
    else
      if saturated = 0
        echo "fixed_gate_loop: $label phase, an ota stage of the $variant column out of saturation, no loop figures"
      else
        let pm_deg = 180 + phase_ugf
        let ugf_mhz = ugf/1e6
        echo "{$label}_pm_{$variant}_deg = $&pm_deg"
        echo "{$label}_ugf_{$variant}_mhz = $&ugf_mhz"
      end
    end
  end
end
.endc

.end
