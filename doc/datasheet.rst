armreadout column readout amplifier
===================================

armreadout reads one column of a CMOS image sensor. It is a switched-capacitor correlated double sampling (CDS) stage with a gain of 4 on IHP SG13G2, built from sg13_hv devices and kit passives on one 3.0 to 3.6 V supply, and is placed once in every column. It samples the pixel's reset level while its OTA is autozeroed, then amplifies the step that the charge transfer makes on the column line and drives the next stage's 1 pF sampling capacitor.

The OTA is a two-stage Miller amplifier whose nulling resistor R_Z is an NMOS (MZ) in triode. Its gate voltage vrz comes from rz_bias, a replica of the second stage, so that R_Z tracks 1/gm6 of the output device M6 over process, supply and temperature. The compensation zero then stays where it was placed, and the hold-loop phase margin moves by under 1 deg over the corners.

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
  |        |                                x -- Cf (2 x 125 fF) -+
  |        |                                x -- reset gate ------+
  +--------+------------------------------------------------------+
        pixel source follower and 2 pF column line (sensor)

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Cell
     - Contents
   * - gm_bias
     - Beta-multiplier constant-gm bias (K = 4, rppd source resistor, NMOS cascodes) with a start-up that injects 9.4 to 28.0 uA only while the loop is at zero current (``make crossings`` at commit 6949007, over the corners and crossings). Reference current 10 uA at tt by design.
   * - rz_bias
     - One vbp copy of 10 uA into a diode replica of the nulling device stacked on a one-finger replica of M6 at M6's current density. Drawn.
   * - ota
     - PMOS input pair, NMOS mirror, 40 uA tail, M6 common source at 100 uA, M7 load, triode nulling device MZ, 2 pF cap_cmim Miller capacitor. Drawn, with a common-centroid input pair, an interdigitated mirror and dummies.
   * - cds
     - Cs of 8 and Cf of 2 separate 125 fF cap_cmim units, a reset transmission gate from x to out with a half-size dummy on x, and reset buffers.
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
   * - out
     - output
     - vref + 4 x column step, 0.8 to 2.0 V, into the next stage's 1 pF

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
   out          _________________________/  vref + offset + 4 x dVcol
                 vref + offset
                 _________________________________________________
   sample       _|                                                |_________
                                                    next stage holds out

The sample signal belongs to the next stage and is shown for its timing only.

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
     - 0 to 0.3 V (output 0.8 to 2.0 V)
   * - Column line
     - 2 pF, pixel source follower at the column source's 10 uA
   * - Load
     - 1 pF sampling capacitor behind the next stage's transmission gate
   * - Clocks
     - full-swing, 2 ns edges, behind 1 kohm

Each instance holds its own bias, so the columns of a sensor share only vdd, vss, vref and reset. Supply power is 0.622 mW a column at tt, with the bias and the column current source and without the pixel.

The sign-off corners are tt (3.3 V, 27 C), ss_hot (3.0 V, 85 C), ss_cold (3.0 V, -20 C) and ff_cold (3.6 V, -20 C), with resistors, capacitors and bipolars at wcs for ss and bcs for ff. The startup row adds both supply ends, both temperature ends and supply ramps of 1 us and 1 ms at each corner.

Results
-------

Every figure in this section comes from one run, ``signoff run signoff/armreadout.toml --release`` at commit 5738c4a, at the corner named. The OTA and rz_bias are simulated from their capacitance-only extraction in every row, and gm_bias, cds and column_source from their schematics, with the estimated wire loads of armreadout_core on x, out and col. The model row compares the real-number model with those same transistors. Note that signoff labels every row "met on the schematic" and writes netlist = schematic in its values.csv, which is wrong for the two drawn cells. That is a tool row of signoff/pending (signoff_extracted_label), and this table gives the netlists instead.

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
     - 0.173 mV
     - 0.173 mV
     - tt
     - transistors, ota and rz_bias extracted
   * - function (read error)
     - at most 25 mV
     - 0.173 mV
     - 1.234 mV
     - ss_hot
     - transistors, ota and rz_bias extracted
   * - settling to 0.1% of a 1 V step
     - at most 1.5 us
     - 0.571 us
     - 0.714 us
     - ss_hot
     - transistors, ota and rz_bias extracted
   * - settling_fast (stretch)
     - at most 1.0 us
     - 0.571 us
     - 0.714 us
     - ss_hot
     - transistors, ota and rz_bias extracted
   * - gain
     - 3.96 to 4.04
     - 3.9986
     - 3.9985
     - ss_hot
     - transistors, ota and rz_bias extracted
   * - phase_margin (hold loop)
     - at least 60 deg
     - 91.9 deg
     - 91.4 deg
     - ff_cold
     - transistors, ota and rz_bias extracted
   * - reset_phase_margin
     - at least 45 deg
     - 72.3 deg
     - 71.0 deg
     - ff_cold
     - transistors, ota and rz_bias extracted
   * - startup (reference 20 us after a supply ramp and after a start from zero current)
     - 4 to 25 uA
     - 9.11 to 11.60 uA (-20 and 85 C)
     - 8.03 and 13.34 uA
     - ss_cold, 3.0 V, -20 C, 1 ms ramp; ff_cold, 3.6 V, 85 C, 1 us ramp
     - transistors, ota and rz_bias extracted
   * - noise (estimate at 85 C)
     - at most 250 uV
     - 173.2 uV
     - 177.6 uV
     - ff_cold
     - transistors (.noise), ota and rz_bias extracted
   * - offset, sigma of 30 mismatch samples
     - at most 3 mV
     - 0.304 mV (mean 0.114 mV)
     -
     - tt
     - transistors, ota and rz_bias extracted
   * - power
     - at most 1.3 mW
     - 0.622 mW
     -
     - tt
     - transistors, ota and rz_bias extracted
   * - model (model against transistors)
     - at most 2 mV
     - 0.0070 mV
     - 0.1056 mV
     - ff_cold
     - real-number model against transistors, ota and rz_bias extracted
   * - phase_margin_spread_deg (goal, stretch value 5 deg)
     -
     - 0.93 deg
     -
     -
     - transistors, ota and rz_bias extracted

The run ends in SIGNOFF PASS. Its planted faults fail their rows as they must: startup_never_releases and startup_never_engages fail the startup row, and model_slip_reset_pmos_gate fails the model row. Note that the noise figure is an estimate, because ngspice has no periodic noise analysis. It adds, in power and referred to the input, the reset-phase noise of x against the column scaled by (Cs + Cx)/Cs, the hold-phase output noise divided by the gain, and kT/C of the 1 pF output sample divided by the gain, all at 85 C. It counts the IP's own blocks only, and prints the testbench's pixel follower, rig resistors and next-stage switch apart. At tt the blocks give, input-referred, 116.3 uV from the OTA, 116.5 uV from gm_bias, 37.0 uV from the CDS switches, 34.9 uV from the column source and 5.8 uV from rz_bias.

The two drawn cells pass a sign-off of their own at the same commit, each with the hold-loop phase margin of the whole column with that cell alone extracted (``signoff run signoff/ota.toml --release`` and ``signoff/rz_bias.toml --release``, SIGNOFF PASS each). The project's own measurement of LU.b and the wide-metal spacing (``make rules``) passes on both, where the kit's deck as signoff runs it does not measure these rules fully (the tool rows kit_drc_lu_b and kit_drc_wide_metal of signoff/pending).

The rows of the column, gain, loop, start-up and noise testbenches also hold at the crossings of the specification's ranges, which ``make crossings`` runs outside CI (at commit 6949007, recorded in Crossings and mismatch). The model, offset and power rows were not run at the crossings. The gain over 30 mismatch samples at tt reads 3.9905 to 4.0046, with a mean of 3.9984 and a sigma of 0.0034 (``make gain-mismatch`` at commit b51dabf, OTA and rz_bias extracted).

Plots
-----

The plots are drawn by ``make plots`` (scripts/plots.tcl and the gnuplot scripts in scripts/plots/) from the folders of the run above, and of ``make gain-mismatch`` and ``make fixed-gate`` at commit b51dabf, whose circuits and testbenches are those of the run above.

.. figure:: plot_settling.png

   Output settling of a 1 V step after the transfer edge at every corner, as the deviation from the final value in percent of the step, with the 0.1% band (column testbench).

.. figure:: plot_loop.png

   Hold-loop gain and phase at every corner (hold_loop testbench, loop broken at the OTA output).

.. figure:: plot_noise.png

   Input-referred noise estimate by block at 85 C at every corner (noise testbench and its estimate).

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

The figures below are at gain 4, from the release run named above.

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
     - 3.99860
     - 3.99853
     - 3.99878
     - 3.99887
   * - offset_mv
     - mV
     - 0.1698
     - -0.9219
     - -0.1435
     - 1.2802
   * - tau_ns
     - ns
     - 65.191
     - 82.534
     - 75.694
     - 50.618
   * - slew_v_per_us
     - V/us
     - 7.359
     - 5.892
     - 6.039
     - 9.183
   * - error_mv (model against transistors)
     - mV
     - 0.0070
     - 0.0089
     - 0.0062
     - 0.1056

The parameters come from block runs that the model testbench makes at each corner through the signed-off netlists, the OTA and rz_bias extracted: gain and offset from two rows at floating-diffusion levels of 2.541 and 2.305 V, and tau and the slew rate from a 1 V output step. tau is fitted to the tail against the level that the column asks for at each instant, because the column still drifts there. The 1 V step does not slew, so the slew rate is the steepest slope of that step and only a lower bound. The same testbench then runs a ramp of nine pixel levels (column steps of 0 to 0.298 V) in one transient, drives the model with that run's own column voltage, vref and reset, and gives error_mv as the worst difference of the two outputs at the nine sampling instants. The model follows the settled output, not the transient: during the large rows it differs from the transistors by up to about 23 mV, and by less than 0.05 mV from 0.5 us after the transfer edge.

The testbench takes the gain code from the sign-off row (SIGNOFF_CODE, code 1 when unset) and makes the same three runs at that code, with the levels scaled to the mode as in benches/parts/gain_code.spice. The floating-diffusion reset is 2.9 V for gains under 4, the step run falls by the mode's test step (0.6 V at out for gains under 1.5, 1 V otherwise), the gain rows fall by 0.2 and 1 times that step, and the ramp falls in eight equal steps to 1.2 times it, every level rounded to 1 mV. At code 1 these are the levels given above. The project row model_modes runs gains 8, 2 and 1 at tt.

Replica bias against a fixed gate
---------------------------------

The replica bias is what sets armreadout apart, so it has its own comparison. Testbenches outside the sign-off place beside the replica-biased column a copy in which rz_bias is left out and vrz comes from a divider of two rppd resistors from vdd, set to the replica's vrz at tt (2.3555 V, about 10 uA). ``make fixed-gate`` runs both at the four locked corners and the fourteen crossings of the specification's ranges. R_Z·gm6 is probed on the schematic netlists, and the phase margin and the settling run with the OTA and rz_bias extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - Replica bias
     - Fixed gate
   * - R_Z·gm6
     - 1.156 to 1.276
     - 0.609 to 3.132
   * - Hold-loop phase margin
     - 91.44 to 92.36 deg (spread 0.93 deg)
     - 90.58 to 95.81 deg (spread 5.23 deg)
   * - Settling to 0.1% of a 1 V step
     - 0.451 to 0.714 us
     - 0.447 to 0.729 us

With the fixed gate, R_Z·gm6 leaves the aim of 1.0 to 2.0 at 8 of the 18 corners, above 2 at ss_hot, ss_cold_bcs, ss_hot_bcs and sf_hot_3v0, and below 1 at ff_cold, ff_cold_wcs, sf_cold_3v6 and fs_cold_3v6, all cold and at 3.6 V. The Miller loop of this OTA has so much margin that the fixed gate still misses no row of the specification. What the replica buys here is a compensation zero that stays where it was placed, and a phase margin that moves by under 1 deg, where the fixed gate moves it by 5.2 deg over the corners and crossings. The figures come from ``make fixed-gate`` at commit b51dabf, and the table of every corner is in Replica bias against a fixed gate.

.. figure:: plot_rz_gm6.png

   R_Z·gm6 of the replica-biased and the fixed-gate column over the locked corners and the crossings (``make fixed-gate``).

Layout
------

The OTA with its Miller capacitor and rz_bias are drawn by Magic Tcl scripts (layout/ota.tcl and layout/rz_bias.tcl, ``make layout``). The OTA has a common-centroid input pair, an interdigitated mirror and dummies, and rz_bias draws each replica device as one finger between two dummies, so that it has the surroundings of an inner finger of the OTA device that it copies. Both cells are simulated from their capacitance-only extraction in every row of the sign-off.

The sizes and areas come from the bounding boxes in the release run above, and the phase margins from ``signoff run signoff/ota.toml --release`` and ``signoff/rz_bias.toml --release`` at commit 5738c4a, each with that cell alone extracted and the other leaves schematic, at the four corners.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
     - Hold-loop phase margin with the cell extracted
   * - ota
     - 83.2 x 45.6 um
     - 3790.6 um2
     - 91.4 to 92.4 deg
   * - rz_bias
     - 6.5 x 23.3 um
     - 152.2 um2
     - 92.0 to 92.9 deg

.. figure:: layout_ota.png

   The OTA with its 2 pF Miller capacitor.

.. figure:: layout_rz_bias.png

   rz_bias.
