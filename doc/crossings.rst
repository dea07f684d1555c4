Crossings and mismatch
======================

The four locked corners hold the process at its ends with the passives that go with it. The crossings of the specification's ranges are run once outside CI, by ``make crossings``, on every testbench that is the shortest of a block: column (cds and the column source), gain, hold_loop and reset_loop (ota), startup (gm_bias), noise (every block) and replica (rz_bias). The configuration is sweeps/crossings.toml. It repeats the locked rows with the specification's limits and the project's rows of the gain modes, and holds the four locked corners beside the crossings, so that one table covers both. The OTA and rz_bias are simulated from their capacitance-only extraction and the other leaves as schematics. The replica testbench probes the schematic's devices, so it runs on the schematic netlists alone, which give the same operating point as the capacitance-only extraction.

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

Every row is met at every corner and crossing, in every gain mode, so no crossing is listed in signoff/pending. The figures below come from ``make crossings`` at commit 7cb0d07, with the OTA drawn at the 20 um pitch and extracted, and the table was written from that run's values by scripts/crossings_table.tcl. The units are those of the rows: read error (function) in mV, settling in us, phase margins in degrees, the start-up reference in uA, the noise estimate in uV, gain_modes as the ratio of the gain to its nominal, and replica_margin in V. A mode row has a column for each gain code (0 for gain 8, 1 for gain 4, 3 for gain 2 and 7 for gain 1). The noise rows are defined at 85 C, so every corner runs them hot, and the pairs that differ only in temperature read the same. The startup row runs both ramps and both starts at each corner's own supply and temperature, and they settle to the same reference. rz_gm6 is R_Z·gm6 of the replica-biased nulling device, and replica_margin the least saturation margin of the replica's devices (MP, MZR and M6R).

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
     - gain_modes code 0
     - gain_modes code 1
     - gain_modes code 3
     - gain_modes code 7
     - function_modes code 0
     - function_modes code 1
     - function_modes code 3
     - function_modes code 7
     - settling_modes code 0
     - settling_modes code 1
     - settling_modes code 3
     - settling_modes code 7
     - phase_margin_modes code 0
     - phase_margin_modes code 1
     - phase_margin_modes code 3
     - phase_margin_modes code 7
     - noise_modes_high_gain code 0
     - noise_modes_high_gain code 1
     - noise_gain2 code 3
     - noise_gain1 code 7
     - replica_margin
     - rz_gm6
   * - tt
     - 0.795
     - 0.43922
     - 3.9994
     - 95.961
     - 77.521
     - 10.117
     - 179.61
     - 0.99972
     - 0.99984
     - 0.9999
     - 0.99993
     - 2.741
     - 0.795
     - 0.173
     - 0.594
     - 0.69893
     - 0.43922
     - 0.35777
     - 0.32988
     - 94.277
     - 95.961
     - 95.557
     - 91.679
     - 168.25
     - 179.61
     - 208.61
     - 275.99
     - 0.60356
     - 2.6648
   * - ss_hot
     - 0.451
     - 0.55044
     - 3.999
     - 96.571
     - 78.817
     - 10.152
     - 176.17
     - 0.99954
     - 0.99974
     - 0.99985
     - 0.9999
     - 0.267
     - 0.451
     - 0.81
     - 0.948
     - 0.88014
     - 0.55044
     - 0.43187
     - 0.38823
     - 94.703
     - 96.571
     - 96.26
     - 92.429
     - 165.02
     - 176.17
     - 207.03
     - 271.61
     - 0.56423
     - 2.6592
   * - ss_cold
     - 0.22
     - 0.51034
     - 3.9992
     - 96.31
     - 78.681
     - 8.0343
     - 176.17
     - 0.99966
     - 0.99981
     - 0.99989
     - 0.99992
     - 1.262
     - 0.22
     - 0.303
     - 0.52
     - 0.80727
     - 0.51034
     - 0.43788
     - 0.41499
     - 94.486
     - 96.31
     - 96.076
     - 92.164
     - 165.02
     - 176.17
     - 207.03
     - 271.61
     - 0.67857
     - 2.5939
   * - ff_cold
     - 2.238
     - 0.34506
     - 3.9987
     - 95.059
     - 74.854
     - 10.558
     - 185.6
     - 0.99938
     - 0.99967
     - 0.99983
     - 0.99988
     - 5.796
     - 2.238
     - 0.484
     - 0.297
     - 0.54605
     - 0.34506
     - 0.28808
     - 0.27006
     - 93.748
     - 95.059
     - 94.188
     - 89.903
     - 173.94
     - 185.6
     - 214.42
     - 284.53
     - 0.5945
     - 2.6256
   * - ss_cold_bcs
     - 0.286
     - 0.35467
     - 3.9992
     - 95.439
     - 75.097
     - 10.989
     - 193.69
     - 0.99965
     - 0.99981
     - 0.99989
     - 0.99992
     - 1.606
     - 0.286
     - 0.366
     - 0.638
     - 0.56298
     - 0.35467
     - 0.2883
     - 0.26643
     - 94.052
     - 95.439
     - 94.566
     - 90.035
     - 181.61
     - 193.69
     - 226.98
     - 297.42
     - 0.58274
     - 2.6369
   * - ss_hot_bcs
     - 0.61
     - 0.3846
     - 3.999
     - 95.697
     - 75.121
     - 13.904
     - 193.69
     - 0.99954
     - 0.99974
     - 0.99985
     - 0.99989
     - 0.306
     - 0.61
     - 1.06
     - 1.234
     - 0.61346
     - 0.3846
     - 0.29145
     - 0.25543
     - 94.281
     - 95.697
     - 94.724
     - 90.267
     - 181.61
     - 193.69
     - 226.98
     - 297.42
     - 0.38497
     - 2.7241
   * - ss_hot_3v6
     - 0.618
     - 0.54249
     - 3.9991
     - 96.289
     - 79.076
     - 10.225
     - 172.01
     - 0.9996
     - 0.99978
     - 0.99987
     - 0.99991
     - 2.54
     - 0.618
     - 0.351
     - 0.774
     - 0.86854
     - 0.54249
     - 0.42821
     - 0.38655
     - 94.438
     - 96.289
     - 96.128
     - 92.615
     - 161.07
     - 172.01
     - 198.72
     - 263.74
     - 0.59773
     - 2.6561
   * - ff_hot_3v0_bcs
     - 0.085
     - 0.37841
     - 3.9987
     - 95.505
     - 74.684
     - 13.255
     - 189.87
     - 0.9994
     - 0.99969
     - 0.99981
     - 0.99987
     - 1.371
     - 0.085
     - 0.808
     - 1.105
     - 0.60137
     - 0.37841
     - 0.29064
     - 0.25759
     - 94.159
     - 95.505
     - 94.445
     - 89.859
     - 178.02
     - 189.87
     - 222.65
     - 292.4
     - 0.5177
     - 2.6995
   * - ff_hot_3v0_wcs
     - 0.033
     - 0.54172
     - 3.9988
     - 96.375
     - 78.346
     - 9.7183
     - 172.5
     - 0.99943
     - 0.9997
     - 0.99982
     - 0.99988
     - 1.145
     - 0.033
     - 0.619
     - 0.861
     - 0.86298
     - 0.54172
     - 0.43226
     - 0.39286
     - 94.583
     - 96.375
     - 95.961
     - 91.996
     - 161.56
     - 172.5
     - 202.82
     - 266.78
     - 0.49967
     - 2.632
   * - ff_cold_wcs
     - 1.962
     - 0.49718
     - 3.9988
     - 95.927
     - 78.361
     - 7.7493
     - 168.69
     - 0.9994
     - 0.99969
     - 0.99984
     - 0.99989
     - 5.005
     - 1.962
     - 0.456
     - 0.223
     - 0.78257
     - 0.49718
     - 0.43937
     - 0.42179
     - 94.192
     - 95.927
     - 95.638
     - 91.973
     - 157.93
     - 168.69
     - 194.98
     - 259.43
     - 0.58203
     - 2.5768
   * - sf_cold_3v0
     - 0.309
     - 0.42026
     - 3.9992
     - 96.001
     - 76.737
     - 9.2248
     - 182.97
     - 0.99966
     - 0.99981
     - 0.99989
     - 0.99992
     - 1.552
     - 0.309
     - 0.309
     - 0.568
     - 0.66403
     - 0.42026
     - 0.35585
     - 0.33547
     - 94.374
     - 96.001
     - 95.367
     - 91.053
     - 171.49
     - 182.97
     - 214.81
     - 281.79
     - 0.661
     - 2.6129
   * - sf_hot_3v0
     - 0.49
     - 0.45475
     - 3.999
     - 96.262
     - 76.873
     - 11.661
     - 182.97
     - 0.99955
     - 0.99975
     - 0.99985
     - 0.9999
     - 0.388
     - 0.49
     - 0.923
     - 1.092
     - 0.72422
     - 0.45475
     - 0.35383
     - 0.31642
     - 94.595
     - 96.262
     - 95.553
     - 91.327
     - 171.49
     - 182.97
     - 214.81
     - 281.79
     - 0.55423
     - 2.686
   * - sf_cold_3v6
     - 1.611
     - 0.41448
     - 3.9992
     - 95.758
     - 76.905
     - 9.3021
     - 178.64
     - 0.99962
     - 0.99979
     - 0.99988
     - 0.99991
     - 4.351
     - 1.611
     - 0.25
     - 0.353
     - 0.65542
     - 0.41448
     - 0.35326
     - 0.33396
     - 94.149
     - 95.758
     - 95.216
     - 91.246
     - 167.36
     - 178.64
     - 206.35
     - 273.72
     - 0.66162
     - 2.6106
   * - sf_hot_3v6
     - 0.621
     - 0.44715
     - 3.9993
     - 95.983
     - 77.139
     - 11.744
     - 178.64
     - 0.99968
     - 0.99981
     - 0.99988
     - 0.99991
     - 2.771
     - 0.621
     - 0.45
     - 0.915
     - 0.71187
     - 0.44715
     - 0.34982
     - 0.31427
     - 94.323
     - 95.983
     - 95.457
     - 91.532
     - 167.36
     - 178.64
     - 206.35
     - 273.72
     - 0.58287
     - 2.6829
   * - fs_cold_3v0
     - 0.649
     - 0.43062
     - 3.9994
     - 95.738
     - 77.023
     - 8.9942
     - 181.74
     - 0.99972
     - 0.99984
     - 0.9999
     - 0.99993
     - 2.256
     - 0.649
     - 0.149
     - 0.491
     - 0.68335
     - 0.43062
     - 0.364
     - 0.34266
     - 94.151
     - 95.738
     - 95.259
     - 91.103
     - 170.26
     - 181.74
     - 213.43
     - 280.39
     - 0.61191
     - 2.6042
   * - fs_hot_3v0
     - 0.072
     - 0.46503
     - 3.9987
     - 95.983
     - 77.114
     - 11.372
     - 181.74
     - 0.99942
     - 0.99969
     - 0.99982
     - 0.99987
     - 1.17
     - 0.072
     - 0.695
     - 0.95
     - 0.74441
     - 0.46503
     - 0.3607
     - 0.32201
     - 94.358
     - 95.983
     - 95.418
     - 91.314
     - 170.26
     - 181.74
     - 213.43
     - 280.39
     - 0.53273
     - 2.6711
   * - fs_cold_3v6
     - 2.047
     - 0.42499
     - 3.9991
     - 95.505
     - 77.18
     - 9.066
     - 177.66
     - 0.99962
     - 0.99979
     - 0.99988
     - 0.99992
     - 5.261
     - 2.047
     - 0.453
     - 0.259
     - 0.67502
     - 0.42499
     - 0.36147
     - 0.34117
     - 93.942
     - 95.505
     - 95.07
     - 91.272
     - 166.37
     - 177.66
     - 205.32
     - 272.72
     - 0.61248
     - 2.6029
   * - fs_hot_3v6
     - 1.167
     - 0.4584
     - 3.9987
     - 95.712
     - 77.363
     - 11.449
     - 177.66
     - 0.99937
     - 0.99967
     - 0.99981
     - 0.99987
     - 3.846
     - 1.167
     - 0.162
     - 0.749
     - 0.73478
     - 0.4584
     - 0.35718
     - 0.32018
     - 94.103
     - 95.712
     - 95.284
     - 91.503
     - 166.37
     - 177.66
     - 205.32
     - 272.72
     - 0.53347
     - 2.6693

The worst figures of the rows of the specification are a read error of 2.238 mV (ff_cold), settling in 0.550 us (ss_hot), a gain of 3.9987 (fs_hot_3v6), hold and reset phase margins of 95.1 deg (ff_cold) and 74.7 deg (ff_hot_3v0_bcs), a start-up reference of 7.75 to 13.9 uA, and a noise estimate of 193.7 uV (ss with bcs passives). Over the four modes the worst are a gain of 0.99937 of its nominal (gain 8, fs_hot_3v6), a read error of 5.80 mV (gain 8, ff_cold), settling in 0.880 us (gain 8, ss_hot), a hold-loop margin of 89.9 deg (gain 1, ff_hot_3v0_bcs), and noise estimates of 227.0 uV at gain 2 and 297.4 uV at gain 1 (both ss with bcs passives). R_Z·gm6 of MZ alone stays between 2.577 and 2.724, and the replica's devices keep at least 0.385 V of saturation margin (ss_hot_bcs).

Gain over mismatch
------------------

``make gain-mismatch`` runs the gain testbench over 30 fixed-seed mismatch samples at tt, at gains 4, 8 and 1, with the OTA and rz_bias extracted (configuration sweeps/gain_mismatch.toml). At commit 7cb0d07 the gain 4 read 3.9892 to 4.0072, with a mean of 3.9984 and a sigma of 0.0042 (0.106%). Gain 8, where one unit faces eight, read 0.99627 to 1.00148 of its nominal with a sigma of 0.128%, and gain 1, eight against eight, 0.99860 to 1.00125 with a sigma of 0.060%. Every sample met the gain rows (3.96 to 4.04, and 0.99 to 1.01 of the nominal).
