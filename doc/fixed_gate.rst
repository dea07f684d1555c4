Replica bias against a fixed gate and R_Z = 0
=============================================

The comparison places the replica-biased column beside two copies that exist in the testbenches only. In the fixed-gate copy (armreadout_fixed_core in benches/fixed_gate_core.sp) rz_bias is left out and the gate of the nulling device MZ (vrz) is set by a divider of two rppd resistors from vdd to vss. In the R_Z = 0 copy (armreadout_shorted_core) the OTA is ota_shorted, in which MZ is replaced by a 0 V source (vmz_short) from miller to n1, and rz_bias stays in place so that the bias draws the same current. ota_shorted is written by make from build/netlists/ota.spice (rule build/benches/ota_shorted.spice), so it follows every resize of the OTA, and the product's cells are not changed for it.

Each testbench runs one column at a time, chosen by its parameter column (1 replica-biased, 2 fixed gate, 3 R_Z = 0), with the same stimulus, surroundings and next stage for every column. An operating point of all three columns in one matrix failed at several cold 3.6 V corners where each column alone converges, and such a failure voided the figures of all three (``make fixed-gate JOBS=2`` at commit f4cf41c).

Fixed gate
----------

.. list-table::
   :header-rows: 1

   * - Instance
     - From, to
     - W
     - L
   * - xrtop
     - vdd, vrz
     - 1 um
     - 946 um
   * - xrbottom
     - vrz, vss
     - 1 um
     - 1621.3 um

The ratio was set so that at tt the divider gives 2.0831 V, the vrz of the replica testbench at the hold-phase operating point (``signoff sim sweeps/crossings.toml replica --schematic --corner tt`` at commit 2ccf951). The fixed-gate column reads the same 2.0831 V in its own surroundings. The divider draws 5 uA at tt (3.3 V over about 660 kohm at the kit's typical sheet resistance), as much as the rz_bias branch that it replaces. Away from tt its vrz follows the supply, 1.893 V at 3.0 V and 2.273 V at 3.6 V, while the replica moves vrz from 1.869 V (ff_cold_wcs) to 2.356 V (ss_hot_bcs).

Testbenches
-----------

.. list-table::
   :header-rows: 1

   * - Bench
     - Deck
     - Figures
   * - fixed_gate_replica
     - benches/fixed_gate_replica.sp
     - rz_gm6_replica, rz_gm6_fixed
   * - fixed_gate_loop
     - benches/fixed_gate_loop.sp
     - hold_pm_VARIANT_deg, reset_pm_VARIANT_deg
   * - fixed_gate_column
     - benches/fixed_gate_column.sp, scripts/fixed_gate_settle.tcl
     - settle_VARIANT_us

VARIANT is replica, fixed or shorted. R_Z·gm6 is gm of M6 over gds of MZ at the hold-phase operating point, probed by the schematic's device names as in the replica testbench, and the R_Z = 0 column has none. The loop bench breaks the loop at the OTA output with the probe and checks of the hold-loop and reset-loop testbenches, first with reset low and then with reset high. In the reset phase the 1 Gohm aid that sets x in the hold phase lies across the reset switch of about 0.5 kohm, and the reset-loop margin of the replica-biased column reads as in benches/reset_loop.sp, 80.79 deg at tt in both (``signoff sim sweeps/crossings.toml reset_loop --schematic --corner tt`` at commit 2ccf951 and the run below). The settling is that of the column testbench, to 0.1% of each mode's own test step (1 V at out, 0.6 V at gain 1). A column that gives no figure prints why in its run log, and the table shows it as missing.

The figures are read against the rows of the specification, repeated in sweeps/crossings.toml as stretch rows that gate nothing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
   * - Reset-loop phase margin
     - at least 45 deg
   * - Hold-loop phase margin
     - at least 60 deg
   * - Settling to 0.1%
     - at most 1.5 us, stretch 1.0 us
   * - R_Z·gm6 (aim of the replica)
     - 1.0 to 2.0

Running
-------

``make fixed-gate`` runs the three testbenches at the four locked corners and the fourteen crossings of Crossings and mismatch, at each gain code of CODES (0,1,3,7 unless set), on JOBS cores. All three columns run on the schematic netlists, because ota_shorted is made from the OTA's schematic netlist. scripts/fixed_gate_table.tcl then writes build/fixed_gate/table.rst, fixed_gate.csv and missing.txt, the last with the cause that each missing figure's run printed. It reads the figures from each run's logs, because signoff leaves every value of a row out of spec/values.csv once one run of that row has failed. make fails after the table is written when signoff sim failed.

Results
-------

``make fixed-gate JOBS=2`` at commit 72b614e ran the three columns at 18 corners and codes 0, 1, 3 and 7 (576 runs) in 5 min 15 s. The drawn OTA was not yet extracted at the new sizes, so every figure here is from the schematic netlists. Both tables were written by scripts/fixed_gate_table.tcl from that run.

.. csv-table:: Worst of each column over the corners, schematic netlists
   :header-rows: 1

   "Figure","Code","Replica","At","Fixed gate","At","R_Z = 0","At"
   "Reset-loop margin (deg), least","0","78.629","ff_cold","36.991","ss_cold_bcs","25.029","sf_cold_3v0"
   "Reset-loop margin (deg), least","1","78.626","ff_cold","37.182","ss_cold_bcs","25.037","sf_cold_3v0"
   "Reset-loop margin (deg), least","3","78.609","ff_cold","37.426","ss_cold_bcs","24.953","sf_cold_3v0"
   "Reset-loop margin (deg), least","7","78.524","ff_cold","38.186","ss_cold_bcs","24.951","sf_cold_3v0"
   "Reset-loop margin (deg), least","all","78.524","ff_cold, code 7","36.991","ss_cold_bcs, code 0","24.951","sf_cold_3v0, code 7"
   "Hold-loop margin (deg), least","0","93.541","ff_cold","90.255","ff_cold_wcs","87.122","ff_cold"
   "Hold-loop margin (deg), least","1","94.953","ff_cold","88.933","ff_cold_wcs","83.042","sf_cold_3v6"
   "Hold-loop margin (deg), least","3","94.793","ff_cold","84.432","ff_cold_wcs","73.913","sf_cold_3v0"
   "Hold-loop margin (deg), least","7","91.675","ff_cold","63.218","ss_cold_bcs","59.665","sf_cold_3v0"
   "Hold-loop margin (deg), least","all","91.675","ff_cold, code 7","63.218","ss_cold_bcs, code 7","59.665","sf_cold_3v0, code 7"
   "Settling (us), greatest","0","0.98022","ss_hot","1.0766","ss_hot","0.90312","ss_hot"
   "Settling (us), greatest","1","0.60308","ss_hot","0.69594","ss_hot","0.53389","ss_hot"
   "Settling (us), greatest","3","0.45723 (3 missing)","ff_cold_wcs","0.55176 (3 missing)","ss_cold","0.4172 (3 missing)","ff_cold_wcs"
   "Settling (us), greatest","7","0.42797 (1 missing)","ff_cold_wcs","0.49507 (1 missing)","ss_cold","0.40278 (1 missing)","ff_cold_wcs"
   "Settling (us), greatest","all","0.98022 (4 missing)","ss_hot, code 0","1.0766 (4 missing)","ss_hot, code 0","0.90312 (4 missing)","ss_hot, code 0"
   "R_Z·gm6, least","all","1.9327","ff_cold_wcs, code 3","0.90773","ff_cold_wcs, code 7","none",""
   "R_Z·gm6, greatest","all","2.0431","ss_hot_bcs, code 1","7.9096","ss_cold_bcs, code 0","none",""

With the replica, every figure meets its row at every point that gave one: the reset-loop margin stays at 78.52 deg or more, the hold-loop margin at 91.68 deg or more, and the settling within 0.980 us (ss_hot, code 0), under the stretch value as well. R_Z·gm6 stays between 1.933 and 2.043, and it lies above the aim's 2.0 at ff_hot_3v0_bcs, fs_hot_3v0, fs_hot_3v6, sf_hot_3v0, sf_hot_3v6 and ss_hot_bcs.

The fixed gate misses the reset-loop margin of 45 deg at ss_cold_bcs in every code (36.99 to 38.19 deg), where its R_Z·gm6 reads 7.91. It misses the stretch settling of 1.0 us at ss_hot (1.077 us) and ss_cold (1.019 us) in code 0. Its hold-loop margin stays at 63.22 deg or more, and its settling within 1.5 us. Its R_Z·gm6 runs from 0.908 (ff_cold_wcs) to 7.91 (ss_cold_bcs) and leaves the aim at 11 of the 18 corners.

R_Z = 0 misses the reset-loop margin at every corner and code (24.95 to 27.55 deg). It misses the hold-loop margin of 60 deg in code 7 at sf_cold_3v0 (59.67 deg) and sf_hot_3v0 (59.96 deg). Its settling meets both 1.5 and 1.0 us (0.903 us at most).

The settling of all three columns is missing at ss_hot in code 3, at ss_hot_bcs in codes 3 and 7, and at sf_hot_3v0 in code 3. There the output step came out at 0.941 to 0.949 V (0.568 V in code 7), outside the 5% that the settling measurement allows, because the pixel follower's gain falls below the 0.8475 that sets the floating-diffusion step (benches/parts/gain_code.spice). The column testbench of the sign-off fails the same way at ss_hot in code 3 (``signoff sim signoff/armreadout.toml column --schematic --corner ss_hot --at code=3,7`` at commit 72b614e), so the settling at these points has no figure for any column.

.. csv-table:: Each column at each corner and code, schematic netlists
   :header-rows: 2

   "Corner","Code","Reset-loop margin (deg)","","","Hold-loop margin (deg)","","","Settling (us)","","","R_Z·gm6",""
   "","","Replica","Fixed gate","R_Z = 0","Replica","Fixed gate","R_Z = 0","Replica","Fixed gate","R_Z = 0","Replica","Fixed gate"
   "tt","0","80.792","80.79","26.505","93.94","93.938","87.35","0.78106","0.78087","0.72064","1.9986","1.9985"
   "tt","1","80.79","80.787","26.512","95.643","95.641","83.409","0.48244","0.48217","0.42828","1.9986","1.9985"
   "tt","3","80.791","80.789","26.482","95.856","95.855","74.551","0.37735","0.37708","0.33933","1.9986","1.9984"
   "tt","7","80.722","80.719","26.477","93.001","93","60.919","0.33816","0.33803","0.31434","1.9986","1.9984"
   "ss_hot","0","81.685","84.369","27.041","94.291","102.49","87.619","0.98022","1.0766","0.90312","1.9944","4.4142"
   "ss_hot","1","81.685","84.505","27.055","96.155","111.7","83.743","0.60308","0.69594","0.53389","1.9944","4.4143"
   "ss_hot","3","81.714","84.604","27","96.489","123.78","74.698","missing","missing","missing","1.9944","4.4143"
   "ss_hot","7","81.665","85.129","27.033","93.555","120.38","60.852","0.39879","0.46138","0.3684","1.9944","4.4144"
   "ss_cold","0","80.879","73.784","26.703","93.984","104.51","87.425","0.89839","1.0191","0.82957","1.9454","5.0152"
   "ss_cold","1","80.877","73.881","26.709","95.702","115.79","83.522","0.55568","0.67229","0.49162","1.9454","5.0152"
   "ss_cold","3","80.909","73.895","26.626","95.956","131.09","74.559","0.45704","0.55176","0.41509","1.9454","5.0152"
   "ss_cold","7","80.848","74.296","26.623","92.818","110.52","60.63","0.42206","0.49507","0.39582","1.9454","5.0152"
   "ff_cold","0","78.629","58.937","25.468","93.541","90.835","87.122","0.61061","0.59183","0.5652","1.9692","1.1443"
   "ff_cold","1","78.626","58.936","25.472","94.953","89.949","83.043","0.37979","0.36279","0.33936","1.9692","1.1443"
   "ff_cold","3","78.609","58.922","25.452","94.793","86.242","74.147","0.30396","0.29113","0.27558","1.9692","1.1443"
   "ff_cold","7","78.524","58.856","25.427","91.675","79.171","60.542","0.27656","0.26753","0.2586","1.9692","1.1443"
   "ss_cold_bcs","0","79.024","36.991","25.607","93.831","114.05","87.343","0.63137","0.85408","0.58417","1.9777","7.9096"
   "ss_cold_bcs","1","79.022","37.182","25.616","95.35","137.44","83.286","0.39112","0.62868","0.34926","1.9777","7.9096"
   "ss_cold_bcs","3","79.045","37.426","25.543","95.347","86.712","74.202","0.30521","0.52731","0.27566","1.9777","7.9096"
   "ss_cold_bcs","7","78.975","38.186","25.547","91.988","63.218","60.228","0.27364","0.42185","0.25508","1.9777","7.9096"
   "ss_hot_bcs","0","80.006","52.449","25.912","94.185","109.27","87.542","0.69008","0.82577","0.63679","2.0431","6.5606"
   "ss_hot_bcs","1","80.007","52.781","25.933","95.875","125.6","83.505","0.42668","0.56785","0.37947","2.0431","6.5607"
   "ss_hot_bcs","3","80.03","53.296","25.896","96","116.22","74.336","missing","missing","missing","2.0431","6.5608"
   "ss_hot_bcs","7","79.981","54.511","25.951","92.909","84.753","60.458","missing","missing","missing","2.0431","6.5609"
   "ss_hot_3v6","0","81.931","77.499","27.183","94.04","93.382","87.382","0.96745","0.95988","0.8906","1.9921","1.7969"
   "ss_hot_3v6","1","81.929","77.497","27.191","95.862","94.647","83.517","0.59463","0.58757","0.52508","1.9921","1.7969"
   "ss_hot_3v6","3","81.926","77.496","27.179","96.22","94.144","74.767","0.45207","0.44643","0.40209","1.9921","1.797"
   "ss_hot_3v6","7","81.867","77.439","27.183","93.632","90.632","61.295","0.39683","0.39276","0.36582","1.9922","1.797"
   "ff_hot_3v0_bcs","0","79.354","92.259","25.693","94.066","96.754","87.516","0.6724","0.6929","0.62154","2.0247","2.8501"
   "ff_hot_3v0_bcs","1","79.353","92.27","25.707","95.665","100.69","83.457","0.4183","0.43706","0.37329","2.0247","2.8501"
   "ff_hot_3v0_bcs","3","79.368","92.237","25.656","95.656","104.3","74.271","0.31102","0.32655","0.27817","2.0247","2.8501"
   "ff_hot_3v0_bcs","7","79.301","92.217","25.679","92.395","104.45","60.342","0.26693","0.27904","0.24655","2.0247","2.8502"
   "ff_hot_3v0_wcs","0","81.036","84.545","26.895","94.173","94.721","87.604","0.9568","0.9625","0.88291","1.974","2.1382"
   "ff_hot_3v0_wcs","1","81.035","84.544","26.905","95.95","96.971","83.719","0.59174","0.59696","0.5256","1.9741","2.1382"
   "ff_hot_3v0_wcs","3","81.058","84.563","26.84","96.15","97.912","74.669","0.45518","0.45926","0.40853","1.9741","2.1382"
   "ff_hot_3v0_wcs","7","80.996","84.5","26.85","93.052","95.566","60.79","0.40241","0.40549","0.37365","1.9741","2.1382"
   "ff_cold_wcs","0","80.42","54.512","26.62","93.706","90.255","87.232","0.8688","0.83439","0.80295","1.9327","0.90773"
   "ff_cold_wcs","1","80.418","54.511","26.622","95.313","88.933","83.311","0.53896","0.50635","0.47009","1.9327","0.90773"
   "ff_cold_wcs","3","80.405","54.5","26.603","95.37","84.432","74.537","0.45723","0.43487","0.4172","1.9327","0.90773"
   "ff_cold_wcs","7","80.334","54.448","26.579","92.475","76.374","61.005","0.42797","0.41261","0.40278","1.9327","0.90773"
   "sf_cold_3v0","0","79.747","82.424","25.029","93.984","101.8","87.338","0.74179","0.81002","0.68508","1.9597","4.236"
   "sf_cold_3v0","1","79.746","82.497","25.037","95.609","110.38","83.237","0.46029","0.52419","0.40935","1.9597","4.236"
   "sf_cold_3v0","3","79.768","82.445","24.953","95.647","121.44","73.913","0.3734","0.42469","0.33922","1.9597","4.236"
   "sf_cold_3v0","7","79.7","82.738","24.951","92.292","118.97","59.665","0.34231","0.38312","0.32107","1.9597","4.236"
   "sf_hot_3v0","0","80.657","84.702","25.451","94.307","101.7","87.542","0.80969","0.87986","0.74607","2.0145","4.1885"
   "sf_hot_3v0","1","80.657","84.833","25.468","96.089","110.08","83.473","0.50094","0.56761","0.44459","2.0145","4.1886"
   "sf_hot_3v0","3","80.679","84.92","25.415","96.237","120.6","74.092","missing","missing","missing","2.0145","4.1887"
   "sf_hot_3v0","7","80.626","85.418","25.454","93.12","119.63","59.957","0.32635","0.37132","0.3017","2.0145","4.1887"
   "sf_cold_3v6","0","79.897","66.385","25.144","93.77","91.853","87.137","0.73212","0.71606","0.67555","1.958","1.3953"
   "sf_cold_3v6","1","79.894","66.383","25.149","95.357","91.808","83.042","0.45391","0.43927","0.40262","1.958","1.3953"
   "sf_cold_3v6","3","79.882","66.374","25.13","95.354","89.293","73.972","0.37043","0.35955","0.33596","1.958","1.3953"
   "sf_cold_3v6","7","79.81","66.312","25.114","92.368","83.564","60.134","0.34061","0.33289","0.31906","1.958","1.3953"
   "sf_hot_3v6","0","80.914","76.955","25.609","94.048","93.447","87.298","0.7921","0.78631","0.72911","2.0122","1.8347"
   "sf_hot_3v6","1","80.913","76.954","25.619","95.794","94.682","83.25","0.49142","0.4861","0.43501","2.0122","1.8348"
   "sf_hot_3v6","3","80.906","76.949","25.606","95.993","94.095","74.187","0.37113","0.36686","0.33034","2.0122","1.8348"
   "sf_hot_3v6","7","80.842","76.887","25.614","93.214","90.483","60.41","0.32361","0.32055","0.29843","2.0122","1.8348"
   "fs_cold_3v0","0","79.842","89.944","27.109","93.776","95.477","87.42","0.76304","0.77757","0.70654","1.9531","2.4729"
   "fs_cold_3v0","1","79.839","89.942","27.114","95.348","98.51","83.545","0.47147","0.48462","0.42004","1.9531","2.4729"
   "fs_cold_3v0","3","79.867","89.942","27.04","95.476","100.92","74.789","0.38188","0.39206","0.34679","1.9531","2.4729"
   "fs_cold_3v0","7","79.795","89.868","27.026","92.245","99.993","61.105","0.3497","0.35763","0.3275","1.9531","2.4729"
   "fs_hot_3v0","0","80.67","94.544","27.396","94.084","96.835","87.609","0.83191","0.8583","0.76847","2.0034","2.8486"
   "fs_hot_3v0","1","80.669","94.552","27.408","95.802","100.93","83.76","0.512","0.53641","0.45523","2.0034","2.8486"
   "fs_hot_3v0","3","80.692","94.523","27.356","96.021","104.87","74.919","0.38331","0.40333","0.3421","2.0034","2.8487"
   "fs_hot_3v0","7","80.631","94.496","27.372","92.98","105.42","61.282","0.33216","0.34773","0.3065","2.0034","2.8487"
   "fs_cold_3v6","0","79.979","59.762","27.216","93.579","90.837","87.231","0.75406","0.73007","0.6976","1.9522","1.1136"
   "fs_cold_3v6","1","79.976","59.76","27.219","95.11","90.044","83.353","0.46536","0.4435","0.41356","1.9522","1.1136"
   "fs_cold_3v6","3","79.964","59.75","27.2","95.16","86.495","74.785","0.37903","0.36283","0.34366","1.9522","1.1136"
   "fs_cold_3v6","7","79.888","59.691","27.177","92.297","79.587","61.524","0.34807","0.33661","0.32554","1.9522","1.1136"
   "fs_hot_3v6","0","80.903","69.347","27.541","93.843","92.2","87.377","0.82115","0.80516","0.75781","2.002","1.4967"
   "fs_hot_3v6","1","80.901","69.345","27.548","95.52","92.484","83.534","0.50479","0.4901","0.44777","2.002","1.4967"
   "fs_hot_3v6","3","80.894","69.341","27.534","95.75","90.559","74.951","0.37931","0.36765","0.33753","2.0021","1.4967"
   "fs_hot_3v6","7","80.823","69.28","27.528","93.057","85.507","61.7","0.33007","0.32172","0.30384","2.0021","1.4967"
