armreadout input-referred noise estimate from .noise of the reset and hold phases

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

* hold phase first: reset low, row selected, sampling switch closed
vreset reset_source 0 0
vsel sel_source 0 {vdd}
vsample sample_source 0 {vdd}
vfd fd_drive 0 {fd_reset} ac 1

* the column
* feedback bank code
xcode supply vss cf1 cf2 cf4 gain_code first={code_first} next={code} change={code_change} swing={vdd}

xcore vdd vss col vref reset cf1 cf2 cf4 x out out armreadout_core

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
let vdd_value = v(supply)
set supply_level = "$&vdd_value"
echo "op_out_v = $&op_out_v"
echo "op_x_v = $&op_x_v"

* the cell's 8 sampling units, the feedback units that the code switches in, and the next
* stage's hold, at this run's corner. A section is on where its port sits above half the supply.
let cs = @c.xcore.xcds.xcs1.c1[capacitance] + @c.xcore.xcds.xcs2.c1[capacitance] + @c.xcore.xcds.xcs3.c1[capacitance] + @c.xcore.xcds.xcs4.c1[capacitance]
let cs = cs + @c.xcore.xcds.xcs5.c1[capacitance] + @c.xcore.xcds.xcs6.c1[capacitance] + @c.xcore.xcds.xcs7.c1[capacitance] + @c.xcore.xcds.xcs8.c1[capacitance]
let on1 = v(cf1) gt vdd_value/2
let on2 = v(cf2) gt vdd_value/2
let on4 = v(cf4) gt vdd_value/2
set section_on = ( $&on1 $&on2 $&on2 $&on4 $&on4 $&on4 $&on4 )
let cf = @c.xcore.xcds.xcf0.c1[capacitance]
let cf = cf + on1*@c.xcore.xcds.xcf1_1.c1[capacitance]
let cf = cf + on2*(@c.xcore.xcds.xcf2_1.c1[capacitance] + @c.xcore.xcds.xcf2_2.c1[capacitance])
let cf = cf + on4*(@c.xcore.xcds.xcf4_1.c1[capacitance] + @c.xcore.xcds.xcf4_2.c1[capacitance] + @c.xcore.xcds.xcf4_3.c1[capacitance] + @c.xcore.xcds.xcf4_4.c1[capacitance])
let csample = @c.xnext.xchold.c1[capacitance]
echo "cs_f = $&cs"
echo "cf_f = $&cf"
echo "csample_f = $&csample"

* ota stage gains at dc
ac lin 1 1 1
let stage1_gain = abs(v(xcore.xota.n1)/v(x))
let stage2_gain = abs(v(out)/v(xcore.xota.n1))
let a0_db = db(stage1_gain*stage2_gain)
echo "stage1_gain = $&stage1_gain"
echo "stage2_gain = $&stage2_gain"
echo "a0_db = $&a0_db"

* cx is what x drives besides the cs and cf units and the aid. It is taken at 20 MHz, ten times the
* hold loop's crossover, where x is no virtual ground and the ota has little gain left. Each unit's
* current is that of its own c1, because the drop across its 55 mohm series r1 is lost in rounding.
ac lin 1 20meg 20meg
let omega = 2*pi*real(frequency)
let charge = (v(x) - v(out))/1e9/j(omega)
foreach unit xcs1 xcs2 xcs3 xcs4 xcs5 xcs6 xcs7 xcs8
  let charge = charge + @c.xcore.xcds.{$unit}.c1[capacitance]*(v(xcore.xcds.{$unit}.1) - v(col))
end
let charge = charge + @c.xcore.xcds.xcf0.c1[capacitance]*(v(xcore.xcds.xcf0.1) - v(out))
let index = 0
foreach unit xcf1_1 xcf2_1 xcf2_2 xcf4_1 xcf4_2 xcf4_3 xcf4_4
  let charge = charge + $section_on[$&index]*@c.xcore.xcds.{$unit}.c1[capacitance]*(v(xcore.xcds.{$unit}.1) - v(out))
  let index = index + 1
end
let cx = -imag(j(omega)*charge/v(x))/omega
echo "cx_f = $&cx"

* one summary point per frequency, so that the first plot of each analysis holds every device's
* spectrum. Integrated from 1 kHz, far below the 333 kHz row rate that the double sampling works at.
noise v(out) vfd dec 20 1k 10g 1

* the spectra are the plot before the integrated totals that .noise leaves current
set filetype=ascii
setplot previous
write noise_hold.raw

* reset phase: the charge frozen on x against the column at the reset edge
alter vreset dc = $supply_level
op
noise v(x,col) vfd dec 20 1k 10g 1
setplot previous
write noise_reset.raw
.endc

.end
