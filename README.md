# armreadout

armreadout is a column readout amplifier for CMOS image sensors on IHP SG13G2, meant to be placed once in every column. It is a switched-capacitor correlated double sampling (CDS) stage with a gain of 4, built from sg13_hv devices and kit passives on one 3.0 to 3.6 V supply, for -20 to 85 C. It samples the pixel's reset level while its OTA is autozeroed, then amplifies the column step of the charge transfer onto the next stage's 1 pF sampling capacitor.

The OTA is a two-stage Miller amplifier whose nulling resistor is an NMOS in triode. Its gate voltage vrz comes from a replica of the second stage (rz_bias), so that R_Z tracks 1/gm6 over process, supply and temperature and the compensation zero stays where it was placed. R_Z·gm6 reads 1.156 to 1.222 over the four corners (rz_gm6, printed by the hold_loop bench in the sign-off run), where a fixed gate at the same 2.345 V would give 0.94 to 1.54 (scratch operating-point runs outside the sign-off, on the first OTA sizing, whose second stage and nulling device are unchanged).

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
| gm_bias | beta-multiplier constant-gm bias, K = 4, rppd source resistor, NMOS cascodes, start-up that lets go once the loop runs; 10 uA reference |
| rz_bias | one vbp copy (10 uA) into a diode replica of the nulling device stacked on a one-finger replica of M6 at M6's current density |
| ota | PMOS input pair (well on the tail), NMOS mirror, 40 uA tail, M6 common source at 100 uA, M7 load, triode nulling device MZ, 2 pF cap_cmim Miller capacitor |
| cds | Cs of 8 and Cf of 2 separate 125 fF cap_cmim units, reset transmission gate from x to out with a half-size dummy on x, reset buffers that make reset_b after the gate is off |
| column_source | cascoded 10 uA NMOS sink mirrored from vbn, cascode bias from a 5 uA branch fed by vbp |
| armreadout | the column as one SPICE subcircuit above the leaves, through armreadout_core, which holds the leaves and the estimated wire loads on x, out and col and brings out x and the OTA output for the loop testbenches |

## Results

Every figure below comes from `signoff run signoff/armreadout.toml` on the schematic netlists (no cell is drawn yet), at the corner named. The corners are tt (3.3 V, 27 C), ss_hot (3.0 V, 85 C), ss_cold (3.0 V, -20 C) and ff_cold (3.6 V, -20 C), with passives wcs at ss and bcs at ff. The verdict of that run is SIGNOFF OPEN, because the model row is not built yet, so armreadout is not signed off.

| Row | Limit | Result | Worst at |
|---|---|---|---|
| function_typical (read error) | at most 25 mV | 0.333 mV | tt |
| function (read error) | at most 25 mV | 1.787 mV | ff_cold |
| settling to 0.1% of a 1 V step | at most 1.5 us | 0.723 us | ss_hot |
| settling_fast (stretch) | at most 1.0 us | 0.723 us | ss_hot |
| gain | 3.96 to 4.04 | 3.9985 to 3.9992 | ff_cold |
| phase_margin (hold loop) | at least 60 deg | 92.0 deg | ff_cold |
| reset_phase_margin | at least 45 deg | 73.0 deg | ff_cold |
| startup (reference current after the ramp) | 4 to 25 uA | 7.73 to 13.32 uA | ss, -20 C, 3.0 V |
| noise (estimate, 85 C) | at most 250 uV | 231.4 uV | ff_cold |
| offset, sigma of 30 samples | at most 3 mV | 0.510 mV (mean 0.044 mV) | tt |
| power | at most 1.3 mW | 0.608 mW | tt |
| model | at most 2 mV | not built | |
| phase_margin_spread_deg (goal, stretch 5 deg) | | 0.81 deg | |

The noise figure is an estimate, because ngspice has no periodic noise analysis. It adds, in power and referred to the input, the reset-phase noise of x against the column integrated from 1 kHz to 10 GHz and scaled by (Cs + Cx)/Cs, the hold-phase output noise divided by 4, and kT/C of the 1 pF output sample divided by 4, all at 85 C. The offset mean is printed by `scripts/offset_mean.tcl` from the same run's samples.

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
make ci        # netlists from the schematics, the tcltest cases, and the sign-off of every configuration
```

Both first run `scripts/setup.sh`, which installs the Debian packages that are missing (make, patch, rsync, tcl8.6, tcllib) and makes `$HOME/.xschem`. `.ci/run` does the same as `make ci` and prints signoff/pending at the end.

armreadout needs these tools, which the machine provides: `signoff`, the project's sign-off command; ngspice 45 with the kit's OSDI models; xschem; and the IHP SG13G2 kit under `$PDK_ROOT`. The last line that `signoff run` prints is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Files

| Path | Contents |
|---|---|
| cells/ | the five leaf cells as xschem schematics and symbols |
| spice/armreadout.spice | the top |
| benches/ | one ngspice deck for each transistor row, and the bench parts (pixel follower, column line, next stage, and the source impedances with the pixel and line that six decks share) |
| scripts/ | settling time, noise estimate and offset mean, in Tcl, with their shared command-line entry (cli.tcl), and the set-up step |
| tests/ | tcltest cases (`make test`), their inputs in tests/cases, the planted fault in tests/faults |
| signoff/ | the configuration, the copy of the locked limits, and the pending list |
| doc/ | the design review and the design failures |
