Design review
=============

The plan of armreadout was reviewed before any circuit was designed, by reading and hand calculation against the requirements, without simulation. Each finding below is a failing case worked through the plan. The plan was fixed as shown, and no limit of the specification was eased. The last column names the test or run that covers the finding, and says where that coverage is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The settling figure took its final value 3 us after the transfer edge, past the end of the 3.0 us row, so it read the next row's reset level, or the kick of the sampling switch opening at 2.7 us. It could fail by about 1.85 us or pass near 0 us for the wrong reason.
     - serious
     - The column testbench holds for 4.5 us after the edge with the sampling switch closed. The final value is the mean of out over the last 0.5 us, settle_us is the last time out lies outside 0.1% of the step, and the run fails unless the step is 1 V within 5%.
     - tcltest cases of scripts/settle.tcl (known exponential, delayed start, step that returns to its start, wrong sign, half step, late kick, record that ends with the row, both orders of two excursions, damaged records); the settling row at every corner
   * - R2
     - In the hold phase x connects only through capacitors, so the operating point of the hold-loop and noise benches puts x away from vref and rails the open-loop OTA. The AC and noise runs then use a bias point that the circuit never reaches.
     - serious
     - A noiseless 1 Gohm resistor from out to x is placed in those two benches only, as a labelled measurement aid (pole near 0.6 kHz, 1 mV drop for 1 pA of leakage). The benches print the operating point and give no figure when out lies more than 10 mV from x, when M6 or M7 is out of saturation, or when ngspice fell back to a transient operating point. Transient benches start with reset high.
     - hold_loop and noise print op_out_v and op_x_v at every corner; tcltest cases of scripts/noise_sum.tcl feed a railed operating point, each of M6 and M7 in triode with the other saturated, out 10.5 mV from x and a transient operating point, and each must fail
   * - R3
     - The reset-loop budget left out C1 and the reset gate's on-resistance into Cs + Cx, so the margin fell to 44 to 49 deg at typical and 37 deg at ss_hot against the 45 deg row.
     - serious
     - M6 carries 100 uA (gm6 800 uS) with L6 near 1 um to keep C1 under 0.2 pF, the open-loop gain budget is 74 dB, k may lie between 1.0 and 2.0, and the reset gate stays under 1 kohm at ss_hot.
     - reset_phase_margin at every corner; reset_loop prints ron_kohm beside pm_deg
   * - R4
     - The start-up figure was read at the end of the ramp. A start-up branch that never turns off, a loop that collapses after release, or one started only by the displacement current of a fast ramp all passed.
     - major
     - The figure is read 20 us after the ramp, with the whole armreadout as load and reset held high. bias_ua is printed only when the start-up branch carries under 1% of the reference, and start_ua is printed beside it.
     - startup row at 32 conditions; the planted fault tests/faults/startup_never_releases.patch must fail it. The row shows that the start-up lets go, not that it is needed: in scratch runs with the start-up device disabled the loop also started, so a zero-state test is still missing
   * - R5
     - A 1 ms ramp with the row clocks running is 333 rows, about 10 minutes of CPU a run even at a 1 ns step, far over the time that CI aims at.
     - serious
     - The startup testbench has no clocks and a time step of at most a 500th of the ramp. The model bench runs its ramp as one transient. The runs of each bench and fault are counted below.
     - the CI run's wall time, recorded with each landing
   * - R6
     - The model was fitted from column to output but compared over pixel levels, so the bench's source follower (gain about 0.85) put up to 180 mV between them.
     - major
     - The model is driven by the column voltages of the same transistor ramp run, and the IP's own INL from column to output is budgeted under 1 mV.
     - the model row at every corner (the model testbench drives the model with the ramp run's own column voltages); tcltest cases of scripts/model_bench.tcl
   * - R7
     - If gain, offset and tau came from the ramp itself, the model row would judge the residual of its own fit and no slip could move it.
     - major
     - The parameter runs of the model bench use levels that the ramp does not use. The planted fault that must move the model's figure is one the model can't follow (a slow tail or an INL).
     - the model row at every corner, whose block runs use fd levels 2.541 and 2.305 V and a check that no ramp level lies within 5 mV of them; the planted fault model_slip_reset_pmos_gate must fail it
   * - R8
     - At vref = 0.8 V the reset gate's PMOS is held off by body effect, so only the NMOS switches and dumps its channel charge on x, up to 24 mV at out, which with the gain error filled the 25 mV read-error limit.
     - major
     - The gate's channel charge is cancelled on x. The read error is budgeted as 7 mV of gain error, 4 mV of charge injection and 2 mV of offset, 13 mV against 25 mV. The offset bench prints its mean too.
     - function rows at every corner; offset prints offset_mv, and scripts/offset_mean.tcl prints the mean of the sign-off run's 30 samples (``make signoff``)
   * - R9
     - The column falls while the output rises, so the gain as first written was -4.00.
     - minor
     - dVcol is positive for a falling column, and the gain is (out2 - out1)/(dVcol2 - dVcol1).
     - gain row; tcltest case settle-wrong-sign (a falling output fails the settling measurement)
   * - R10
     - Without a vbp port the column source's cascode bias could come only from a PMOS diode to vdd, which put the cascode in triode for a column below about 1.7 V at ff_cold.
     - minor
     - column_source has a vbp port and makes its cascode bias from a 5 uA branch.
     - function rows at ss_cold and ff_cold
   * - R11
     - The bias range over the corners and their crossings was 6 to 18 uA, not 8 to 14 uA. The noise sum left out the (Cs + Cx)/Cs factor, the 85 C kT/C of the output sample and the column source.
     - minor
     - Budgets corrected, with the column source in the hold-phase .noise.
     - startup and noise rows; ``make crossings``, recorded in Crossings and mismatch

Review of the first transistor cut
----------------------------------

The first landing of the whole column in transistors was reviewed once more, by a pass that read the netlists and decks and ran its own copies of them. Its findings and their fixes are below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - Zero current is a stable state of gm_bias, yet the startup row could not fail on a missing start-up, because the supply ramp alone started the loop. With the loop held at zero, the 1u/1u start-up device sank 250 to 370 uA, and three hot releases stopped with "timestep too small".
     - serious
     - The startup testbench also starts the loop from its zero-current state with the supply up (every node from 0 V, a labelled bench switch holding vbp on vdd until it lets go at 200 ns) and prints bias_ua for both starts, or for neither. Mstart is 0.5u/10u, which limits the kick to 9 to 28 uA over the corners and crossings, and every release runs to its end.
     - startup row at every corner and its eight extremes of supply, temperature and ramp; the planted faults startup_never_releases and startup_never_engages must fail it
   * - R13
     - The noise figure counted the testbench's pixel follower, its floating-diffusion resistor, the rig resistors and the next stage's switch as the IP's, counted that switch twice, and scaled by typed nominal capacitances. Bias noise reached the column sink through vbn and made the largest part.
     - serious
     - The estimate adds the IP's blocks only (OTA, rz_bias, gm_bias, column source, CDS switches), prints each block and the testbench parts apart, counts kT/C of the 1 pF sample once, and takes the capacitances from the run. The vbn devices of gm_bias and the column sink are 4 um long, which cuts their flicker noise. A filter on vbn was tried and dropped, because the output step kicks vbp and the filter handed that dip to the sink late, which slowed the settling.
     - noise row at every corner, with its breakdown by block in run.log; tcltest cases of scripts/noise_sum.tcl; ``make crossings``
   * - R14
     - The last noise and settling margins were thin at a crossing that the locked corners do not hold (slow MOS with best-case passives at 85 C), and the drawn core adds wiring.
     - major
     - Each block's shortest testbench runs once at the crossings of the specification's ranges, on the extracted OTA and rz_bias. A crossing that misses a row is listed in signoff/pending for a locked corner.
     - ``make crossings``, recorded in Crossings and mismatch with the commit that made it
   * - R15
     - The claim that a fixed gate would let R_Z·gm6 spread from 0.94 to 1.54 came from runs that are not committed.
     - major
     - Testbenches with the nulling device's gate on a fixed divider of two rppd resistors, set to the replica's vrz at tt, beside the replica-biased column, over the locked corners and the crossings. They print R_Z·gm6, the hold-loop phase margin and the settling time for both. The fixed gate gives R_Z·gm6 of 0.609 to 3.132 against the replica's 1.156 to 1.276, and misses no row.
     - ``make fixed-gate`` at commit 2d06ebd, recorded in Replica bias against a fixed gate; tcltest cases of scripts/fixed_gate_table.tcl and scripts/fixed_gate_settle.tcl
   * - R16
     - read_error_mv is quantized to about 1 uV by the seven digits that ngspice's measures keep.
     - minor
     - None for the rows. The model testbench reads out from its own waveform records, written with twelve significant digits, and prints error_mv at 0.0001 mV, so its comparison against 2 mV is not limited by the measures.
     - the model row at every corner; tcltest cases of scripts/model_bench.tcl

Review of the signed-off column, and of the gain modes, the lean loop and the pitch
-----------------------------------------------------------------------------------

The column signed off at gain 4 was reviewed by a pass that read the netlists, decks and extraction and ran its own copies of the decks. The plan for the gain modes, a leaner loop and a 20 um column pitch was then reviewed by reading and hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - The replica bias changed no figure that matters. With MZ shorted the hold margin fell only from 92 to 90.1 deg and the reset margin from 73.0 to 62.4 deg, and settling at ss_hot moved from 0.714 to 0.708 us, because the loop crossed at 2.3 MHz with gm6/Cc near 64 MHz. The fixed-gate comparison left out the reset loop and R_Z = 0.
     - major
     - The OTA is re-sized lean: a 37.5 uA tail, M6 at 35 uA (gm6 near 350 uS), Cc of 1.5 pF and rz_bias at 5 uA. R_Z·gm6 is set near 1 + CL/Cc of the reset loop (about 2.5), so that the zero lies on the reset loop's second pole, and a 105 kohm rhigh across MZ keeps a zero while a low supply turns MZ off during power-up. With MZ shorted the reset loop then has under 30 deg of margin. Supply power at tt fell from 0.622 to 0.380 mW.
     - the power_lean row; ``make fixed-gate``, which runs the replica, a fixed gate and R_Z = 0 side by side in the reset loop, the hold loop of every mode and the column's settling, recorded in Replica bias against a fixed gate
   * - R18
     - rz_bias's replica device had 22 mV of saturation margin at ss, 3.0 V, 85 C with best-case passives.
     - minor
     - The replica runs at 5 uA with MZR at a lower overdrive, and M6 at a lower current density, so vrz sits near 2.1 V instead of 2.36 V at tt. The replica testbench prints the saturation margin of MP, MZR and M6R and their least.
     - replica_margin in ``make crossings`` (at least 100 mV at every corner and crossing), recorded in Crossings and mismatch
   * - R19
     - No column pitch was stated, and the drawn OTA was 83.2 x 45.6 um.
     - major
     - A 20 um pitch is stated. Every leaf is drawn tall and narrow, with its fingers stacked along the strip, and each has a configuration with a row that it is at most 20 um wide. layout/armreadout.tcl stacks them into one strip, and every row of signoff/armreadout.toml simulates the strip's extraction.
     - the width rows of the five leaves' configurations and of signoff/armreadout.toml (the strip, with its height and area printed), and armreadout_pair's DRC and LVS
   * - R20
     - Gain 1 could not make a 1 V step, because a 1 V column step from the follower's start near 1.3 V ends below the column sink's saturation. Gain 2 needed 0.5 V from the same start.
     - serious
     - Each mode has its own test step (0.6 V at out for gain 1, 1 V otherwise), gains 2 and 1 start the column from a floating-diffusion reset of 2.9 V (1.74 V or more at every locked corner), and the step check of the column testbench takes the mode's step from the deck.
     - the function_modes and settling_modes rows at every corner; tcltest cases of the settling measurement with a 0.6 V step and with a step that does not match its mode
   * - R21
     - At gain 8 Cf is 125 fF, so 1.25 fF from x to out costs 1% of gain, and cds was still a schematic with an 8 fF wire load to ground.
     - serious
     - The off sections are tied to out, so that they hold no charge and add no load, and their x-side switches are the only coupling from x to them. Tied to vref instead, an off section would load out with up to 875 fF at gain 8. The x-side PMOS and the out-side gates are 0.3 um wide to keep their junctions small. The drawn cds shields x with vss, contacts each top plate at one corner and keeps x's pads and spine away from out and the sections, and scripts/extracted.tcl prints the coupling from x to out and every net tied to it from the extraction.
     - the x_coupling rows of signoff/cds.toml and signoff/armreadout.toml (at most 0.4 fF), gain_gain8 of signoff/cds.toml and gain_modes on the extracted strip at every corner; the planted layout slip cds_x_shield_left_out, which fails x_coupling
   * - R22
     - The gain-8 settling budget did not close at ss_hot, with 1.2 MHz at tt falling to 0.95 MHz there and the zero slowing the dominant settling by 6%.
     - major
     - gm1/Cc is kept near its first value as the tail and Cc shrink together, so gain 8 crosses above 1.1 MHz at ss_hot, and the reset loop was rechecked at the corners.
     - settling_modes of gain 8 at every corner and crossing; the hold loop's ugf_mhz printed by every mode
   * - R23
     - Each column held about 2650 um² of MIM, so 66 columns reach the kit's recommended 174800 um² a chip.
     - major
     - Cc is cut from 2 pF to 1.5 pF, as far as the gain-4 noise allows (185.6 uV at ff_cold in the release run at commit 7cb0d07, and 193.7 uV at the worst crossing, against the 200 uV aim of the budget and the 250 uV limit), which leaves 2316 um² of MIM a column. The datasheet gives the MIM area per column and the column count that the recommendation allows.
     - the noise rows; the mim_area row of signoff/armreadout.toml, from the strip's extraction
   * - R31
     - The model testbench held the column inside reset's falling edge, so offset_mv read 10.5 mV at tt where the dark row gives 4.1 mV.
     - major
     - The column is held where reset starts to fall.
     - model_dark and model_dark_modes

Runs in one CI run
------------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Simulated time each
     - Rerun by a planted fault
   * - column
     - 20 (the locked rows at code 1, and the four modes at each corner)
     - 5.7 us
     -
   * - gain
     - 40 (the locked row, the four modes at each corner, the four other codes at tt, and the code changes from gain 1 to gain 8 and back)
     - 6 us
     - bank_section_short_of_a_unit, the 16 runs of gain_modes
   * - hold_loop, reset_loop, noise
     - 44 (hold_loop and noise at code 1 and in the four modes, reset_loop once a corner)
     - operating point, .ac and .noise
     -
   * - startup
     - 32
     - ramp + 20 us with a step of at most ramp/500, then 20.2 us from the zero-current state
     - startup_never_releases and startup_never_engages, 32 runs each
   * - offset
     - 30
     - 3 us
     -
   * - model, a command at each corner
     - 4 commands of 3 runs each at gain 4, and 3 more at tt for gains 8, 2 and 1, each with a Verilator build and run
     - two gain rows 6 us, a step 5.7 us, and the ramp of 9 rows 27 us
     - model_slip_reset_pmos_gate, 4 commands
   * - hold_loop on the drawn OTA and on the drawn rz_bias, each in its own configuration with DRC, LVS and extraction
     - 8
     - operating point and .ac
     - rz_bias_tie_row_left_out, one layout and one run of make rules
   * - gain at gain 8 and the coupling on the drawn cds, in its own configuration with DRC, LVS and extraction
     - 4 gain runs and one reading of the extraction
     - 6 us
     - cds_x_shield_left_out, one layout and one reading of the extraction
   * - startup on the drawn gm_bias, in its own configuration
     - 16
     - as the startup row
     -
   * - column at gain 1 on the drawn column_source, in its own configuration
     - 4
     - 5.7 us
     -
   * - crosstalk on the drawn pair of strips, in its own configuration with DRC and LVS
     - 8 (gains 8 and 4 at each corner)
     - two runs of 2.8 us, with two columns
     -
   * - coupling and mim on the strip's extraction
     - one reading each
     -
     -
