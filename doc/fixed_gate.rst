Replica bias against a fixed gate
=================================

The fixed-gate testbenches hold a copy of armreadout_core in which rz_bias is left out and the gate of the nulling device MZ (vrz) is set by a divider of two rppd resistors from vdd to vss. The copy exists in the testbenches only. Each deck places it beside the replica-biased column, each behind its own source impedances and next stage, and the two share only the bench's ideal sources, so every corner compares them in one run.

.. list-table::
   :header-rows: 1

   * - Instance
     - From, to
     - W
     - L
     - Resistance, typical
   * - xrtop
     - vdd, vrz
     - 1 um
     - 364.4 um
     - 94.2 kohm
   * - xrbottom
     - vrz, vss
     - 1 um
     - 911 um
     - 235.5 kohm

The ratio was set so that at tt the divider gives 2.3555 V, the vrz of the replica testbench at the hold-phase operating point (``signoff sim sweeps/crossings.toml replica --schematic --corner tt`` at commit 77bd602). The fixed-gate column then reads 2.3555 V and an R_Z·gm6 of 1.2114, the replica's figures. The divider draws about 10 uA at tt (3.3 V over 330 kohm at the kit's typical sheet resistance), as much as the rz_bias branch that it replaces. Away from tt its vrz follows the supply, 2.141 V at 3.0 V and 2.570 V at 3.6 V, while the replica moves vrz from 2.074 V (ff_cold_wcs) to 2.719 V (ss_hot_bcs).

Figures
-------

R_Z·gm6 is gm of M6 over gds of MZ at the hold-phase operating point, probed by the schematic's device names as in the replica testbench, so that run uses the schematic netlists alone. The hold-loop phase margin (with the loads and injection of the hold-loop testbench) and the settling to 0.1% of a 1 V step (as the column testbench and scripts/settle.tcl measure it) run with the OTA and rz_bias from their capacitance-only extraction, as in the sign-off. gm_bias, cds and column_source are schematics throughout. signoff labels every figure of these runs as schematic, which is the tool row signoff_extracted_label of the pending list.

Results
-------

``make fixed-gate JOBS=2`` at commit 2d06ebd ran both columns at the four locked corners and the crossings of Crossings and mismatch. The table was written by scripts/fixed_gate_table.tcl from that run's values.

.. list-table::
   :header-rows: 2

   * - Corner
     - rz_gm6_replica
     - rz_gm6_fixed
     - pm_replica_deg
     - pm_fixed_deg
     - settle_replica_us
     - settle_fixed_us
   * - Netlists
     - schematic
     - schematic
     - ota, rz_bias extracted
     - ota extracted
     - ota, rz_bias extracted
     - ota extracted
   * - tt
     - 1.2114
     - 1.2114
     - 91.897
     - 91.886
     - 0.57067
     - 0.57023
   * - ss_hot
     - 1.2221
     - 2.2605
     - 92.363
     - 94.462
     - 0.71358
     - 0.72865
   * - ss_cold
     - 1.159
     - 1.8322
     - 92.028
     - 93.405
     - 0.66272
     - 0.67152
   * - ff_cold
     - 1.183
     - 0.7606
     - 91.437
     - 90.576
     - 0.45113
     - 0.44683
   * - ss_cold_bcs
     - 1.1846
     - 2.5249
     - 91.732
     - 94.43
     - 0.46291
     - 0.47469
   * - ss_hot_bcs
     - 1.276
     - 3.132
     - 92.113
     - 95.81
     - 0.5023
     - 0.52043
   * - ss_hot_3v6
     - 1.2178
     - 1.1725
     - 92.072
     - 91.97
     - 0.70447
     - 0.70337
   * - ff_hot_3v0_bcs
     - 1.2447
     - 1.7733
     - 91.999
     - 93.038
     - 0.49415
     - 0.49874
   * - ff_hot_3v0_wcs
     - 1.2105
     - 1.3597
     - 92.3
     - 92.592
     - 0.70262
     - 0.70435
   * - ff_cold_wcs
     - 1.1562
     - 0.6087
     - 91.764
     - 90.632
     - 0.64642
     - 0.63864
   * - sf_cold_3v0
     - 1.1716
     - 1.7679
     - 91.916
     - 93.15
     - 0.54607
     - 0.55225
   * - sf_hot_3v0
     - 1.2373
     - 2.2585
     - 92.258
     - 94.347
     - 0.5908
     - 0.60275
   * - sf_cold_3v6
     - 1.17
     - 0.86335
     - 91.673
     - 91.024
     - 0.53917
     - 0.53528
   * - sf_hot_3v6
     - 1.2323
     - 1.214
     - 91.959
     - 91.91
     - 0.58264
     - 0.58193
   * - fs_cold_3v0
     - 1.1702
     - 1.2963
     - 91.83
     - 92.072
     - 0.56146
     - 0.56245
   * - fs_hot_3v0
     - 1.23
     - 1.7271
     - 92.153
     - 93.121
     - 0.60523
     - 0.61084
   * - fs_cold_3v6
     - 1.1693
     - 0.72962
     - 91.601
     - 90.716
     - 0.55471
     - 0.54931
   * - fs_hot_3v6
     - 1.2276
     - 1.0321
     - 91.871
     - 91.476
     - 0.59759
     - 0.59473

R_Z·gm6 of the replica-biased column stays between 1.156 (ff_cold_wcs) and 1.276 (ss_hot_bcs). With the fixed gate it runs from 0.609 (ff_cold_wcs) to 3.132 (ss_hot_bcs) and leaves the replica's aim of 1.0 to 2.0 at 8 of the 18 corners. It is above 2 at ss_hot, ss_cold_bcs, ss_hot_bcs and sf_hot_3v0, and below 1 at ff_cold, ff_cold_wcs, sf_cold_3v6 and fs_cold_3v6. This replaces the earlier figure of 0.94 to 1.54 for a fixed gate, which came from runs that were not committed (finding R15 of the Design review).

The hold-loop phase margin of the replica-biased column spans 91.44 deg (ff_cold) to 92.36 deg (ss_hot), 0.93 deg. With the fixed gate it spans 90.58 deg (ff_cold) to 95.81 deg (ss_hot_bcs), 5.23 deg, and 3.89 deg over the four locked corners alone. Settling takes 0.451 us (ff_cold) to 0.714 us (ss_hot) with the replica and 0.447 us (ff_cold) to 0.729 us (ss_hot) with the fixed gate. The two differ by 18.1 ns at most, at ss_hot_bcs.

The fixed gate misses no row of the specification at any of the 18 corners. Its phase margin stays above 60 deg and its settling under 1.5 us, and under the stretch value of 1.0 us as well. What the replica bias gains in this design is R_Z·gm6 within its aim and a phase margin that moves by under 1 deg, where the fixed gate moves it by 5.2 deg over the corners and crossings. That is more than the 5 deg of the specification's stretch row on the spread, which is judged at the locked corners, where the fixed gate gives 3.89 deg. Only a divider from the supply was run. A fixed gate voltage that does not follow the supply has no run.
