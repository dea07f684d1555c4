* armreadout start-up of the constant-gm bias after a supply ramp
.include spice/armreadout.spice
.include benches/parts/pixel.spice
.include benches/parts/next_stage.spice

.csparam tend = {ramp + 20u}
.csparam tmax = {ramp / 500}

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
xdut vdd vss col vref reset out armreadout

.control
set num_threads=1
save @n.xdut.xcore.xbias.xmref.nsg13_hv_pmos[ids] @n.xdut.xcore.xbias.xmstart.nsg13_hv_nmos[ids]
tran $&tmax $&tend 0 $&tmax

* read the last point, and only when the run reached its end
let last = length(time) - 1
let time_last = time[last]
if time_last < tend - tmax
  echo startup: run stopped at $&time_last s before its end at $&tend s so no figures
else
  let start_ua = abs(@n.xdut.xcore.xbias.xmstart.nsg13_hv_nmos[ids][last]) * 1e6
  let bias_ua = abs(@n.xdut.xcore.xbias.xmref.nsg13_hv_pmos[ids][last]) * 1e6
  echo start_ua = $&start_ua
  if start_ua < 0.01 * bias_ua
    echo bias_ua = $&bias_ua
  else
    echo startup: start-up branch still carries $&start_ua uA so no bias_ua
  end
end
.endc
.end
