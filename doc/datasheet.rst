armreadout column readout amplifier
===================================

armreadout reads one column of a CMOS image sensor. It is a switched-capacitor correlated double sampling (CDS) stage on IHP SG13G2 with a gain of 8, 4, 2 or 1, set by three static code inputs, built from sg13_hv devices and kit passives on one 3.0 to 3.6 V supply, and is placed once in every column of a 20 um pitch. It samples the pixel's reset level while its OTA is autozeroed, then amplifies the step that the charge transfer makes on the column line and drives the next stage's 1 pF sampling capacitor. Gain 4 is the mode of the specification, and its rows are the locked ones.

The OTA is a two-stage Miller amplifier whose nulling resistor R_Z is an NMOS (MZ) in triode. Its gate voltage vrz comes from rz_bias, a replica of the second stage, so that R_Z tracks 1/gm6 of the output device M6 over process, supply and temperature. The loop is sized lean, with a 35 uA second stage, so that the zero that R_Z sets cancels the second pole of the reset (autozero) loop. That loop is the fastest one, with the OTA driving the sampling capacitors and the next stage's load in unity feedback, and without the zero it is left with under 30 deg of phase margin.

Block diagram
-------------

::

                 vdd
                  |
  +---------------+-----------------------------------------------+
  | gm_bias --vbp--> rz_bias --vrz--+                             |
  |    |  \--vbp------------------+ |                             |
  |    +--vbn, vbp--> column_source |                             |
  |                       |         v                             |
  |  col --+---------- Cs (8 x 125 fF) ---- x ---- inn            |
  |        |                                |   ota ----+-- out --+--> next stage (1 pF)
  |        |                  vref -------------- inp   |         |
  |        |                                x -- Cf0 (125 fF) ----+
  |        |        cf1, cf2, cf4 --> x -- bank (1, 2, 4 x 125 fF) +
  |        |                                x -- reset gate ------+
  +--------+------------------------------------------------------+
        pixel source follower and 2 pF column line (sensor)

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Cell
     - Contents
   * - gm_bias
     - Beta-multiplier constant-gm bias (K = 4, rppd source resistor, NMOS cascodes) with a start-up that injects current only while the loop is at zero current. Reference current 10 uA at tt by design.
   * - rz_bias
     - Half a vbp copy, 5 uA, into a diode replica of one MZ finger stacked on a one-finger replica of M6 at M6's current density. Drawn.
   * - ota
     - PMOS input pair, NMOS mirror, 37.5 uA tail, M6 common source at 35 uA, M7 load, triode nulling device MZ of six 0.3 um fingers with a 105 kohm rhigh across it, 1.5 pF cap_cmim Miller capacitor. The rhigh keeps a compensation zero while a supply below about 1.6 V turns MZ off during power-up, and takes 5 to 8% of the nulling conductance when the column runs. Drawn as a 20 um wide strip, with a common-centroid input pair and mirror and dummies.
   * - cds
     - Cs of 8 separate 125 fF cap_cmim units, one feedback unit Cf0 always from x to out, and a bank of sections of 1, 2 and 4 units. A section that is on reaches x through a transmission gate, and one that is off has its x-side plate tied to out by a second gate, so that it holds no charge and loads nothing. The bottom plate of every feedback unit is on out. The cell also holds the reset transmission gate across the whole bank with a half-size dummy on x, the reset buffers, and the inverters that make the code's complements.
   * - column_source
     - Cascoded 10 uA NMOS sink mirrored from vbn, with its cascode bias from a 5 uA branch fed by vbp.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Port
     - Direction
     - Description
   * - vdd
     - supply
     - 3.0 to 3.6 V
   * - vss
     - supply
     - ground and substrate
   * - col
     - input
     - column line, 1.0 to 2.0 V, loaded by the column current source
   * - vref
     - input
     - reference, 0.8 V, from the sensor's reference buffer
   * - reset
     - input
     - autozero phase, active high, full-swing logic level
   * - cf1, cf2, cf4
     - input
     - gain code, static full-swing levels held for a frame. A change takes effect when reset is next high.
   * - out
     - output
     - vref + gain x column step, into the next stage's 1 pF

Gain modes
----------

Cs is 8 units and the feedback capacitance is 1 + cf1 + 2 cf2 + 4 cf4 units, so the gain is 8/(1 + code) with code = cf1 + 2 cf2 + 4 cf4. The four modes are below. The codes between them (gains 8/3, 1.6, 1.33 and 1.14) work the same way and are tested at tt only.

.. list-table::
   :header-rows: 1

   * - Mode
     - cf4 cf2 cf1
     - Code
     - Column step
     - Output
     - Test step at out
   * - gain 8
     - 0 0 0
     - 0
     - 0 to 0.15 V
     - 0.8 to 2.0 V
     - 1 V
   * - gain 4
     - 0 0 1
     - 1
     - 0 to 0.3 V
     - 0.8 to 2.0 V
     - 1 V
   * - gain 2
     - 0 1 1
     - 3
     - 0 to 0.6 V, the column starting at 1.5 V or more
     - 0.8 to 2.0 V
     - 1 V
   * - gain 1
     - 1 1 1
     - 7
     - 0 to 0.6 V, the column starting at 1.5 V or more
     - 0.8 to 1.4 V
     - 0.6 V

The column sink stays saturated down to a column level near 0.9 V, so the column can fall by about 0.6 V from a start at 1.5 V. At gain 1 that range, not the OTA, limits the output to 0.6 V, about half of what the next stage can take. The testbenches start the column of gains 2 and 1 from a floating-diffusion reset of 2.9 V instead of 2.6 V, which puts it at 1.74 V or more at every locked corner and at 1.71 V or more at the crossings (``make crossings`` at commit 7cb0d07).

Timing
------

A row takes 3.0 us. reset is high from the start of the row, with the row selected and the pixel at its reset level, and falls at 1.0 us. The charge transfer edge follows at 1.2 us and the column falls by dVcol. The next stage samples out 1.5 us after the transfer edge, at 2.7 us. A column that falls gives a positive dVcol and an output that rises.

::

   time (us)     0              1.0   1.2                        2.7        3.0
                 |               |     |                          |          |
                  _______________
   reset        _|               |__________________________________________
                 ______________________
   col                                 \___________________________________
                                         column step dVcol
                                          ______________________________
   out          _________________________/  vref + offset + gain x dVcol
                 vref + offset
                 _________________________________________________
   sample       _|                                                |_________
                                                    next stage holds out

The sample signal belongs to the next stage and is shown for its timing only. The code may change while reset is high, at least 700 ns before reset falls (the mode_change row). A change closer to the falling edge corrupts the next row (63.5 mV at tt with the change from gain 1 to gain 8 made 2 ns before it, ``signoff sim signoff/armreadout.toml gain --corner tt --at code_first=7 --at code=0 --at code_change=3.998e-6`` at commit d01c43a, on the drawn strip).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply vdd
     - 3.0 to 3.6 V
   * - Temperature
     - -20 to 85 C
   * - Reference vref
     - 0.8 V, behind 200 ohm
   * - Column step dVcol
     - as in the table of gain modes
   * - Column line
     - 2 pF, pixel source follower at the column source's 10 uA
   * - Load
     - 1 pF sampling capacitor behind the next stage's transmission gate
   * - Clocks and code
     - full-swing, 2 ns edges, behind 1 kohm

Each instance holds its own bias, so the columns of a sensor share only vdd, vss, vref, reset, cf1, cf2 and cf4. Supply power is 0.380 mW a column at tt, with the bias and the column current source and without the pixel.

The sign-off corners are tt (3.3 V, 27 C), ss_hot (3.0 V, 85 C), ss_cold (3.0 V, -20 C) and ff_cold (3.6 V, -20 C), with resistors, capacitors and bipolars at wcs for ss and bcs for ff. The startup row adds both supply ends, both temperature ends and supply ramps of 1 us and 1 ms at each corner.

Results
-------

Every figure in this section comes from one run, ``signoff run signoff/armreadout.toml --release`` at commit db66b78, at the corner named, except the model rows. Those come from ``signoff sim signoff/armreadout.toml model`` at commit 4063a6c, which runs the model testbench at every corner and code that the rows name, on the same drawn strip. Every row simulates the capacitance-only extraction of the whole drawn strip (armreadout_core), with the output joined above it by spice/armreadout.spice, and no estimated wire load. signoff marks these figures "configured" in its values.csv. The model rows compare the real-number model with those same transistors.

The rows of the specification run at gain 4.

.. list-table::
   :header-rows: 1
   :widths: 24 14 12 14 12 24

   * - Row
     - Limit
     - Typical (tt)
     - Worst
     - Worst at
     - From
   * - function_typical (read error)
     - at most 25 mV
     - 1.860 mV
     - 1.860 mV
     - tt
     - transistors, strip extracted
   * - function (read error)
     - at most 25 mV
     - 1.860 mV
     - 2.198 mV
     - ss_hot
     - transistors, strip extracted
   * - settling to 0.1% of a 1 V step
     - at most 1.5 us
     - 0.465 us
     - 0.580 us
     - ss_hot
     - transistors, strip extracted
   * - settling_fast (stretch)
     - at most 1.0 us
     - 0.465 us
     - 0.580 us
     - ss_hot
     - transistors, strip extracted
   * - gain
     - 3.96 to 4.04
     - 3.9760
     - 3.9736
     - ff_cold
     - transistors, strip extracted
   * - phase_margin (hold loop)
     - at least 60 deg
     - 95.3 deg
     - 94.4 deg
     - ff_cold
     - transistors, strip extracted
   * - reset_phase_margin
     - at least 45 deg
     - 74.5 deg
     - 71.6 deg
     - ff_cold
     - transistors, strip extracted
   * - startup (reference 20 us after a supply ramp and after a start from zero current)
     - 4 to 25 uA
     -
     - 8.03 and 13.34 uA
     - ss_cold, 3.0 V, -20 C, 1 ms ramp; ff_cold, 3.6 V, 85 C, 1 us ramp
     - transistors, strip extracted
   * - noise (estimate, 85 C)
     - at most 250 uV
     - 183.2 uV
     - 190.7 uV
     - ff_cold
     - transistors (.noise), strip extracted
   * - offset, sigma of 30 samples
     - at most 3 mV
     - 0.381 mV
     -
     - tt
     - transistors, strip extracted
   * - power
     - at most 1.3 mW
     - 0.380 mW
     -
     - tt
     - transistors, strip extracted
   * - model (real-number model against the transistors)
     - at most 2 mV
     - 0.0066 mV
     - 0.0270 mV
     - ff_cold
     - real-number model against transistors, strip extracted
   * - phase_margin_spread_deg (goal, stretch value 5 deg)
     -
     - 1.57 deg
     -
     -
     - transistors, strip extracted

The project's rows of the gain modes run every mode at every corner, from the same transistors and the same run. Each cell gives the worst figure and its corner.

.. list-table::
   :header-rows: 1
   :widths: 22 18 15 15 15 15

   * - Row
     - Limit
     - Gain 8
     - Gain 4
     - Gain 2
     - Gain 1
   * - gain_modes (gain over its nominal)
     - 0.99 to 1.01
     - 0.99804 (ff_cold)
     - 0.99339 (ff_cold)
     - 0.99515 (ff_cold)
     - 0.99659 (ff_cold)
   * - function_modes (read error at the mode's test step)
     - at most 25 mV
     - 6.268 mV (ff_cold)
     - 2.198 mV (ss_hot)
     - 2.734 mV (ss_hot)
     - 1.934 mV (ss_hot)
   * - settling_modes (to 0.1% of the mode's test step)
     - at most 1.5 us, stretch 1.0 us
     - 0.925 us (ss_hot)
     - 0.580 us (ss_hot)
     - 0.462 us (ss_cold)
     - 0.434 us (ss_cold)
   * - phase_margin_modes (hold loop)
     - at least 60 deg
     - 93.9 deg (ff_cold)
     - 94.4 deg (ff_cold)
     - 93.0 deg (ff_cold)
     - 88.8 deg (ff_cold)
   * - noise estimate at 85 C
     - 250 uV at gains 8 and 4, 500 uV at gain 2, 1 mV at gain 1
     - 175.9 uV (ff_cold)
     - 190.7 uV (ff_cold)
     - 222.6 uV (ff_cold)
     - 289.8 uV (ff_cold)
   * - model_modes (tt only)
     - at most 2 mV
     - 0.0120 mV
     - the locked model row
     - 0.0088 mV
     - 0.0014 mV
   * - model_dark and model_dark_modes (the model's dark output against the transistors' row with no column step, modes other than gain 4 at tt only)
     - at most 2 mV
     - 0.0120 mV
     - 0.0128 mV (ff_cold)
     - 0.0044 mV
     - 0.0014 mV

At tt the four modes settle in 0.737, 0.465, 0.379 and 0.347 us and read errors of 4.858, 1.860, 2.665 and 1.817 mV, from gain 8 to gain 1. The four other codes read 0.99534 to 0.99654 of their nominal gain at tt (gain_other_codes). A change of code 700 ns before reset falls, from gain 1 to gain 8 and back, leaves the second row's read error at 6.35 mV (ff_cold, into gain 8) at worst (mode_change). Supply power at tt is 0.380 mW against the project's own bound of 0.45 mW (power_lean).

The drawn strip reads a gain 0.2 to 0.7% below nominal where the schematic read 0.01 to 0.06% below. The extraction puts 52 fF between x and vss, most of it the vss shields around x and the x pads' share of the top plates, which lowers the hold loop's feedback factor, and each bank section carries about 0.25 fF a unit of its lead under its own out plate, which Cs does not. Gain 4, the specification's mode, reads 0.99339 of its nominal at worst, inside its 1%. The residual offset's mean over the 30 samples of the offset row is 1.198 mV input-referred (``tclsh scripts/offset_mean.tcl`` on the same run), where the column with the cds as a schematic gave 0.114 mV at commit 7cb0d07. It lies well inside the read-error budget, and its cause on the drawing was not traced.

The noise is higher at the low gains because the hold-phase output noise and the output sample are divided by a smaller gain. Gain 8 settles slowest, because its feedback factor is the smallest and its hold loop crosses lowest (1.47 MHz at ss_hot, 1.86 MHz at tt), and the zero of the nulling device slows its dominant settling a little more. The hold-loop margin is least at gain 1, whose feedback factor of about 0.45 brings the crossover closest to the second pole.

The run ends in SIGNOFF PASS. Its planted faults fail their rows as they must: bank_section_short_of_a_unit (the bank's 4-unit section drawn with three units, in the schematic and the layout) fails gain_modes at gain 1, startup_never_releases and startup_never_engages fail the startup row, and model_slip_reset_pmos_gate fails the model row. Note that the noise figure is an estimate, because ngspice has no periodic noise analysis. It adds, in power and referred to the input, the reset-phase noise of x against the column scaled by (Cs + Cx)/Cs, the hold-phase output noise divided by the gain, and kT/C of the 1 pF output sample divided by the gain, all at 85 C. It counts the IP's own blocks only, and prints the testbench's pixel follower, rig resistors and next-stage switch apart. On the flat extraction each device is placed in its block by the nets that it touches. At tt and gain 4 the blocks give, input-referred, 132.4 uV from the OTA, 112.8 uV from gm_bias, 37.6 uV from the column source, 39.6 uV from the CDS switches and 1.7 uV from rz_bias, 183.2 uV in all.

Each drawn cell and the pair of strips pass a sign-off of their own at the same commit, each with one row on that block with it alone extracted (Layout gives the cells, ``signoff run signoff/NAME.toml --release``, SIGNOFF PASS each). The project's own measurement of LU.b and the wide-metal spacing (``make rules``) passes on every drawn cell, the strip and the pair, where the kit's deck as signoff runs it does not measure these rules fully (the tool rows kit_drc_lu_b and kit_drc_wide_metal of signoff/pending).

The rows of the column, gain, loop, start-up and noise testbenches also hold in every mode at the crossings of the specification's ranges, which ``make crossings`` ran outside CI at commit 7cb0d07, with the OTA and rz_bias extracted and the other leaves schematic (recorded in Crossings and mismatch). They have not been run at the crossings on the drawn strip. The model, offset and power rows were not run at the crossings. Over 30 mismatch samples at tt the gain read 3.9892 to 4.0072 at gain 4 (sigma 0.106%), and 0.99627 to 1.00148 of its nominal at gain 8 (sigma 0.128%) and 0.99860 to 1.00125 at gain 1 (sigma 0.060%) (``make gain-mismatch`` at commit 7cb0d07, OTA and rz_bias extracted, not rerun on the strip).

Plots
-----

The plots are drawn by ``make plots`` (scripts/plots.tcl and the gnuplot scripts in scripts/plots/). The settling, loop and noise plots come from the folders of the release run above, and the model plots from those of the model run at commit 4063a6c, both on the drawn strip. The gain-mismatch and R_Z·gm6 plots come from ``make gain-mismatch`` and ``make fixed-gate`` at commit 7cb0d07, with the OTA and rz_bias extracted and the other leaves schematic, and were not run again on the strip.

.. figure:: plot_settling.png

   Output settling of a 1 V step at gain 4 after the transfer edge at every corner, as the deviation from the final value in percent of the step, with the 0.1% band (column testbench).

.. figure:: plot_loop.png

   Hold-loop gain and phase at gain 4 at every corner (hold_loop testbench, loop broken at the OTA output).

.. figure:: plot_noise.png

   Input-referred noise estimate by block at gain 4 and 85 C at every corner (noise testbench and its estimate).

.. figure:: plot_model.png

   The real-number model against the transistors at the nine sampling instants of the ramp, at every corner, with the 2 mV limit of the model row (model testbench).

.. figure:: plot_model_ramp.png

   The output of the transistors and of the model over the ramp of nine pixel levels at tt (model testbench).

.. figure:: plot_mismatch.png

   Gain and input-referred offset over 30 mismatch samples at tt (``make gain-mismatch`` and the offset testbench of the sign-off run).

Real-number model
-----------------

model/armreadout.sv is a real-number SystemVerilog model of the column for system simulations, for example of a whole row of columns ahead of a column converter. While reset is high, out sits at vref + offset and the model tracks col. When reset falls it holds the column level, and out then approaches

   vref + offset + gain x (held column level - col)

with the settling constant tau, slewing first at the slew rate where the distance is more than slew x tau. It runs in Verilator (``verilator --binary --timing``), and its own testbench (model/armreadout_test.sv, run by ``make test``) checks a step of known answer, a slewing step, a reset in mid-row, and steps at gains 2 and 1 with their own tau and offset.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Description
   * - col
     - real input
     - column voltage (V)
   * - vref
     - real input
     - reference (V)
   * - reset
     - logic input
     - autozero while high
   * - cf1, cf2, cf4
     - logic inputs
     - gain code, code = cf1 + 2 cf2 + 4 cf4 and gain 8/(1 + code)
   * - out
     - real output
     - output (V)

The parameters gain, tau_ns, offset_mv and slew_v_per_us are tables of eight entries, one for each code, and the code on cf1, cf2 and cf4 selects the entry in use. The defaults are the nominal gains, 70 ns, 0 mV and 20 V/us. The code is meant to change only during reset, as in the transistors. A change in hold only moves the model's goal, while the transistors move the charge of the feedback bank.

The figures below are at gain 4, from ``signoff sim signoff/armreadout.toml model`` at commit 4063a6c on the drawn strip.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - gain
     -
     - 3.97596
     - 3.97797
     - 3.97814
     - 3.97359
   * - offset_mv
     - mV
     - 4.1416
     - 3.1556
     - 3.3449
     - 5.0683
   * - tau_ns
     - ns
     - 49.181
     - 62.323
     - 56.542
     - 37.933
   * - slew_v_per_us
     - V/us
     - 8.293
     - 6.706
     - 6.847
     - 10.273
   * - error_mv (model against transistors)
     - mV
     - 0.0066
     - 0.0082
     - 0.0083
     - 0.0270
   * - dark_error_mv (dark output against transistors)
     - mV
     - 0.0066
     - 0.0082
     - 0.0043
     - 0.0128

At tt the other modes take these parameters from the same run (model_modes).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - gain 8
     - gain 2
     - gain 1
   * - gain
     -
     - 7.98508
     - 1.99119
     - 0.99691
   * - offset_mv
     - mV
     - 6.7379
     - 1.8130
     - 0.0700
   * - tau_ns
     - ns
     - 89.739
     - 28.223
     - 18.978
   * - slew_v_per_us
     - V/us
     - 6.421
     - 6.202
     - 3.151
   * - error_mv (model against transistors)
     - mV
     - 0.0120
     - 0.0088
     - 0.0014
   * - dark_error_mv (dark output against transistors)
     - mV
     - 0.0120
     - 0.0044
     - 0.0014

The parameters come from block runs that the model testbench makes at each corner through the signed-off netlist, the drawn strip extracted: gain and offset from two rows at floating-diffusion levels of 2.541 and 2.305 V, and tau and the slew rate from a 1 V output step. Each column step counts from the column level held where reset starts to fall. Reset's falling edge pulls the bench's column down through the reset gate and Cs for a few tens of ns (by up to 6.1 mV at tt, and by 1.61 mV where reset crosses half the supply), while a user's column holds still, so a level held inside the edge would move the offset by the gain times that dip. tau is fitted to the tail against the level that the column asks for at each instant, because the column still drifts there. The 1 V step does not slew, so the slew rate is the steepest slope of that step and only a lower bound. The same testbench then runs a ramp of nine pixel levels (column steps of 0 to 0.298 V) in one transient and drives the model with that run's own column voltage and vref. The model's reset follows the bench's reset and falls where the bench's reset starts to fall. error_mv is the worst difference of the two outputs at the nine sampling instants. The ramp's first row keeps its pixel at the reset level, and dark_error_mv compares the model's output in that row, vref + offset, with the transistors'. The model follows the settled output, not the transient: during the large rows at tt and gain 4 it differs from the transistors by up to 30.7 mV within 30 ns of the transfer edge, and by at most 0.016 mV from 0.5 us after that edge to the sampling instant.

The testbench takes the gain code from the sign-off row (SIGNOFF_CODE, code 1 when unset) and makes the same three runs at that code, with the levels scaled to the mode as in benches/parts/gain_code.spice. The floating-diffusion reset is 2.9 V for gains under 4, the step run falls by the mode's test step (0.6 V at out for gains under 1.5, 1 V otherwise), the gain rows fall by 0.2 and 1 times that step, and the ramp falls in eight equal steps to 1.2 times it, every level rounded to 1 mV. At code 1 these are the levels given above. The project rows model_modes and model_dark_modes run gains 8, 2 and 1 at tt.

Replica bias against a fixed gate and R_Z = 0
---------------------------------------------

The replica bias is what sets armreadout apart, so it has its own comparison. Testbenches outside the sign-off run the replica-biased column beside two copies that exist only there: one in which rz_bias is left out and vrz comes from a divider of two rppd resistors from vdd, set to the replica's vrz at tt (2.0831 V, 5 uA), and one in which MZ is shorted (R_Z = 0). ``make fixed-gate`` runs the three in the reset loop, the hold loop of every mode and the column's settling in every mode, at the four locked corners and the fourteen crossings. At commit 7cb0d07 it gave the worst figures below, every one from the schematic netlists. The 105 kohm rhigh across MZ is in all three, and the R_Z = 0 copy shorts it with MZ.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - Replica bias
     - Fixed gate
     - R_Z = 0
   * - Reset-loop phase margin
     - at least 45 deg
     - 78.2 deg (ff_hot_3v0_bcs)
     - 39.0 deg (ss_cold_bcs)
     - 27.0 deg (sf_cold_3v0)
   * - Hold-loop phase margin, gain 1
     - at least 60 deg
     - 92.3 deg (ff_hot_3v0_bcs)
     - 66.5 deg (ss_cold_bcs)
     - 59.3 deg (sf_cold_3v0)
   * - Settling to 0.1% of the step, gain 8
     - at most 1.5 us
     - 0.892 us (ss_hot)
     - 0.970 us (ss_hot)
     - 0.820 us (ss_hot)
   * - R_Z·gm6 of MZ
     -
     - 2.577 to 2.724
     - 1.210 to 10.54
     -

Without its zero the reset loop has 27 to 29 deg of margin at every corner and crossing, and the gain-1 hold loop misses 60 deg at 7 of the 18. A fixed gate, set to the replica's vrz at tt, moves the zero so far that the reset loop misses its 45 deg at slow MOS with best-case passives (ss_cold_bcs) in every mode, where R_Z·gm6 reads 10.5. What the replica buys is a reset-loop margin of 78.2 deg or more at every corner and crossing of the comparison, which runs on the schematic netlists, with a second stage of 35 uA (the drawn strip's own sign-off reads 71.6 deg at worst, at ff_cold), because its zero stays on the second pole that the lean stage leaves near the crossover. Settling is the one figure that the zero slows, by a few percent in every mode, as the budget of the lean loop counted. The table of every corner and code is in Replica bias against a fixed gate and R_Z = 0.

.. figure:: plot_rz_gm6.png

   R_Z·gm6 of the replica-biased and the fixed-gate column over the locked corners and the crossings (``make fixed-gate``).

Layout
------

The column is one strip 20 um wide, the width of two 10 um pixel columns when readouts sit at the top and the bottom of the array, and 527.38 um tall. Each leaf is drawn to that width by a Magic Tcl script of its own (layout/CELL.tcl, ``make layout``), tall and narrow, with every device turned so that its fingers stack along the strip. layout/armreadout.tcl stacks the five leaves by abutment and joins them with straight vertical buses on Metal4, and no router. It writes three cells: armreadout_core, the strip with the OTA's output (ota_out) and the cds's out apart, which the sign-off simulates so that the loop testbenches can open the loop there; armreadout, the complete strip with the two joined, which a chip places; and armreadout_pair, two strips abutted, for the neighbour's crosstalk.

Floor plan
~~~~~~~~~~

From the bottom edge, in the strip's own coordinates as layout/armreadout.tcl places the cells and prints them. The GDS's bounding box, which signoff measures, reaches 0.44 um higher, to 527.38 um, because of the layers that Magic grows as it writes the GDS.

.. list-table::
   :header-rows: 1

   * - Part
     - From (um)
     - To (um)
     - Contents
   * - ota
     - 0
     - 170.05
     - Miller capacitor at the bottom with its plate on out, then MZ, M6, the mirror, the input pair, M5 and M7
   * - lower band
     - 171.05
     - 176.75
     - the lines vdd, vss and vref
   * - cds
     - 177.75
     - 380.52
     - the switches and drivers on the left, the column of capacitor units on the right
   * - upper band
     - 381.52
     - 390.53
     - the lines cf4, cf2, cf1, reset, vss and vdd
   * - rz_bias
     - 391.53
     - 412.33
     - the replica of M6 and MZ, each one finger between two dummies
   * - gm_bias
     - 413.33
     - 495.21
     - the mirror, its cascodes, the source resistor between dummies and the start-up
   * - column_source
     - 496.21
     - 526.95
     - the cascoded sink, drawn as gm_bias's vbn diode, and its cascode bias

The lines that every column shares cross the strip on Metal2 from edge to edge, so that strips abut left to right at a pitch of 20 um and join them. vdd and vss are 2 um wide, the others 0.5 um, 0.6 um apart. Two TopMetal2 straps, vss at x = 9.8 um and vdd at x = 15.5 um, join the two bands' supply lines over the cds. vdd runs over the right of the capacitor column, where the top-plate leads do not reach, because over the leads it would put 1.6 fF between vdd and x.

.. list-table::
   :header-rows: 1

   * - Line
     - Centre height (um)
     - Width (um)
   * - vdd (lower band)
     - 172.05
     - 2.0
   * - vss (lower band)
     - 174.65
     - 2.0
   * - vref
     - 176.50
     - 0.5
   * - cf4
     - 381.77
     - 0.5
   * - cf2
     - 382.88
     - 0.5
   * - cf1
     - 383.98
     - 0.5
   * - reset
     - 385.08
     - 0.5
   * - vss (upper band)
     - 386.93
     - 2.0
   * - vdd (upper band)
     - 389.53
     - 2.0

col enters at the top edge on Metal4 at x = 16.8 um and runs down to the cds. out leaves at the bottom edge on the Miller capacitor's Metal5 plate, and runs on Metal4 at x = 18.2 um from the OTA up to the cds. The vertical buses stand at these x, 0.5 um wide:

.. list-table::
   :header-rows: 1

   * - Net
     - x (um)
     - Between
   * - vbn
     - 1.3
     - gm_bias, column_source
   * - vbp
     - 2.275
     - gm_bias to column_source, rz_bias and the OTA, over the cds
   * - vref
     - 3.5
     - lower band, OTA
   * - x
     - 4.4
     - cds, OTA
   * - vrz
     - 7.125
     - rz_bias to the OTA over the cds, on Metal5 over the OTA's jumpers
   * - vss of rz_bias
     - 7.95
     - upper band, rz_bias
   * - vdd, vss of the upper cells
     - 11.5, 12.5
     - upper band, rz_bias, gm_bias, column_source
   * - vdd, vss of the OTA
     - 14.2
     - lower band, OTA (vdd on Metal4, vss on Metal5)
   * - col
     - 16.8
     - top edge to the cds
   * - out
     - 18.2
     - OTA, cds

A leaf's port is a labelled Metal3 pad on its bus, and a leaf draws no Metal4 where a bus passes over it. The rules of abutment are these:

- Every shape of a leaf lies at least 0.4 um inside the strip's side edges, and its NWell at least 1.0 um inside, so that neighbouring strips, whose wells may lie on other nets, keep their spacing.
- Leaves stand 1 um apart along the strip.
- The lines of one strip meet those of the next at the side edge.

The kit's DRC deck finds no error in the pair.

Cells
~~~~~

.. list-table::
   :header-rows: 1

   * - Cell
     - Width x height (um)
     - Matching
   * - ota
     - 19.2 x 170.05
     - input pair common-centroid along the strip (a dummy, AABBBBAA twice, a dummy), mirror a dummy, ABBA, a dummy
   * - rz_bias
     - 9.85 x 20.94
     - each replica device one finger between two dummies, turned as the OTA rows that it copies
   * - cds
     - 19.2 x 202.78
     - sixteen units in one column between two dummy units, in the order S F4 F4 S S F2 F0 S S F1 F2 S S F4 F4 S
   * - gm_bias
     - 18.26 x 82.03
     - M1 and M2 in two columns crossed (B A B B B beside B B B A B) with dummies, M1C and M2C common-centroid, Mref and M3 side by side between dummies, the rppd between two dummies
   * - column_source
     - 20 x 31.65
     - the sink drawn finger for finger as gm_bias's vbn diode, with dummies

In the cds the order of the units is common-centroid for gains 4, 2 and 1 and puts Cf0 beside the centre, so that one unit against eight (gain 8) and eight against eight (gain 1) both match. Every unit is its own cap_cmim, its bottom plate on col (Cs) or out (Cf0 and the bank), and its top plate contacted by a TopMetal1 pad at one corner, because the kit generator's TopMetal1 over the whole plate put 0.87 fF of fringe between x and out on Cf0 alone. An x pad never faces a bank pad or an out plate across a gap, and a bank pad faces a Cs unit. x runs on its own spine at the left edge, behind a vss wall against the neighbouring strip, with vss Metal2 and Metal3 over the x-side switches. The bank spines run under the column 1.1 um apart, with vss lines between them and a vss Metal4 cover over them. The extraction of the strip puts 0.340 fF between x and out, the OTA's output and the three sections together, against the 0.4 fF that gain 8 allows.

Each configuration's sizes come from the bounding boxes of its own release run at commit db66b78. The strip's extraction is simulated in every row of signoff/armreadout.toml.

MIM area
~~~~~~~~

The kit recommends at most 174800 um² of MIM on a chip (MIM.gR, which its DRC deck does not check). A column holds 2480.9 um² of it (the mim bench of the same run, from the strip's extraction): 1318 um² in the 16 units of 125 fF, 165 um² in the two dummy units and 998 um² in the 1.5 pF Miller capacitor. The recommendation therefore allows 70 columns on a chip, and a sensor with more columns, or with the next stage's 1 pF sampling capacitors in MIM as well, exceeds it.

.. figure:: layout_armreadout.png

   The strip, the OTA at the foot of the picture and column_source at the top.

.. figure:: layout_cds.png

   The cds, the switches at the bottom left and the column of units on the right.

.. figure:: layout_ota.png

   The OTA with its 1.5 pF Miller capacitor, bottom at the foot of the picture.

.. figure:: layout_rz_bias.png

   rz_bias.

.. figure:: layout_gm_bias.png

   gm_bias.

.. figure:: layout_column_source.png

   column_source.
