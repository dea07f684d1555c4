# armreadout

armreadout is a column readout amplifier for CMOS image sensors on IHP SG13G2, meant to be placed once in every column. It is a switched-capacitor correlated double sampling (CDS) stage with a gain of 4, built from sg13_hv devices and kit passives on one 3.0 to 3.6 V supply, for -20 to 85 C. It samples the pixel's reset level while its OTA is autozeroed, then amplifies the column step of the charge transfer onto the next stage's 1 pF sampling capacitor.

The OTA is a two-stage Miller amplifier whose nulling resistor is an NMOS in triode. Its gate voltage vrz comes from a replica of the second stage (rz_bias), so that R_Z tracks 1/gm6 over process, supply and temperature and the compensation zero stays where it was placed. Over the four locked corners and the crossings of the specification's ranges, R_Z·gm6 reads 1.156 to 1.276 with the replica and 0.609 to 3.132 with the same device's gate on a fixed divider from the supply, and the hold-loop phase margin moves by 0.93 deg against 5.23 deg (`make fixed-gate` at commit b51dabf).

The datasheet, doc/datasheet.rst, is the reference for users: block diagram, ports, timing, operating conditions, results with their plots, the real-number model and the layout.

## Results

Every figure below comes from `signoff run signoff/armreadout.toml --release` at commit 5738c4a, which ends in SIGNOFF PASS. The OTA and rz_bias are simulated from their capacitance-only extraction in every row, and gm_bias, cds and column_source from their schematics. signoff prints "met on the schematic" for these rows all the same, which is wrong for the two drawn cells (listed as a tool row in signoff/pending). The corners are tt (3.3 V, 27 C), ss_hot (3.0 V, 85 C), ss_cold (3.0 V, -20 C) and ff_cold (3.6 V, -20 C), with passives wcs at ss and bcs at ff.

| Row | Limit | Result | Worst at | From |
|---|---|---|---|---|
| function_typical (read error) | at most 25 mV | 0.173 mV | tt | transistors |
| function (read error) | at most 25 mV | 1.234 mV | ss_hot | transistors |
| settling to 0.1% of a 1 V step | at most 1.5 us | 0.714 us | ss_hot | transistors |
| settling_fast (stretch) | at most 1.0 us | 0.714 us | ss_hot | transistors |
| gain | 3.96 to 4.04 | 3.9985 to 3.9989 | ss_hot | transistors |
| phase_margin (hold loop) | at least 60 deg | 91.4 deg | ff_cold | transistors |
| reset_phase_margin | at least 45 deg | 71.0 deg | ff_cold | transistors |
| startup (reference after a ramp and after a start from zero current) | 4 to 25 uA | 8.03 to 13.34 uA | ss_cold, -20 C, 3.0 V | transistors |
| noise (estimate, 85 C) | at most 250 uV | 177.6 uV | ff_cold | transistors (.noise) |
| offset, sigma of 30 samples | at most 3 mV | 0.304 mV (mean 0.114 mV) | tt | transistors |
| power | at most 1.3 mW | 0.622 mW | tt | transistors |
| model (real-number model against the transistors) | at most 2 mV | 0.0062 to 0.1056 mV | ff_cold | model against transistors |
| phase_margin_spread_deg (goal, stretch 5 deg) | | 0.93 deg | | transistors |

The planted faults fail their rows in that run: startup_never_releases and startup_never_engages the startup row, and model_slip_reset_pmos_gate the model row. The two drawn cells pass a sign-off of their own at the same commit (`signoff run signoff/ota.toml --release` and `signoff/rz_bias.toml --release`, SIGNOFF PASS each), with no error in the kit's DRC deck, an LVS match, and the hold-loop phase margin of the column with that cell alone extracted. The project's own measurement of LU.b and the wide-metal spacing (`make rules`) passes on both.

## Use

Two commands set up and run armreadout on a fresh machine, from the project's root:

```
make column    # the whole column read at typical: read_error_mv, settle_us and power_mw
make ci        # netlists, layouts, the model's testbench and the tcltest cases, the project's layout rules, and the sign-off of every configuration
```

Both first run `scripts/setup.sh`, which installs the Debian packages that are missing (make, patch, rsync, tcl8.6, tcllib, g++, gnuplot-nox) and makes `$HOME/.xschem`. `.ci/run` does the same as `make ci` and prints signoff/pending at the end. These targets are run by hand and never by CI:

| Target | Runs |
|---|---|
| make layout | the Magic scripts of the drawn cells, into build/layout |
| make rules | LU.b and the wide-metal spacing, measured on the drawn cells |
| make model-test | the real-number model's own testbench in Verilator (also part of make test) |
| make crossings | each block's shortest testbench at the crossings and the locked corners |
| make fixed-gate | the replica bias against a fixed gate and against R_Z = 0, at the crossings, the locked corners and the gain codes 0, 1, 3 and 7 |
| make gain-mismatch | the gain over 30 mismatch samples at tt |
| make plots | the datasheet's plots in doc/, from the sign-off run, make gain-mismatch and make fixed-gate |
| make layout-png | the pictures of the drawn cells in doc/ |

armreadout needs these tools, which the machine provides: `signoff`, the project's sign-off command; ngspice 45 with the kit's OSDI models; xschem; Magic; Verilator 5 with a C++ compiler; a Python with KLayout's module (`$PYTHON_EXE`); and the IHP SG13G2 kit under `$PDK_ROOT`. The last line that `signoff run` prints is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Files

| Path | Contents |
|---|---|
| cells/ | the five leaf cells as xschem schematics and symbols |
| spice/armreadout.spice | the top |
| layout/ | the Magic scripts that draw the OTA and rz_bias |
| model/ | the real-number SystemVerilog model, its replay harness and its own testbench |
| benches/ | one ngspice deck for each transistor row, the replica and fixed-gate testbenches, and the bench parts (pixel follower, column line, next stage, and the source impedances with the pixel and line that six decks share) |
| scripts/ | settling time, noise estimate, offset mean, the model testbench, the crossings and fixed-gate tables, the layout rules, the plots and the layout pictures, with the Tcl scripts' shared command-line entry (cli.tcl), and the set-up step |
| tests/ | tcltest cases (`make test`), their inputs and generators in tests/cases, the planted faults in tests/faults |
| signoff/ | the configurations, the copies of the locked limits, and the pending list |
| sweeps/ | the configurations of the crossings, the fixed-gate comparison and the mismatch gain, outside CI |
| doc/ | the datasheet with its plots, the design review, the design failures, the crossings and mismatch record, the fixed-gate comparison, and the layout pictures |
