armreadout input-referred noise estimate from .noise of the reset and hold phases

.include spice/armreadout.spice
.include benches/parts/pixel.spice
.include benches/parts/next_stage.spice
.include benches/parts/surroundings.spice

.param fd_reset=2.6

* supply, behind the surroundings' source impedance
vsupply supply 0 {vdd}
vground vss 0 0

* reference, 0.8 V
vvref vref_source 0 0.8

* hold phase first: reset low, row selected, sampling switch closed
vreset reset_source 0 0
vsel sel_source 0 {vdd}
vsample sample_source 0 {vdd}
vfd fd_drive 0 {fd_reset} ac 1

* the column
xcore vdd vss col vref reset x out out armreadout_core

* measurement aid, not part of the column: with reset low nothing else sets x at dc.
* 1 Gohm with Cf puts a pole near 0.6 kHz, far below the crossover, and adds no noise.
raid out x 1g noisy=0

xrig supply vdd vss vref_source vref reset_source reset sel_source sample_source sample fd_drive col surroundings
xnext vdd vss out sample held next_stage

.control
set num_threads=1

* a failed op must leave no node voltages rather than fall back to a transient one
optran 1 1 1 0 10u 0

* hold phase
op
let op_out_v = v(out)
let op_x_v = v(x)
let op_m1_vds_v = @n.xcore.xota.xm1.nsg13_hv_pmos[vds]
let op_m1_vdsat_v = @n.xcore.xota.xm1.nsg13_hv_pmos[vdss]
let op_m2_vds_v = @n.xcore.xota.xm2.nsg13_hv_pmos[vds]
let op_m2_vdsat_v = @n.xcore.xota.xm2.nsg13_hv_pmos[vdss]
let op_m4_vds_v = @n.xcore.xota.xm4.nsg13_hv_nmos[vds]
let op_m4_vdsat_v = @n.xcore.xota.xm4.nsg13_hv_nmos[vdss]
let op_m6_vds_v = @n.xcore.xota.xm6.nsg13_hv_nmos[vds]
let op_m6_vdsat_v = @n.xcore.xota.xm6.nsg13_hv_nmos[vdss]
let op_m7_vds_v = @n.xcore.xota.xm7.nsg13_hv_pmos[vds]
let op_m7_vdsat_v = @n.xcore.xota.xm7.nsg13_hv_pmos[vdss]
let vdd_value = v(supply)
set supply_level = "$&vdd_value"
echo "op_out_v = $&op_out_v"
echo "op_x_v = $&op_x_v"
echo "op_m1_vds_v = $&op_m1_vds_v"
echo "op_m1_vdsat_v = $&op_m1_vdsat_v"
echo "op_m2_vds_v = $&op_m2_vds_v"
echo "op_m2_vdsat_v = $&op_m2_vdsat_v"
echo "op_m4_vds_v = $&op_m4_vds_v"
echo "op_m4_vdsat_v = $&op_m4_vdsat_v"
echo "op_m6_vds_v = $&op_m6_vds_v"
echo "op_m6_vdsat_v = $&op_m6_vdsat_v"
echo "op_m7_vds_v = $&op_m7_vds_v"
echo "op_m7_vdsat_v = $&op_m7_vdsat_v"

* capacitances of this run: the cell's 8 and 2 units, the next stage's hold, and on x the input
* gate, the switch junctions and the wire
let cs = @c.xcore.xcds.xcs1.c1[capacitance] + @c.xcore.xcds.xcs2.c1[capacitance] + @c.xcore.xcds.xcs3.c1[capacitance] + @c.xcore.xcds.xcs4.c1[capacitance]
let cs = cs + @c.xcore.xcds.xcs5.c1[capacitance] + @c.xcore.xcds.xcs6.c1[capacitance] + @c.xcore.xcds.xcs7.c1[capacitance] + @c.xcore.xcds.xcs8.c1[capacitance]
let cf = @c.xcore.xcds.xcf1.c1[capacitance] + @c.xcore.xcds.xcf2.c1[capacitance]
let csample = @c.xnext.xchold.c1[capacitance]
let cx = @n.xcore.xota.xm1.nsg13_hv_pmos[cgg] + @n.xcore.xcds.xmn.nsg13_hv_nmos[cjd] + @n.xcore.xcds.xmd.nsg13_hv_nmos[cjd] + @n.xcore.xcds.xmd.nsg13_hv_nmos[cjs] + @n.xcore.xcds.xmp.nsg13_hv_pmos[cjs] + @c.xcore.xwire_x.c1[capacitance]
echo "cs_f = $&cs"
echo "cf_f = $&cf"
echo "csample_f = $&csample"
echo "cx_f = $&cx"

* one summary point per frequency, so that the first plot of each analysis holds every device's
* spectrum. Integrated from 1 kHz, far below the 333 kHz row rate that the double sampling works at.
noise v(out) vfd dec 20 1k 10g 1

* reset phase: the charge frozen on x against the column at the reset edge
alter vreset dc = $supply_level
op
noise v(x,col) vfd dec 20 1k 10g 1

* every device of the run, after the block that it belongs to: the ip's blocks, then the bench's
* parts, which the estimate leaves out. A device missing from the lists fails the estimate, because
* the blocks then no longer add up to the total.
set devices = ( ota n.xcore.xota.xm1.nsg13_hv_pmos n.xcore.xota.xm2.nsg13_hv_pmos n.xcore.xota.xm3.nsg13_hv_nmos n.xcore.xota.xm4.nsg13_hv_nmos )
set devices = ( $devices n.xcore.xota.xm5.nsg13_hv_pmos n.xcore.xota.xm6.nsg13_hv_nmos n.xcore.xota.xm7.nsg13_hv_pmos n.xcore.xota.xmz.nsg13_hv_nmos r.xcore.xota.xcc.r1 )
set devices = ( $devices rz_bias n.xcore.xreplica.xm6r.nsg13_hv_nmos n.xcore.xreplica.xmp.nsg13_hv_pmos n.xcore.xreplica.xmzr.nsg13_hv_nmos )
set devices = ( $devices bias n.xcore.xbias.xm1.nsg13_hv_nmos n.xcore.xbias.xm1c.nsg13_hv_nmos n.xcore.xbias.xm2.nsg13_hv_nmos n.xcore.xbias.xm2c.nsg13_hv_nmos )
set devices = ( $devices n.xcore.xbias.xm3.nsg13_hv_pmos n.xcore.xbias.xmref.nsg13_hv_pmos n.xcore.xbias.xrs.nr1 )
set devices = ( $devices n.xcore.xbias.xmpull.nsg13_hv_pmos n.xcore.xbias.xmsense.nsg13_hv_nmos n.xcore.xbias.xmstart.nsg13_hv_nmos )
set devices = ( $devices source n.xcore.xsource.xmfeed.nsg13_hv_pmos n.xcore.xsource.xmbias.nsg13_hv_nmos n.xcore.xsource.xmcascode.nsg13_hv_nmos n.xcore.xsource.xmsink.nsg13_hv_nmos )
set devices = ( $devices cds n.xcore.xcds.xmn.nsg13_hv_nmos n.xcore.xcds.xmp.nsg13_hv_pmos n.xcore.xcds.xmd.nsg13_hv_nmos )
set devices = ( $devices n.xcore.xcds.xm1n.nsg13_hv_nmos n.xcore.xcds.xm1p.nsg13_hv_pmos n.xcore.xcds.xm2n.nsg13_hv_nmos n.xcore.xcds.xm2p.nsg13_hv_pmos )
set devices = ( $devices n.xcore.xcds.xm3n.nsg13_hv_nmos n.xcore.xcds.xm3p.nsg13_hv_pmos )
set devices = ( $devices r.xcore.xcds.xcs1.r1 r.xcore.xcds.xcs2.r1 r.xcore.xcds.xcs3.r1 r.xcore.xcds.xcs4.r1 r.xcore.xcds.xcs5.r1 )
set devices = ( $devices r.xcore.xcds.xcs6.r1 r.xcore.xcds.xcs7.r1 r.xcore.xcds.xcs8.r1 r.xcore.xcds.xcf1.r1 r.xcore.xcds.xcf2.r1 )
set devices = ( $devices pixel n.xrig.xpixel.xmsf.nsg13_hv_nmos n.xrig.xpixel.xmsel.nsg13_hv_nmos n.xrig.xpixel.xrfd.nr1 r.xrig.xpixel.xcfd.r1 )
set devices = ( $devices rig n.xrig.xrsupply.nr1 n.xrig.xrvref.nr1 n.xrig.xrreset.nr1 n.xrig.xrsel.nr1 n.xrig.xrsample.nr1 r.xrig.xline.xline.r1 )
set devices = ( $devices next n.xnext.xmn.nsg13_hv_nmos n.xnext.xmp.nsg13_hv_pmos n.xnext.xinvn.nsg13_hv_nmos n.xnext.xinvp.nsg13_hv_pmos r.xnext.xchold.r1 )

* each device's spectrum integrated over frequency and summed by block. A word without a dot
* names a block and closes the one before it.
set phase = hold
foreach spectra noise1 noise3
  setplot $spectra
  let power = integ(onoise_spectrum * onoise_spectrum)
  let last = length(power) - 1
  let part = sqrt(power[last])
  echo "noise_{$phase}_total_v = $&part"

  set block = none
  foreach word $devices end
    strstr position $word "."
    if $position lt 0
      strcmp first $block "none"
      if $first ne 0
        let part = sqrt(power[last])
        echo "noise_{$phase}_{$block}_v = $&part"
      end
      set block = $word
      let power = 0
    else
      let density = onoise_$word
      let power = power + integ(density * density)
    end
  end
  set phase = reset
end
.endc

.end
