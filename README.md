# armreadout

armreadout is a column readout amplifier for CMOS image sensors on IHP SG13G2, meant to be placed once in every column of a 20 um pitch. It is a switched-capacitor correlated double sampling (CDS) stage with a gain of 8, 4, 2 or 1, set by the static code inputs cf1, cf2 and cf4, built from sg13_hv devices and kit passives on one 3.0 to 3.6 V supply, for -20 to 85 C. It samples the pixel's reset level while its OTA is autozeroed, then amplifies the column step of the charge transfer onto the next stage's 1 pF sampling capacitor. Gain 4 is the specification's mode.

The OTA is a two-stage Miller amplifier whose nulling resistor is an NMOS in triode. Its gate voltage vrz comes from a replica of the second stage (rz_bias), so that R_Z tracks 1/gm6 over process, supply and temperature. The loop is lean, with a 35 uA second stage and 0.380 mW a column at tt, and the zero that the replica sets is what keeps the reset (autozero) loop stable. On the drawn strip its margin is 71.6 deg at worst (ff_cold, in the sign-off below). In the comparison of `make fixed-gate` at commit 7cb0d07, which runs on the schematic netlists, the same loop with the nulling device shorted has 27.0 to 29.4 deg, and with its gate on a fixed divider it falls to 39.0 deg, where the replica gives 78.2 deg or more over the four locked corners and the fourteen crossings.

The gain is set by three static ports, held for a frame and taking effect at the next reset:

| Mode | cf4 cf2 cf1 | Column step | Output |
|---|---|---|---|
| gain 8 | 0 0 0 | 0 to 0.15 V | 0.8 to 2.0 V |
| gain 4 | 0 0 1 | 0 to 0.3 V | 0.8 to 2.0 V |
| gain 2 | 0 1 1 | 0 to 0.6 V, column from 1.5 V or more | 0.8 to 2.0 V |
| gain 1 | 1 1 1 | 0 to 0.6 V, column from 1.5 V or more | 0.8 to 1.4 V |

Every cell is drawn to the 20 um pitch, and the column is one strip 20 um wide and 527.38 um tall that tiles left to right: the lines every column shares (vdd, vss, vref, reset, cf1, cf2 and cf4) cross it at fixed heights, col enters at the top edge and out leaves at the bottom edge. A column holds 2480.9 um² of MIM, dummy units included, so the kit's recommendation of at most 174800 um² a chip (MIM.gR) allows 70 columns.

The datasheet, doc/datasheet.rst, is the reference for users: block diagram, ports, gain modes, timing, operating conditions, results with their plots, the real-number model and the layout.

## Results

Every figure below comes from `signoff run signoff/armreadout.toml --release` at commit db66b78, which ends in SIGNOFF PASS, except the model rows. Those come from `signoff sim signoff/armreadout.toml model` at commit 4063a6c, which runs the model testbench at every corner and code that the rows name, on the same drawn strip. Every row simulates the capacitance-only extraction of the whole drawn strip in place of the schematics and their estimated wire loads. signoff marks these figures "configured", which here means extracted. The corners are tt (3.3 V, 27 C), ss_hot (3.0 V, 85 C), ss_cold (3.0 V, -20 C) and ff_cold (3.6 V, -20 C), with passives wcs at ss and bcs at ff.

The rows of the specification run at gain 4 (code 1):

| Row | Limit | Typical (tt) | Worst | Worst at |
|---|---|---|---|---|
| function_typical (read error) | at most 25 mV | 1.860 mV | 1.860 mV | tt |
| function (read error) | at most 25 mV | 1.860 mV | 2.198 mV | ss_hot |
| settling to 0.1% of a 1 V step | at most 1.5 us | 0.465 us | 0.580 us | ss_hot |
| settling_fast (stretch) | at most 1.0 us | 0.465 us | 0.580 us | ss_hot |
| gain | 3.96 to 4.04 | 3.9760 | 3.9736 | ff_cold |
| phase_margin (hold loop) | at least 60 deg | 95.3 deg | 94.4 deg | ff_cold |
| reset_phase_margin | at least 45 deg | 74.5 deg | 71.6 deg | ff_cold |
| startup (reference after a ramp and after a start from zero current) | 4 to 25 uA | | 8.03 to 13.34 uA | ss_cold, 3.0 V, -20 C, 1 ms ramp; ff_cold, 3.6 V, 85 C, 1 us ramp |
| noise (estimate, 85 C) | at most 250 uV | 183.2 uV | 190.7 uV | ff_cold |
| offset, sigma of 30 samples | at most 3 mV | 0.381 mV | 0.381 mV | tt |
| power | at most 1.3 mW | 0.380 mW | 0.380 mW | tt |
| model (real-number model against the transistors) | at most 2 mV | 0.0066 mV | 0.0270 mV | ff_cold |
| phase_margin_spread_deg (goal, stretch 5 deg) | | | 1.57 deg | |

The project's own rows, over the four modes at every corner unless said otherwise (worst figure and where):

| Row | Limit | Gain 8 | Gain 4 | Gain 2 | Gain 1 |
|---|---|---|---|---|---|
| gain_modes (gain over its nominal) | 0.99 to 1.01 | 0.99804 (ff_cold) | 0.99339 (ff_cold) | 0.99515 (ff_cold) | 0.99659 (ff_cold) |
| function_modes (read error at the mode's step) | at most 25 mV | 6.268 mV (ff_cold) | 2.198 mV (ss_hot) | 2.734 mV (ss_hot) | 1.934 mV (ss_hot) |
| settling_modes (to 0.1% of the mode's step) | at most 1.5 us, stretch 1.0 us | 0.925 us (ss_hot) | 0.580 us (ss_hot) | 0.462 us (ss_cold) | 0.434 us (ss_cold) |
| phase_margin_modes (hold loop) | at least 60 deg | 93.9 deg (ff_cold) | 94.4 deg (ff_cold) | 93.0 deg (ff_cold) | 88.8 deg (ff_cold) |
| noise estimate at 85 C | 250 uV (gains 8, 4), 500 uV (gain 2), 1 mV (gain 1) | 175.9 uV (ff_cold) | 190.7 uV (ff_cold) | 222.6 uV (ff_cold) | 289.8 uV (ff_cold) |
| model_modes (tt only) | at most 2 mV | 0.0120 mV | (the locked row) | 0.0088 mV | 0.0014 mV |
| model_dark and model_dark_modes (the model's dark output, vref + offset, against the transistors' row with no column step; modes other than gain 4 at tt only) | at most 2 mV | 0.0120 mV | 0.0128 mV (ff_cold) | 0.0044 mV | 0.0014 mV |

The other four codes read 0.99534 to 0.99654 of their nominal gain at tt (gain_other_codes). A change of code 700 ns before reset falls, from gain 1 to gain 8 and back, leaves the second row's read error at 6.35 mV at worst (mode_change, ff_cold). Supply power at tt is 0.380 mW against the project's own 0.45 mW (power_lean).

The planted faults fail their rows in that run. bank_section_short_of_a_unit fails the gain_modes row, startup_never_releases and startup_never_engages the startup row, and model_slip_reset_pmos_gate the model row. Each makes its slip in a leaf's schematic and in its layout script alike, so that the strip still matches its schematic.

Each drawn cell and the pair of abutted strips pass a sign-off of their own at the same commit (`signoff run signoff/NAME.toml --release`, SIGNOFF PASS each), with no error in the kit's DRC deck, an LVS match, a width within the column pitch and one row on that block with it alone extracted:

| Configuration | Size (um) | Row | Limit | Worst |
|---|---|---|---|---|
| ota | 19.2 x 170.05 | hold-loop phase margin | at least 60 deg | 95.1 deg (ff_cold) |
| rz_bias | 9.85 x 20.94 | hold-loop phase margin | at least 60 deg | 96.0 deg (ff_cold) |
| cds | 19.2 x 202.78 | gain at gain 8 over its nominal | 0.99 to 1.01 | 0.99814 (ff_cold) |
| cds | | coupling from x to out and the bank sections | at most 0.4 fF | 0.3193 fF |
| gm_bias | 18.26 x 82.03 | start-up, after a 1 us ramp and from zero current | 4 to 25 uA | 8.03 to 13.34 uA |
| column_source | 20 x 31.65 | read error at gain 1, the lowest column | at most 25 mV | 0.867 mV (ss_hot) |
| armreadout_pair | 40 x 527.38 | a dark column's output moved by its neighbour's full-scale row | at most 1 mV | 0.504 mV (ff_cold, gain 8) |

The cds's planted layout slip, its vss shield over the x-side switches left out, passes LVS and fails the coupling row (0.439 fF). The project's own measurement of LU.b and the wide-metal spacing (`make rules`) passes on every drawn cell, the strip and the pair.

## Use

Two commands set up and run armreadout on a fresh machine, from the project's root:

```
make column    # the whole column read at typical: read_error_mv, settle_us and power_mw
make ci        # netlists, layouts, the model's testbench and the tcltest cases, the project's layout rules, and the sign-off of every configuration
```

Both first run `scripts/setup.sh`, which installs the Debian packages that are missing (make, patch, rsync, tcl8.6, tcllib, g++, gnuplot-nox) and makes `$HOME/.xschem`. `.ci/run` does the same as `make ci` and prints signoff/pending at the end. These targets are run by hand and never by CI:

| Target | Runs |
|---|---|
| make layout | the Magic scripts of the drawn cells and of the strip, the complete strip and the pair, into build/layout |
| make rules | LU.b and the wide-metal spacing, measured on the drawn cells, the strip and the pair |
| make model-test | the real-number model's own testbench in Verilator (also part of make test) |
| make crossings | each block's shortest testbench at the crossings and the locked corners, in every gain mode |
| make fixed-gate | the replica bias against a fixed gate and against R_Z = 0, at the crossings, the locked corners and the gain codes of CODES (0,1,3,7 unless set) |
| make gain-mismatch | the gain over 30 mismatch samples at tt, at gains 4, 8 and 1 |
| make plots | the datasheet's plots in doc/, from the sign-off run, make gain-mismatch and make fixed-gate |
| make layout-png | the pictures of the drawn cells and the strip in doc/ |

armreadout needs these tools, which the machine provides: `signoff`, the project's sign-off command; ngspice 45 with the kit's OSDI models; xschem; Magic; Verilator 5 with a C++ compiler; a Python with KLayout's module (`$PYTHON_EXE`); and the IHP SG13G2 kit under `$PDK_ROOT`. The last line that `signoff run` prints is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Files

| Path | Contents |
|---|---|
| cells/ | the five leaf cells as xschem schematics and symbols |
| spice/ | the top, which joins the drawn strip's output, and the pair of strips |
| layout/ | the Magic scripts that draw each leaf to the 20 um column pitch and stack them into the strip, and the step that adds the resistor layers that Magic leaves out of the GDS |
| model/ | the real-number SystemVerilog model, its replay harness and its own testbench |
| benches/ | one ngspice deck for each transistor row, the replica and fixed-gate testbenches, and the bench parts (pixel follower, column line, next stage, the gain code of the feedback bank, and the source impedances with the pixel and line that six decks share) |
| scripts/ | settling time, noise estimate, offset mean, the coupling and MIM area of an extracted cell, the model testbench, the crossings and fixed-gate tables, the layout rules, the plots and the layout pictures, with the Tcl scripts' shared command-line entry (cli.tcl), and the set-up step |
| tests/ | tcltest cases (`make test`), their inputs and generators in tests/cases, the planted faults in tests/faults |
| signoff/ | the configurations, the copies of the locked limits, and the pending list |
| sweeps/ | the configurations of the crossings, the fixed-gate comparison and the mismatch gain, outside CI |
| doc/ | the datasheet with its plots, the design review, the design failures, the crossings and mismatch record, the fixed-gate comparison, and the layout pictures |
