Crossings and mismatch
======================

The four locked corners hold the process at its ends with the passives that go with it. The crossings of the specification's ranges are run once outside CI, by ``make crossings``, on every testbench that is the shortest of a block: column (cds and the column source), gain, hold_loop and reset_loop (ota), startup (gm_bias), noise (every block) and replica (rz_bias). The configuration is sweeps/crossings.toml. It repeats the locked rows with the specification's limits and holds the four locked corners beside the crossings, so that one table covers both. The OTA and rz_bias are simulated from their capacitance-only extraction and the other leaves as schematics. The replica testbench probes the schematic's devices, so it runs on the schematic netlists alone, which give the same operating point as the capacitance-only extraction.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Name
     - MOS
     - Supply
     - Temperature
     - Resistors, capacitors
   * - tt
     - tt
     - 3.3 V
     - 27 C
     - typical
   * - ss_hot, ss_cold
     - ss
     - 3.0 V
     - 85 C, -20 C
     - wcs
   * - ff_cold
     - ff
     - 3.6 V
     - -20 C
     - bcs
   * - ss_cold_bcs, ss_hot_bcs
     - ss
     - 3.0 V
     - -20 C, 85 C
     - bcs
   * - ss_hot_3v6
     - ss
     - 3.6 V
     - 85 C
     - wcs
   * - ff_hot_3v0_bcs, ff_hot_3v0_wcs
     - ff
     - 3.0 V
     - 85 C
     - bcs, wcs
   * - ff_cold_wcs
     - ff
     - 3.6 V
     - -20 C
     - wcs
   * - sf and fs, each at cold_3v0, hot_3v0, cold_3v6 and hot_3v6
     - sf, fs
     - 3.0 V, 3.6 V
     - -20 C, 85 C
     - typical

Results
-------

Every row is met at every corner and crossing, so no crossing is listed in signoff/pending. The figures below come from ``make crossings`` at commit 6949007, and the table was written from that run's values by scripts/crossings_table.tcl. The units are those of the rows: read error (function) in mV, settling in us, phase margins in degrees, the start-up reference in uA and the noise estimate in uV. The noise row is defined at 85 C, so every corner runs it hot, and the pairs that differ only in temperature read the same. The startup row runs both ramps and both starts at each corner's own supply and temperature, and they settle to the same reference. rz_gm6 is R_Z·gm6 of the replica-biased nulling device.

.. list-table::
   :header-rows: 1

   * - Corner
     - function
     - settling
     - gain
     - phase_margin
     - reset_phase_margin
     - startup
     - noise
     - rz_gm6
   * - tt
     - 0.173
     - 0.57067
     - 3.9986
     - 91.897
     - 72.343
     - 10.117
     - 173.24
     - 1.2114
   * - ss_hot
     - 1.234
     - 0.71358
     - 3.9985
     - 92.363
     - 73.029
     - 10.152
     - 171
     - 1.2221
   * - ss_cold
     - 0.442
     - 0.66272
     - 3.9988
     - 92.028
     - 72.64
     - 8.0342
     - 171
     - 1.159
   * - ff_cold
     - 0.926
     - 0.45113
     - 3.9989
     - 91.437
     - 71
     - 10.558
     - 177.61
     - 1.183
   * - ss_cold_bcs
     - 0.523
     - 0.46291
     - 3.9986
     - 91.732
     - 70.939
     - 10.989
     - 185.61
     - 1.1846
   * - ss_hot_bcs
     - 1.668
     - 0.5023
     - 3.9983
     - 92.113
     - 71.456
     - 13.904
     - 185.61
     - 1.276
   * - ss_hot_3v6
     - 0.452
     - 0.70447
     - 3.9985
     - 92.072
     - 73.29
     - 10.225
     - 167.4
     - 1.2178
   * - ff_hot_3v0_bcs
     - 1.228
     - 0.49415
     - 3.9981
     - 91.999
     - 71.174
     - 13.255
     - 181.41
     - 1.2447
   * - ff_hot_3v0_wcs
     - 0.903
     - 0.70262
     - 3.9984
     - 92.3
     - 72.947
     - 9.7182
     - 166.93
     - 1.2105
   * - ff_cold_wcs
     - 0.94
     - 0.64642
     - 3.9987
     - 91.764
     - 72.682
     - 7.7493
     - 163.59
     - 1.1562
   * - sf_cold_3v0
     - 0.442
     - 0.54607
     - 3.9987
     - 91.916
     - 71.509
     - 9.2247
     - 176.27
     - 1.1716
   * - sf_hot_3v0
     - 1.449
     - 0.59081
     - 3.9984
     - 92.258
     - 71.924
     - 11.661
     - 176.27
     - 1.2373
   * - sf_cold_3v6
     - 0.556
     - 0.53917
     - 3.9986
     - 91.673
     - 71.683
     - 9.302
     - 172.47
     - 1.17
   * - sf_hot_3v6
     - 0.636
     - 0.58264
     - 3.9985
     - 91.959
     - 72.189
     - 11.744
     - 172.47
     - 1.2323
   * - fs_cold_3v0
     - 0.123
     - 0.56146
     - 3.9987
     - 91.83
     - 72.135
     - 8.9942
     - 174.99
     - 1.1702
   * - fs_hot_3v0
     - 1.018
     - 0.60523
     - 3.9984
     - 92.153
     - 72.481
     - 11.372
     - 174.99
     - 1.23
   * - fs_cold_3v6
     - 0.938
     - 0.55471
     - 3.9986
     - 91.601
     - 72.289
     - 9.0659
     - 171.39
     - 1.1693
   * - fs_hot_3v6
     - 0.094
     - 0.59759
     - 3.9983
     - 91.871
     - 72.726
     - 11.449
     - 171.39
     - 1.2276


The worst figures are a read error of 1.668 mV (ss_hot_bcs), settling in 0.714 us (ss_hot), a gain of 3.9981 (ff_hot_3v0_bcs), hold and reset phase margins of 91.4 deg (ff_cold) and 70.9 deg (ss_cold_bcs), a start-up reference of 7.75 to 13.9 uA, and a noise estimate of 185.6 uV (ss with bcs passives). R_Z·gm6 stays between 1.156 and 1.276.

Gain over mismatch
------------------

``make gain-mismatch`` runs the gain testbench over 30 fixed-seed mismatch samples at tt, with the OTA and rz_bias extracted (configuration sweeps/gain_mismatch.toml). At commit 6949007 the gain read 3.9905 to 4.0046, with a mean of 3.9984 and a sigma of 0.0034 (0.084%), and every sample met the gain row of 3.96 to 4.04.
