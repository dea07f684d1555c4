# armreadout

armreadout is a column readout amplifier for CMOS image sensors on IHP SG13G2, meant to be placed once in every column. It is a switched-capacitor correlated double sampling (CDS) stage with a gain of 4, built from sg13_hv devices and kit passives on one 3.0 to 3.6 V supply, for -20 to 85 C. It samples the pixel's reset level while its OTA is autozeroed, then amplifies the column step of the charge transfer onto the next stage's 1 pF sampling capacitor.

The OTA is a two-stage Miller amplifier whose nulling resistor is an NMOS in triode. Its gate voltage vrz comes from a replica of the second stage (rz_bias), so that R_Z tracks 1/gm6 over process, supply and temperature and the compensation zero stays where it was placed. R_Z·gm6 reads 1.156 to 1.276 over the four locked corners and the crossings of the specification's ranges (rz_gm6 of the replica testbench, `make crossings` at commit 6949007, schematic netlists). The same nulling device with its gate on a fixed voltage has no committed run yet, so that comparison stands open in signoff/pending.

## Block diagram

```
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
        pixel source follower and 2 pF column line (bench)
```

| Cell | Contents |
|---|---|
| gm_bias | beta-multiplier constant-gm bias, K = 4, rppd source resistor, NMOS cascodes, 4 um long vbn devices against flicker noise, start-up that kicks 9 to 28 uA into the loop at zero current and lets go once it runs; 10 uA reference |
| rz_bias | one vbp copy (10 uA, one finger of M7) into a diode replica of the nulling device (one 0.3 um finger of MZ) stacked on a one-finger replica of M6 at M6's current density; drawn by layout/rz_bias.tcl |
| ota | PMOS input pair (well on the tail), NMOS mirror, 40 uA tail, M6 common source at 100 uA, M7 load, triode nulling device MZ, 2 pF cap_cmim Miller capacitor; drawn by layout/ota.tcl with a common-centroid input pair, an interdigitated mirror and dummies |
| cds | Cs of 8 and Cf of 2 separate 125 fF cap_cmim units, reset transmission gate from x to out with a half-size dummy on x, reset buffers that make reset_b after the gate is off |
| column_source | cascoded 10 uA NMOS sink (20u/4u) mirrored from vbn, cascode bias from a 5 uA branch fed by vbp |
| armreadout | the column as one SPICE subcircuit above the leaves, through armreadout_core, which holds the leaves and the estimated wire loads on x, out and col between them and brings out x and the OTA output for the loop testbenches |

The two drawn cells are pictured in doc/layout_ota.png and doc/layout_rz_bias.png.

## Results

Every figure below comes from `signoff run signoff/armreadout.toml` at commit 6949007, at the corner named. The OTA and rz_bias are simulated from their capacitance-only extraction in every row, and gm_bias, cds and column_source from their schematics. signoff prints "met on the schematic" for these rows all the same, which is wrong for the two drawn cells (listed as a tool row in signoff/pending). The corners are tt (3.3 V, 27 C), ss_hot (3.0 V, 85 C), ss_cold (3.0 V, -20 C) and ff_cold (3.6 V, -20 C), with passives wcs at ss and bcs at ff. The verdict of that run is SIGNOFF OPEN, because the model row is not built yet, so armreadout is not signed off.

| Row | Limit | Result | Worst at |
|---|---|---|---|
| function_typical (read error) | at most 25 mV | 0.173 mV | tt |
| function (read error) | at most 25 mV | 1.234 mV | ss_hot |
| settling to 0.1% of a 1 V step | at most 1.5 us | 0.714 us | ss_hot |
| settling_fast (stretch) | at most 1.0 us | 0.714 us | ss_hot |
| gain | 3.96 to 4.04 | 3.9985 to 3.9989 | ss_hot |
| phase_margin (hold loop) | at least 60 deg | 91.4 deg | ff_cold |
| reset_phase_margin | at least 45 deg | 71.0 deg | ff_cold |
| startup (reference 20 us after a ramp and after a start from zero current) | 4 to 25 uA | 8.03 to 13.35 uA | ss, -20 C, 3.0 V |
| noise (estimate, 85 C) | at most 250 uV | 177.6 uV | ff_cold |
| offset, sigma of 30 samples | at most 3 mV | 0.304 mV (mean 0.114 mV) | tt |
| power | at most 1.3 mW | 0.622 mW | tt |
| model | at most 2 mV | not built | |
| phase_margin_spread_deg (goal, stretch 5 deg) | | 0.93 deg | |

The two drawn cells also pass a sign-off of their own at the same commit (`signoff run signoff/ota.toml` and `signoff/rz_bias.toml`, SIGNOFF PASS each). Each has no error in the kit's DRC deck and matches its schematic in LVS. Each judges the hold-loop phase margin of the whole column with that cell alone extracted. The project's own measurement of LU.b and the wide-metal spacing (`make rules`) passes on both.

| Cell | Size | Area | Wiring capacitance | Hold-loop phase margin |
|---|---|---|---|---|
| ota | 83.2 x 45.6 um | 3790.6 um2 | 174.5 fF | 91.4 to 92.4 deg |
| rz_bias | 6.5 x 23.3 um | 152.2 um2 | 8.9 fF | 92.0 to 92.9 deg |

The noise figure is an estimate, because ngspice has no periodic noise analysis. It adds, in power and referred to the input, the reset-phase noise of x against the column scaled by (Cs + Cx)/Cs, the hold-phase output noise divided by the gain, and kT/C of the 1 pF output sample divided by the gain, all at 85 C. It counts the IP's own blocks only. The pixel follower, the rig resistors and the next stage's switch of the testbench are integrated and printed apart, and the capacitances come from the run itself (Cx is measured at 20 MHz from the currents into x). At tt the IP's blocks give, input-referred, 116 uV from the OTA, 116 uV from gm_bias, 37 uV from the CDS switches, 35 uV from the column source and 6 uV from rz_bias. The offset mean is printed by `scripts/offset_mean.tcl` from the same run's samples. Every row also holds at the crossings of the specification's ranges, where the noise estimate reaches 185.6 uV at slow MOS with best-case passives (the record Crossings and mismatch, in doc/).

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 3.0 to 3.6 V |
| vss | supply | ground and substrate |
| col | input | column line, 1.0 to 2.0 V, loaded by the column current source |
| vref | input | reference, 0.8 V, from the sensor's reference buffer |
| reset | input | autozero phase, active high, full-swing logic level |
| out | output | vref + 4 x column step, 0.8 to 2.0 V, into the next stage's 1 pF |

## Timing

A row takes 3.0 us. reset is high from the start of the row, with the row selected and the pixel at its reset level, and falls at 1.0 us. The charge transfer edge follows at 1.2 us, and the column falls by dVcol (0 to 0.3 V). The next stage samples out 1.5 us after the transfer edge. A column that falls gives a positive dVcol and an output that rises.

## Use

Two commands set up and run armreadout on a fresh machine, from the project's root:

```
make column    # the whole column read at typical: read_error_mv, settle_us and power_mw
make ci        # netlists, layouts and tcltest cases, the project's layout rules, and the sign-off of every configuration
```

Both first run `scripts/setup.sh`, which installs the Debian packages that are missing (make, patch, rsync, tcl8.6, tcllib) and makes `$HOME/.xschem`. `.ci/run` does the same as `make ci` and prints signoff/pending at the end. These targets are run by hand and never by CI:

| Target | Runs |
|---|---|
| make layout | the Magic scripts of the drawn cells, into build/layout |
| make rules | LU.b and the wide-metal spacing, measured on the drawn cells |
| make crossings | each block's shortest testbench at the crossings and the locked corners |
| make gain-mismatch | the gain over 30 mismatch samples at tt |
| make layout-png | the pictures of the drawn cells in doc/ |

armreadout needs these tools, which the machine provides: `signoff`, the project's sign-off command; ngspice 45 with the kit's OSDI models; xschem; Magic; a Python with KLayout's module (`$PYTHON_EXE`); and the IHP SG13G2 kit under `$PDK_ROOT`. The last line that `signoff run` prints is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Files

| Path | Contents |
|---|---|
| cells/ | the five leaf cells as xschem schematics and symbols |
| spice/armreadout.spice | the top |
| layout/ | the Magic scripts that draw the OTA and rz_bias |
| benches/ | one ngspice deck for each transistor row, the replica testbench, and the bench parts (pixel follower, column line, next stage, and the source impedances with the pixel and line that six decks share) |
| scripts/ | settling time, noise estimate, offset mean, the crossings table, the layout rules and the layout pictures, with the Tcl scripts' shared command-line entry (cli.tcl), and the set-up step |
| tests/ | tcltest cases (`make test`), their inputs and generators in tests/cases, the planted faults in tests/faults |
| signoff/ | the configurations, the copies of the locked limits, and the pending list |
| sweeps/ | the configurations of the crossings and of the mismatch gain, outside CI |
| doc/ | the design review, the design failures, the crossings and mismatch record, and the layout pictures |
