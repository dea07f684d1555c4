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

* capacitance on x besides Cs and Cf: input gate, switch junctions, wire
let cx = @n.xcore.xota.xm1.nsg13_hv_pmos[cgg] + @n.xcore.xcds.xmn.nsg13_hv_nmos[cjd] + @n.xcore.xcds.xmd.nsg13_hv_nmos[cjd] + @n.xcore.xcds.xmd.nsg13_hv_nmos[cjs] + @n.xcore.xcds.xmp.nsg13_hv_pmos[cjs] + 8f
echo "cx_f = $&cx"

* the cell's unit capacitors, 8 and 2 of 125 fF, and the next stage's 1 pF
echo "cs_f = 1e-12"
echo "cf_f = 0.25e-12"
echo "csample_f = 1e-12"

* integrated from 1 kHz, far below the 333 kHz row rate that the double sampling works at
noise v(out) vfd dec 20 1k 10g
let hold = onoise_total
echo "noise_hold_out_v = $&hold"

* reset phase: the charge frozen on x against the column at the reset edge
alter vreset dc = $supply_level
op
noise v(x, col) vfd dec 20 1k 10g
let reset = onoise_total
echo "noise_reset_v = $&reset"
.endc

.end
