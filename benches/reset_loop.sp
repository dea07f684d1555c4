armreadout reset-phase (autozero) loop gain, broken at the ota output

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

* reset phase: reset high, row selected, sampling switch closed
vreset reset_source 0 {vdd}
vsel sel_source 0 {vdd}
vsample sample_source 0 {vdd}
vfd fd_drive 0 {fd_reset}

* the column, with ota_out split from out
* feedback bank code
xcode supply vss cf1 cf2 cf4 gain_code first={code_first} next={code} change={code_change} swing={vdd}

xcore vdd vss col vref reset cf1 cf2 cf4 x ota_out out armreadout_core

* loop probe: series voltage and shunt current injection
vprobe out ota_out dc 0 ac 0
iprobe vss ota_out dc 0 ac 0

* measurement aid for the reset gate's on-resistance, zero in the loop analyses
igate out x dc 0 ac 0

xrig supply vdd vss vref_source vref reset_source reset sel_source sample_source sample fd_drive col surroundings
xnext vdd vss out sample held next_stage

.control
set num_threads=1
let unset = 1e30

* deselect the transient operating point that ngspice falls back to when newton, gmin and
* source stepping all fail. A failed op then leaves no node voltages, and no figure is printed.
optran 1 1 1 0 10u 0
op

let op_out = unset
let op_out = v(out)
if op_out ge unset
  echo "reset_loop: no dc operating point, no figures"
  quit
end

echo "reset_loop: out $&op_out V"

* voltage injection, then current injection
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 50 1 1g
let tv = -v(ota_out)/v(out)
let stage1 = abs(v(xcore.xota.n1)/v(x))
let stage2 = abs(v(ota_out)/v(xcore.xota.n1))
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 1 1g
let iload = -i(vprobe)
let ti = (1 - iload)/iload

* middlebrook's general result from the two injections
let tloop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tloop_db = db(tloop)
let tloop_deg = 180/pi*cph(tloop)

let ugf = unset
let phase_ugf = unset
let phase_start = unset
meas ac ugf when tloop_db=0 fall=1
meas ac phase_ugf find tloop_deg at=ugf
meas ac phase_start find tloop_deg at=1

* a loop that starts away from 0 deg is not negative feedback
if ugf ge unset or phase_ugf ge unset or abs(phase_start) gt 45
  echo "reset_loop: no crossover or wrong loop sign, no figures"
  quit
end

* a stage out of saturation has lost its gain at dc, and the whole must keep the 74 dB budget
let stage1_gain = ac1.stage1[0]
let stage2_gain = ac1.stage2[0]
let a0_db = db(stage1_gain*stage2_gain)
echo "stage1_gain = $&stage1_gain"
echo "stage2_gain = $&stage2_gain"
echo "a0_db = $&a0_db"
if stage1_gain lt 20 or stage2_gain lt 20 or a0_db lt 74
  echo "reset_loop: an ota stage out of saturation, no figures"
  quit
end
let pm_deg = 180 + phase_ugf
let ugf_mhz = ugf/1e6
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"

* reset gate on-resistance: 1 A from out into x at 1 Hz returns through the gate alone, since Cf
* and everything else on x is an open circuit there
alter vprobe acmag=0
alter iprobe acmag=0
alter igate acmag=1
ac lin 1 1 1
let ron_kohm = 1e-3*abs(v(x) - v(out))
echo "ron_kohm = $&ron_kohm"
.endc

.end
