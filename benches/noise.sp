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

* measurement aid, not part of the column: one mim unit of the cds's size, both plates on vss, so
* that the run's corner gives the unit without naming a device inside the cds. It is the core
* element of the kit's cap_cmim, sized in um as that subcircuit sizes it, because the cap_cmim's
* series resistor would add a device of no block to the spectra.
cunit vss vss cmim_core w=9.075 l=9.075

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
let unit = @cunit[capacitance]
let cs = 8*unit
let on1 = v(cf1) gt vdd_value/2
let on2 = v(cf2) gt vdd_value/2
let on4 = v(cf4) gt vdd_value/2
set bank1_on = "$&on1"
set bank2_on = "$&on2"
set bank4_on = "$&on4"
let cf = unit*(1 + on1 + 2*on2 + 4*on4)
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
* hold loop's crossover, where x is no virtual ground and the ota has little gain left. A switched-in
* unit's current is taken from its bank net behind the switch, whose drop at 20 MHz would otherwise
* move cx by up to 30 fF. The drop across a unit's own 55 mohm series resistance is lost in rounding.
ac lin 1 20meg 20meg
let omega = 2*pi*real(frequency)
let unit = @cunit[capacitance]
let charge = (v(x) - v(out))/1e9/j(omega) + 8*unit*(v(x) - v(col)) + unit*(v(x) - v(out))
let charge = charge + $bank1_on*unit*(v(xcore.xcds.bank1) - v(out))
let charge = charge + $bank2_on*2*unit*(v(xcore.xcds.bank2) - v(out))
let charge = charge + $bank4_on*4*unit*(v(xcore.xcds.bank4) - v(out))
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
