Design failures
===============

Each entry is a failure met while the first transistor cut of the column was designed, with its cause and the fix that was made.

Bias current followed the supply
--------------------------------

Without cascodes the beta multiplier's reference moved 5.6% from 3.0 to 3.6 V (9.68 to 10.24 uA at tt), because the drain of M2 followed the supply. NMOS cascodes M1C and M2C pin the drain of M2 near that of M1, and the reference now moves 0.8% over the same range (operating-point runs of gm_bias with its loads, outside the sign-off).

PMOS cascodes ran out of headroom
---------------------------------

PMOS cascodes with stacked diodes, added as well, left M2C in triode at ss, -20 C and 3.0 V (0.06 V across it, in an operating-point run outside the sign-off), because their body effect took up the headroom. They were dropped.

Start-up pull-up drew current while running
-------------------------------------------

A 0.5u/20u pull-up with its gate on vss drew 2.3 uA at tt and 3.4 uA at ff_cold and 3.6 V, a quarter of the reference. The pull-up is 0.5u/50u with its gate on vnc, and draws 0.13 uA at tt (operating-point run outside the sign-off).

Nulling device too wide
-----------------------

The first MZ (w=12u, two fingers) gave R_Z·gm6 of 0.94 at tt (operating-point run of the unity-gain OTA, outside the sign-off), below the range of 1.0 to 2.0. The replica's diode and MZ had different finger widths, so their threshold and mobility differed. MZ was rebuilt from 22 fingers of 0.3 um, the width of the replica diode MZR, which put k at about 1.2. The sign-off run then read 1.156 to 1.222 over the corners (rz_gm6 of the hold_loop bench, a figure that has since moved to the replica testbench).

Nulling resistance tracked poorly over corners
----------------------------------------------

With MZR at a lower overdrive than MZ, k spread from 1.13 to 1.31 over the four corners (operating-point runs outside the sign-off). MZR was sized for an overdrive of about 0.7 V, with the same finger width as MZ, and the spread fell to 1.16 to 1.22 (operating point of the unity-gain OTA, out at vref).

Loop benches voided by an output redirection
--------------------------------------------

A ``let`` with two ``>`` comparisons was read by ngspice as output redirection, and the run stopped with "ambiguous output redirect". The loop benches compare with ``gt``, ``ge`` and ``le``.

Figures lost between plots
--------------------------

A vector made in the operating-point plot (the reset gate's on-resistance, the supply level of the noise bench) no longer exists once an AC or noise analysis has made a new plot. Such values are kept in string variables.

Charge cancellation depended on the reset edge
----------------------------------------------

With a single inverter and the reset NMOS gated straight from the bench, the residual charge on x ranged from -1.2 to -8 mV input-referred over edges of 0.5 to 5 ns and the corners (scratch runs with a stand-in OTA, outside the sign-off). A slow edge lets the OTA absorb most of the NMOS's charge while the dummy's charge lands fully on x. Reset is now buffered inside the cds cell: two inverters give the NMOS a fast edge, and a third makes reset_b after the NMOS is off. The PMOS went from 1 um to 0.5 um to cut its gate feedthrough. The residual fell to -0.14 to -1.4 mV in the same runs. With the current cells, the charge that reaches x is -0.13 to -0.68 fC over the corners (copies of the offset deck with mismatch off, on the first OTA sizing).

Column line model did not converge
----------------------------------

Splitting the 2 pF column line with rppd segments gave a singular matrix at an inner node and r3_cmc vmax warnings. The bench part is one 2 pF cap_cmim.

Noise estimate over its limit
-----------------------------

The first OTA (20 uA tail, gm1 75 uS, Cc 1 pF) gave an estimate of 256.7 uV at tt and 85 C (signoff sim, bench noise), against 250 uV. The per-instance totals that ngspice prints for the input devices each came out larger than the whole output noise, so they pointed at flicker noise by mistake. Summing the noise sources themselves showed channel thermal and induced gate noise of the first stage as the main part, with flicker from M1 to M4 at 4 to 7%. The tail was doubled to 40 uA (gm1 150 uS) together with Cc to 2 pF, so that f_u and the margins stayed, and the mirror went to W/L = 2 at L = 4 um to lower gm3/gm1. The estimate fell to 228.5 uV at tt (signoff sim, bench noise).

First stage in triode gave a low noise figure
---------------------------------------------

A mirror of W/L below 1 at L = 6 um raised the mirror node to 1.5 to 1.9 V and pushed M1 into triode when hot (operating-point runs outside the sign-off), and the noise bench then read a falsely low 170 to 174 uV. The mirror is 8u/4u, which keeps 0.30 V of margin on M1. The noise estimate now gives no figure unless M1, M2 and M4 are saturated as well as M6 and M7.

Shared bench part moved the offset samples
------------------------------------------

When the source impedances, the pixel, the column line and the next stage of six decks went into one bench part, the offset bench at tt gave a sigma of 0.454 mV over its 30 samples instead of 0.510 mV (signoff sim, bench offset, before and after). The next stage's devices now expanded before the column's, which changed the order of the mismatch draws, so the column drew other samples. The next stage stays in each deck after the column, and the offset bench gives 0.5097 mV again (signoff sim, bench offset, tt); the other five decks gave the same figures at tt as before.

Gate straps of the device generator too close to the strips
-----------------------------------------------------------

The first OTA layout joined each row's gates with the generator's own straps (conn_gates 1). Magic's DRC of that script (drc check in a scratch run, outside the sign-off) gave 342 Metal2 spacing errors (M2.b), because the strap lies 0.105 um above the source and drain strips. The rows are now drawn without the straps, and the gates are joined by metal3 tracks over their contacts.

Contacts of the nulling device below minimum area
-------------------------------------------------

On the 0.3 um fingers of MZ the generator's source and drain pads are 0.063 um² in Metal1 and 0.058 um² in Metal2, below M1.d and M2.d (the same Magic DRC run). The gate contacts above and below lay 0.16 um from the pads, so the pads could not grow. MZ now has gate contacts on top only (botc 0), and its pads are drawn downwards to 0.117 um² and 0.15 um².

pSD too close to the nulling device's gates
-------------------------------------------

With the gate contacts on top only, the kit's DRC deck gave 22 pSD.j and 22 pSD.j1 errors along the bottom of MZ's guard ring (signoff run signoff/ota.toml --only drc), because the generator kept the ring where a contact row would have been. The ring was moved out by set_y_to_guard 0.7, and the next run of the same check found no error.

Loop bench can't probe the extracted OTA
----------------------------------------

The first full run of the drawn OTA (signoff run signoff/ota.toml -j 2) gave no phase_margin at any corner: "no such device or model name n.xcore.xota.xm6.nsg13_hv_nmos". The extracted netlist numbers its transistors, one per finger (X0 to X62), so the schematic names xm6, xmz and xm7 that hold_loop probes for R_Z·gm6 and the saturation margins no longer exist. reset_loop and noise probe the OTA the same way. A copy of hold_loop with each probe summed over the extracted fingers, run outside the sign-off on the same extracted netlist, gave a phase margin of 91.46 to 92.36 deg and R_Z·gm6 of 1.156 to 1.222 over the four corners, the schematic's figures.

The loop benches now judge the operating point by node voltages alone. They measure the gain of each OTA stage from their own AC run (n1 against x, and out against n1) and give no figure unless each stage has a gain of at least 20 and the two together at least 74 dB. At tt the stages read 227 and 81. With vref moved to 0.25 V in a copy of hold_loop, which puts M6 in triode, they read 6.0 and 1.6 and no figure was printed (signoff sim, bench hold_loop, tt). R_Z·gm6 moved to the replica testbench, which probes the schematic devices and runs in ``make crossings`` with the schematic netlists. A capacitance-only extraction leaves the operating point as it is.

Replica diode's contact strips under the metal1 area rule
----------------------------------------------------------

The first drawn rz_bias failed M1.d four times in the kit's deck (signoff run signoff/rz_bias.toml --only drc,lvs), at the contact strips of MZR. A 0.3 um finger gives the generator's metal1 strips an area of 0.063 um², under the 0.09 um² minimum. Each strip is extended by 0.25 um of metal1 below the diffusion, and the deck finds no error.

Wide-metal spacing missed between two wide lines
------------------------------------------------

The first version of the rule script measured the wide-metal spacing as the kit's deck does, with shielding on. The tcltest cases of two 10.5 um Metal1 lines 0.55 um apart, two 10.5 um Metal4 lines 0.55 um apart and two 6 um TopMetal2 lines 4.9 um apart passed (make test). The edges that a wide line shares with its own wide part shield the second wide line from it. The kit's deck misses the same cases: two 0.35 um Metal1 lines 0.21 um apart and two 10.5 um lines 0.55 um apart gave no M1.e or M1.f error in its main deck (klayout -b on ihp-sg13g2.drc without the front-end rules, outside the sign-off). The rule script measures with shielding off, and the cases fail as they must.

Start-up kick stalled hot releases
----------------------------------

Started from the zero-current state with the supply up, the 1u/1u start-up device sank 275 to 459 uA from vbp at tt, and the release at 85 C and 3.6 V stopped with "timestep too small" 6 ns after the loop was let go (signoff sim, bench startup, tt). Mstart is now 0.5u/10u. It sinks 14 to 35 uA while the loop is at zero, every release runs to its end, and the reference still starts at ss and -20 C (signoff sim, bench startup, at each of the four corners).

Held zero state did not converge
--------------------------------

With vbp held at vdd, the operating point of the zero start failed newton, gmin and source stepping at -20 C, and ngspice fell back to its transient op, which itself stalled in some runs (scratch copies of the startup deck at tt, ss and ff). The nodes of the unbiased OTA and replica carry femtoamperes there and float. The startup bench sets rshunt=1e12, and every operating point now converges directly at all four corners.

Noise estimate counted the bench
--------------------------------

The first noise estimate read 227.73 uV at ss_hot (signoff sim, bench noise). It took the whole output noise of both phases, so the bench's pixel follower, its floating-diffusion resistor, the rig resistors and the next stage's switch were counted as the IP's, and the switch was counted a second time as kT/C of the 1 pF sample. Its scale factors used typed capacitances. The bench now integrates every device's spectrum and prints the sum by block, the bench's parts apart, with the capacitances of the run. The same circuit then read 209.83 uV, of which gm_bias gave 164.88 uV and the OTA 113.88 uV (signoff sim, bench noise, ss_hot).

Bias flicker noise reached the column
-------------------------------------

Per-device spectra of the noise bench (a scratch copy at ss_hot) showed that 40 of the 44 uV that the 5u/1u vbn diode M1 gave in the reset phase was flicker noise, which the column sink copies into the column below 100 kHz. M1, M2 and the sink are now four times as long at the same W/L, and Rs went to 38 um to keep 10 uA at tt. The estimate fell to 176.60, 173.98 and 181.51 uV at tt, ss_hot and ff_cold, and to 189.69 uV at ss with bcs passives and 85 C (signoff sim, bench noise, the last from a scratch configuration with that corner).

A vbn filter slowed the column settling
---------------------------------------

A 200 kohm rppd and a 20u/40u NMOS gate capacitor between vbn and the sink in column_source cut the estimate to 155.24 uV at ss_hot, but the settling grew from 0.725 to 0.867 us at ss_hot and from 0.582 to 0.700 us at tt (signoff sim, bench column). The output step couples through M7 into vbp, the bias loop moves vbn by 1.7 mV for about 0.5 us, and the filter hands that dip to the sink late, so the sink current was still 0.3% low 0.6 us after the transfer edge. A 50 or 25 kohm filter gave 0.843 and 0.807 us, and a 6 pF bypass on vbp with the 200 kohm filter 0.833 us (scratch copies of the column deck at ss_hot). The filter was taken out.

Start-up bench stalled on the extracted cells
---------------------------------------------

With the OTA and rz_bias extracted, two start-up runs failed that passed on the schematics (signoff sim, bench startup, at the corners and at the crossings). The 1 ms ramp at ff, 3.6 V, -20 C with wcs passives stopped with "timestep too small" at 0.285 ms, where the supply stood at 1.02 V and vbp fell from 0.92 to 0.59 V as the loop regenerated. The zero start at tt, 3.0 V, 85 C found no operating point of the held state, because gmin and source stepping and the transient operating point all failed. The ramp run now keeps charge to 1e-16 C (chgtol), 100 times tighter than the default, and the zero start begins from 0 V on every node (uic) with the aid already holding vbp on vdd. Every corner and crossing then gave its figures, with 7.75 to 13.9 uA of reference and a kick of 9.4 to 28.0 uA. The 1 Tohm shunt from every node, which had helped the held operating point converge, was then no longer needed and was removed. Without it the same runs gave the same references to 0.01%, and none fell back to a transient operating point.

Noise bench can't probe the extracted OTA
-----------------------------------------

With ota and rz_bias simulated from their extraction, the noise bench gave no figure (signoff sim signoff/armreadout.toml noise --corner tt): "no such device or model name n.xcore.xota.xm1.nsg13_hv_pmos". The deck named OTA and rz_bias devices in its saturation checks, in Cx (the cgg of M1) and in its hand-kept lists of each block's devices, and the extracted netlist numbers its transistors one per finger. The bench now writes the per-device spectra of both phases to noise_hold.raw and noise_reset.raw, and the estimate integrates each device and sums it into the block that its instance path names. The operating point is judged by the OTA's stage gains from an AC run at 1 Hz (each at least 20, 74 dB in all), and Cx is the capacitance that x drives besides the Cs and Cf units and the aid, from an AC run at 20 MHz. The estimate then read 173.24, 171.00, 171.00 and 177.61 uV at tt, ss_hot, ss_cold and ff_cold, and 163.59 to 185.61 uV over the crossings (signoff sim sweeps/crossings.toml noise), with the drawn OTA and rz_bias extracted.

On the schematic, Cx read 63.68 fF at tt and 64.83 fF at ff_cold, where the cgg sum had given 82.65 and 84.62 fF (signoff sim signoff/armreadout.toml noise --schematic, each deck at both corners). The sum counted M1's gate-source capacitance (56 fF of its 72 fF at tt) whole, but the tail follows x at about half its swing, so much of it does not load x. A scratch copy with 10 fF and 100 fF added on x read exactly that much more. The lower Cx moved the estimate from 176.48 to 174.18 uV at tt on the schematic.

Fixed-gate claim without a run
------------------------------

The README said that a fixed gate on the nulling device would let R_Z·gm6 spread from 0.94 to 1.54, from runs that were never committed. The fixed-gate testbenches, with a divider of rppd set to the replica's vrz at tt, read 0.609 (ff_cold_wcs) to 3.132 (ss_hot_bcs) over the corners and crossings (``make fixed-gate`` at commit 2d06ebd). The claim was replaced by that run's figures.

Fixed-gate deck stopped on a braced name
----------------------------------------

The first R_Z·gm6 deck of the fixed-gate comparison stopped with "vector x_{replica} is not available". ngspice expands ``{$variant}`` in ``let`` and ``echo`` but not in the condition of an ``if``. The value is now made by a ``let`` first, and the ``if`` tests that vector.

Model tau read long against the final value
-------------------------------------------

Fitting the settling constant to ln|out - final value| of the 1 V step gave 74.6 ns at tt, because the column line keeps drifting down in the tail and out follows it. The model testbench compares out with the level that the column asks for at each instant, and reads 65.2 ns at tt, which holds within 1% for other tail windows (signoff sim signoff/armreadout.toml model --corner tt).

A sub-millivolt model figure was refused
----------------------------------------

signoff refused error_mv = 0.007 as a figure that seemed to lack its unit's prefix. The model bench lists error_mv in as_printed, as the column bench does for read_error_mv.

Verilator lost a counter after a break
--------------------------------------

In the model's replay harness, a counter updated after a delay inside a ``forever`` loop with ``break`` read as 0 once the loop had ended (Verilator 5.046). The harness uses a ``while`` loop.

First model slips missed their mark
-----------------------------------

The planted slip for the model row must move error_mv. A feedback unit Cf2 drawn as an NMOS gate capacitor changed the gain so much that the 1 V step of the model testbench read 1.416 V, and the testbench gave no figure (signoff sim, bench model, tt, on a patched copy). The half-size dummy of the reset gate with its gate on out instead of reset_b moved error_mv only to 2.012 mV at ff_cold (the same, ff_cold). The reset gate's PMOS with its gate on x was kept, but the testbench then refused to fit tau, because out droops after it has settled and crosses the level that the column asks for. tau is now fitted only up to where out first comes within 0.2% of that level, which left tt at 65.191 ns and error_mv at 0.007 mV on the product, and gave 164.65 mV under the slip (signoff sim, bench model, tt, each on a copy).

The first sign-off run with this slip still did not count it as caught (``signoff run signoff/armreadout.toml --release`` at commit b51dabf, SIGNOFF FAIL on faults). At ss_hot the slip held out near 1.72 V, so the model testbench's 1 V step read 0.920 V and failed the 5% check that it took from the column testbench. That run gave no figure, and signoff counts a row with a run that gave no value as unmeasured, not as failed. The model testbench now accepts a step within 20% of 1 V, since tau needs only a tail to fit and the settling row still holds the step to 5%. The slip then gave error_mv of 164.65, 170.03, 130.27 and 157.59 mV at tt, ss_hot, ss_cold and ff_cold (signoff sim, bench model, on a patched copy), and the product's figures did not move.

Gain 2 fell short of its step at ss_hot
---------------------------------------

The first column runs of the gain modes took the floating-diffusion fall of each mode from the follower's gain of 0.8475, which holds over the 0.3 V falls of gains 8 and 4. Over the 0.59 V fall of gain 2 the follower's gain dropped to 0.80 at ss_hot, so the column fell by 0.474 V, the output step read 0.949 V and the settling check refused the run (signoff sim of the column testbench at ss_hot, code 3, on the schematic, after commit 2ccf951). Gains 2 and 1 now take 0.83 for the fall, and their steps read 0.970 to 1.035 V and 0.585 to 0.621 V over the locked corners (the same testbench at commit 4b3c7b2).

The bank's PMOS junctions leaked into x
---------------------------------------

With the bank in place, the noise testbench refused every code at ff_cold and 85 C, because out lay 10.7 to 11.3 mV from x across the 1 Gohm measurement aid (signoff sim of the noise testbench on the schematic, after commit 2ccf951). The p+ junctions of the bank's PMOS switches sit on x in a well at vdd, and at 3.6 V and 85 C they leak about 2 pA each into x. Without the x-side PMOS devices the difference fell to 1.5 mV. They cannot conduct at vref anyway, because body effect holds them off, so they were cut to 0.3 um, and the out-side gates, whose junctions join x when their section is on, to 0.3 um as well. The difference is now 4.2 to 4.7 mV at ff_cold for every code (the same testbench at commit 4b3c7b2). In a row of the sensor 10 pA for 1.7 us on the 125 fF of gain 8 moves out by only 0.14 mV.

The model testbench drew the old top
------------------------------------

Once the top gained cf1, cf2 and cf4, the model testbench still wrote the five-port armreadout and no gain code, so ngspice stopped with "Too few parameters for subcircuit type armreadout" at every corner (signoff sim of the model bench at tt, on the schematic, after commit 2ccf951). The model testbench now writes the bank's code and the new top, and at code 1 its decks are otherwise the same as before.

The redrawn OTA's implants reached its gates
--------------------------------------------

The first DRC of the OTA drawn as a 20 um strip gave 30 pSD.i, 30 pSD.i1, 15 pSD.j and 15 pSD.j1 errors (signoff run signoff/ota.toml --only drc). With the gate contacts on one side of a row only, the device generator leaves its guard ring 0.25 um from the diffusion on the other side, too close for the PMOS implant to cover the gate edge or for an NMOS ring's implant to stay clear of it. Every ring is now placed with ``set_y_to_guard 0.7``, as MZ's already was, and the same check found no error.

Fixed-gate columns failed together
----------------------------------

With the R_Z = 0 column added, the fixed-gate loop bench held three columns in one matrix, and its hold-phase operating point failed at ff_cold, ff_cold_wcs and fs_cold_3v6 in code 1, as did the two-column R_Z·gm6 bench at sf_cold_3v6 (``make fixed-gate JOBS=2`` at commit f4cf41c). Newton, gmin and source stepping all stalled on the high-impedance x and bank nodes, and a change of 1 um in the divider's length was enough to make a deck fail or pass (scratch runs of the failing decks). Each failure voided the figures of every column of its run. Each column alone converged at all of these points and lengths (scratch runs of the failing decks), so every fixed-gate testbench now runs one column, chosen by its parameter column, and all 576 runs of the next ``make fixed-gate`` reached an operating point.

The lean reset loop rang while the supply ramped
------------------------------------------------

After the loop was made lean, one startup run with a 1 ms ramp took 173 s instead of about 5 s, and the sign-off with its planted start-up faults took 31 min (``signoff run signoff/armreadout.toml --release`` at commit f62c2f9, SIGNOFF PASS). The reset loop, held closed through the ramp, rang at about 230 kHz with 80 mV at out while the supply passed from 1.0 to 1.6 V (the startup testbench with the supply held at 1.2 and 1.4 V, tt, schematic). Below about 1.6 V vrz follows vdd and MZ, whose source sits near 0.5 V on n1, turns off, so R_Z is open, Cc no longer compensates and the two-stage loop oscillates. A 105 kohm rhigh across MZ keeps a zero there, takes 6% of R_Z's conductance when running, and MZ went from seven to six fingers to keep k. The same testbench then showed no ringing from 1.1 to 1.8 V at any locked corner, and the 1 ms ramp at tt ran in 3.4 s (schematic, commit 46df264).

The first rhigh across MZ was drawn off its wires
-------------------------------------------------

The first extraction of the OTA with its rhigh found the resistor with both ends unconnected (``signoff extract signoff/ota.toml ota`` after commit 46df264), because the kit's rhigh generator puts the cell's origin at the middle of the resistor, not at its corner. The layout script now places it by its middle. The next sign-off then failed M2.d at the upper end, where the generator's 0.36 x 0.37 um Metal2 pad is under the minimum area and no strap enlarged it (``signoff run signoff/ota.toml``). A 0.5 x 0.5 um Metal2 pad was added there, and Magic's GDS, which leaves nSD and EXTBlock off a rhigh, gets both from layout/resistor_layers.py. The run after that ended in SIGNOFF PASS.

Labels read off the wrong cell in the strip script
--------------------------------------------------

The first run of layout/armreadout.tcl placed every port of the OTA at (10, 10) um and stopped on its own check that the port lies on its bus. A selection left by ``select top cell`` kept the next ``load`` from changing the edit cell, and ``findlabel`` then moved a box that still belonged to the previous cell's window. The script now clears the selection after reading a cell's extent and resets the box after each load, and reads every label at its place.

Bank spines side by side
------------------------

The first strip assembled with the cds as it was being drawn read a 0.93 V step at gain 4 and 36 mV of read error at gain 2 (``signoff sim signoff/armreadout.toml column --corner tt``). The three bank spines ran 0.3 um apart for the height of the capacitor column, 15.6 fF from bank1 to bank2 and 16.3 fF from bank2 to bank4, and a section that is on beside one that is off (tied to out) adds that coupling to Cf. The spines were spread out and, in the drawing that was signed off, stand 1 um apart with a vss line between each pair.

Bank sections coupled to out
----------------------------

With the cds first signed off on its own (gain 8 only), the strip read 0.9906 of nominal gain at gain 4 and 0.9945 at gain 2 at tt (``signoff sim signoff/armreadout.toml gain --corner tt`` with the cds of commit d144182), where the schematic reads 0.9997. The cds extraction had about 1.7 fF from bank1 to out and 0.66 fF from bank1 to bank2, against 0.16 fF of pad fringe that each unit has alike. Magic extractions of variants with the switch wiring cut showed 1.1 fF of it along the column, where the bank spines lay beside the out and col plates past the edge of their vss cover, and the rest at the switches and at the F1 pad, which faced the neighbouring bank2 unit. The vss cover now runs past the spines to 16.2 um, it is no longer broken at the switch rows, and every bank pad faces a Cs unit. Gain 4 then read 0.9941 at tt and 0.9935 at ff_cold (same testbench, commit ad42d5d).

The start-up probe missed the flat strip
----------------------------------------

On the strip's extraction every startup run stopped with "singular matrix: check node xdut.xcore.xbias.kick". The bench's copy of Mstart reads that node in an element line, and signoff renames a probed node to its flat name (xcore.xbias_kick) only where the deck instances the extracted cell itself, not through the SPICE level above it. The startup testbench now instances armreadout_core, as the loop benches do, and reads the same 9.1106 to 11.598 uA at tt as on the schematic.

Noise of a flat strip belonged to no block
------------------------------------------

The noise estimate groups devices by instance path, and on the strip's extraction every device sits straight under xcore (xcore.x0, xcore.x1, ...), so scripts/noise_sum.tcl stopped at the first one. It now reads the strip's netlist from the run folder and places each device by the nets it touches. Dummies with every terminal on one net first counted as carrying no noise, and came to 0.2% of the hold-phase noise power, because a dummy on out, miller or vbp still has junctions to the bulk. Only a device with every terminal, bulk included, on one net is now left out, held to a trace of the total. The estimate at tt, 85 C and gain 4 read 180.40 uV on the strip.

Column source: label off its pad and oxide at the edge
------------------------------------------------------

The first extraction of column_source left col unconnected: the pin procedure labelled a 0.5 um box where only the 0.29 um via pad of Metal3 was drawn, and Magic shrank the label off the metal. The procedure now paints the pad. Tie rows that started 0.5 um from the strip's edge let the thick-oxide layer that Magic grows at GDS output reach 0.01 um from it, and 0.21 um from rows at 0.9 um, because the oxide bridged to the devices' own. Rows start at 1.1 um, 0.83 um from the edge. The outline first came from Magic's box, 0.05 um short of the oxide that is only made at output, and is now the top diffusion plus 0.57 um. gm_bias had the same edge fault and the same fix.

Noise testbench: charge sum and unit count
------------------------------------------

Without device probes inside the cds, a charge sum on x, out and col alone moved cx from 80.7 to 76.2 fF at code 1 and from 97.7 to 65.8 fF at code 7 (scratch copies of the noise testbench at tt), because the switched-in sections' current is taken behind their switches. The sum now uses the bank nets. The old deck counted the sections from 0 in an ngspice list that counts from 1, so at codes 1 and 3 it took one switched-off unit as switched in and read cx 0.22 and 0.29 fF low. The estimate moved by 0.017% (179.61 to 179.64 uV at code 1, signoff sim at tt, schematic cds).

gm_bias drawing faults
----------------------

The first gm_bias drawing failed Magic's Cnt.c and M1.c1 at the tie rows (a 0.3 um contact in 0.4 um of diffusion), the kit's spacings of pSD and salicide block on the right side, M2.d on the 0.5 um fingers of Mstart and Mpull, M2.b between the rppd dummies' straps and the tie rows, and TGO.e (0.71 um against 0.86 um) between Mstart and Msense, and a via2 clipped the vdd label. The diffusion now encloses the contacts by 0.07 um, the mirror columns moved 0.6 um left, pads grow outward only, the straps sit on the dummies' right halves, Msense rose 0.2 um and the vdd pad moved. ``signoff run signoff/gm_bias.toml`` then passed.

Start-up copies read through 0 V sources
----------------------------------------

The first copies of Mref and Mstart in the startup testbench were read through 0 V sources in their drains and gave kick_ua of 24.9 to 29.2 uA against 9.9 to 25.0 uA from the device probes, and start_ua of 2.2e-9 against 6.9e-12 uA at -20 C (signoff sim at tt on the schematic). The drain current carried 25 uA of charging current in the first 40 ps of the zero start, and junction leakage. The testbench reads the copies' channel current, which agrees with the probes to the fourth digit.

cds: the generator's capacitor and the x wiring
-----------------------------------------------

The kit generator's cap_cmim covers the whole top plate with TopMetal1, and its fringe onto Cf0's own out plate gave 0.87 fF from x to out alone (Magic extraction of cds). A smaller top contact raised it to 1.04 to 1.08 fF, and a pad on TopMetal2 gave 0.37 fF. Every unit is now drawn by the script with a 1.64 um TopMetal1 pad at one corner and one lead, 0.14 fF for Cf0. The first complete wiring then read 0.468 fF, with x's via pads 2 um from bank and out Metal2, Metal1 stubs taller than their pads, and the drain pads seen by the x spine. vss shields on Metal2 and Metal3, drain vias moved out to 4.59 um and 0.16 um stubs brought it to 0.318 fF. The generator's via strips on the switches gave 0.52 fF from drain to source of a 4 um switch, and Metal1 alone with the smallest contacts 0.045 fF.

cds: holes, offsets and a short
-------------------------------

The top plates first came out unconnected, because the holes in the vss Metal5 plane were cut after the TopVia1s and took them with them. The holes are cut first. Devices with the gate contact at the bottom came out 0.19 um off, because the generator moves the diffusion away from the contact's side, and left gates dangling in LVS. A short between reset_b and cf4 came from two gate wires at one Metal1 height. DRC then found Metal1 and Metal2 area faults on the via pads, notches at the gate joints, colliding via stacks on rows 1.4 um apart, LU.a on driver PMOS 20 um from the one n-tap, NW.e1 on the n-tap column and Metal3 spacing between the col and reset pads, fixed with larger pads, a 2 um row pitch, an n-tap beside the drivers, a taller well and the reset pad at 17.55 um.

cds: coupling to the neighbouring strip
---------------------------------------

In an extraction of two abutted cds cells x coupled 1.2 fF to each of the neighbour's out and col through its spine near the left edge. Walls on Metal2 and Metal4 alone left 0.85 and 0.89 fF, and a wall on Metal2 to Metal4 0.10 and 0.018 fF. Placed 0.32 um from the spine, that wall added 23.6 fF from x to vss, so it stands at the cell's edge and the spine moved to 1.55 um, which brought x to vss from 67.4 to 51.7 fF.

Model offset held inside reset's edge
-------------------------------------

The model testbench read each row's held column level at the last point with reset above half the supply, inside reset's 2 ns falling edge, where the edge had pulled the column 1.61 mV down at tt. The two-row fit took in the gain times that dip, and offset_mv read 10.53 mV at tt and gain 4 where the transistors' row with no column step sits 4.14 mV above vref. The replay switched the model's reset at the same point, so error_mv hid it (0.1255 mV). The new model_dark rows missed by 6.38 mV at gain 4 and 12.65 mV at gain 8 (signoff sim, bench model, tt, at commit c721873). The level is now held where reset starts to fall, in the fit and in the model's input, and the rows read 0.0128 mV at worst (the same, every corner, at commit 4063a6c).
