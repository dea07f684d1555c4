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
   * - R_Z·gm6 of MZ alone (aim of the replica, near 1 + CL/Cc of the reset loop with the rhigh across MZ)
     - 2.1 to 3.2

Running
-------

``make fixed-gate`` runs the three testbenches at the four locked corners and the fourteen crossings of Crossings and mismatch, at each gain code of CODES (0,1,3,7 unless set), on JOBS cores. All three columns run on the schematic netlists, because ota_shorted is made from the OTA's schematic netlist. scripts/fixed_gate_table.tcl then writes build/fixed_gate/table.rst, fixed_gate.csv and missing.txt, the last with the cause that each missing figure's run printed. It reads the figures from each run's logs, because signoff leaves every value of a row out of spec/values.csv once one run of that row has failed. make fails after the table is written when signoff sim failed.

Results
-------

``make fixed-gate JOBS=8`` at commit 7cb0d07 ran the three columns at 18 corners and codes 0, 1, 3 and 7 (576 runs) in 1 min 23 s, and every run gave its figures. The OTA is the lean one of the sign-off (37.5 uA tail, M6 at 35 uA, Cc of 1.5 pF, MZ of six fingers with the 105 kohm rhigh across it), and every figure here is from the schematic netlists, because the R_Z = 0 copy is made from the OTA's schematic netlist. Both tables were written by scripts/fixed_gate_table.tcl from that run.

.. csv-table:: Worst of each column over the corners, schematic netlists
   :header-rows: 1

   "Figure","Code","Replica","At","Fixed gate","At","R_Z = 0","At"
   "Reset-loop margin (deg), least","0","78.318","ff_hot_3v0_bcs","38.985","ss_cold_bcs","27.133","sf_cold_3v0"
   "Reset-loop margin (deg), least","1","78.303","ff_hot_3v0_bcs","39.147","ss_cold_bcs","27.132","sf_cold_3v0"
   "Reset-loop margin (deg), least","3","78.278","ff_hot_3v0_bcs","39.316","ss_cold_bcs","27.04","sf_cold_3v0"
   "Reset-loop margin (deg), least","7","78.204","ff_hot_3v0_bcs","39.959","ss_cold_bcs","27.026","sf_cold_3v0"
   "Reset-loop margin (deg), least","all","78.204","ff_hot_3v0_bcs, code 7","38.985","ss_cold_bcs, code 0","27.026","sf_cold_3v0, code 7"
   "Hold-loop margin (deg), least","0","94.325","ff_cold","90.998","ff_cold_wcs","87.453","ff_cold"
   "Hold-loop margin (deg), least","1","96.042","ff_cold","89.943","ff_cold_wcs","83.234","ff_cold"
   "Hold-loop margin (deg), least","3","95.822","ff_cold","85.424","ff_cold_wcs","73.56","sf_cold_3v0"
   "Hold-loop margin (deg), least","7","92.283","ff_hot_3v0_bcs","66.52","ss_cold_bcs","59.297","sf_cold_3v0"
   "Hold-loop margin (deg), least","all","92.283","ff_hot_3v0_bcs, code 7","66.52","ss_cold_bcs, code 7","59.297","sf_cold_3v0, code 7"
   "Settling (us), greatest","0","0.89157","ss_hot","0.97033","ss_hot","0.81975","ss_hot"
   "Settling (us), greatest","1","0.55944","ss_hot","0.63414","ss_hot","0.49659","ss_hot"
   "Settling (us), greatest","3","0.44552","ff_cold_wcs","0.5213","ss_cold","0.40957","ff_cold_wcs"
   "Settling (us), greatest","7","0.42532","ff_cold_wcs","0.4759","ss_cold","0.40338","ff_cold_wcs"
   "Settling (us), greatest","all","0.89157","ss_hot, code 0","0.97033","ss_hot, code 0","0.81975","ss_hot, code 0"
   "R_Z·gm6, least","all","2.5768","ff_cold_wcs, code 7","1.2102","ff_cold_wcs, code 0","none",""
   "R_Z·gm6, greatest","all","2.7241","ss_hot_bcs, code 0","10.539","ss_cold_bcs, code 0","none",""

With the replica, every figure meets its row at every corner and code: the reset-loop margin stays at 78.2 deg or more, the hold-loop margin at 92.3 deg or more, and the settling within 0.892 us (ss_hot, gain 8), under the stretch value as well. R_Z·gm6 of MZ stays between 2.577 and 2.724, inside its aim at every corner.

The fixed gate misses the reset-loop margin of 45 deg at ss_cold_bcs in every code (39.0 to 40.0 deg), where its R_Z·gm6 reads 10.5, so the zero has moved far below the second pole. Its hold-loop margin falls to 66.5 deg at the same crossing at gain 1, and its settling stays within 0.970 us. Its R_Z·gm6 runs from 1.210 (ff_cold_wcs) to 10.54 (ss_cold_bcs), because a fixed gate voltage leaves the overdrive of MZ to the threshold of the corner.

R_Z = 0 misses the reset-loop margin at every corner and code (27.0 to 29.4 deg), so without the zero the autozero loop rings at every corner. It also misses the hold-loop margin of 60 deg at gain 1 at seven of the 18 corners, down to 59.30 deg at sf_cold_3v0. Its settling meets both 1.5 and 1.0 us (0.820 us at most), because the zero that it lacks slows the dominant settling by a few percent.

.. csv-table:: Each column at each corner and code, schematic netlists
   :header-rows: 2

   "Corner","Code","Reset-loop margin (deg)","","","Hold-loop margin (deg)","","","Settling (us)","","","R_Z·gm6",""
   "","","Replica","Fixed gate","R_Z = 0","Replica","Fixed gate","R_Z = 0","Replica","Fixed gate","R_Z = 0","Replica","Fixed gate"
   "tt","0","81.121","81.111","28.508","94.797","94.793","87.753","0.70951","0.70937","0.65304","2.6648","2.6641"
   "tt","1","81.104","81.095","28.505","96.868","96.864","83.724","0.44782","0.44753","0.39873","2.6648","2.6641"
   "tt","3","81.075","81.066","28.465","97.083","97.078","74.327","0.3639","0.36366","0.3306","2.6647","2.6641"
   "tt","7","80.992","80.983","28.447","93.962","93.954","60.593","0.33342","0.33331","0.31324","2.6647","2.6641"
   "ss_hot","0","82.284","78.871","29.289","95.188","102.84","88.088","0.89157","0.97033","0.81975","2.6592","5.8834"
   "ss_hot","1","82.273","79.004","29.296","97.428","112.02","84.145","0.55944","0.63414","0.49659","2.6592","5.8835"
   "ss_hot","3","82.264","79.099","29.235","97.715","122.46","74.535","0.4384","0.49963","0.39539","2.6592","5.8835"
   "ss_hot","7","82.211","79.618","29.256","94.597","114.4","60.733","0.39211","0.43887","0.36638","2.6592","5.8835"
   "ss_cold","0","82.167","66.997","28.952","94.971","105.18","87.871","0.818","0.92079","0.7528","2.5939","6.6838"
   "ss_cold","1","82.153","67.095","28.95","97.167","116.84","83.906","0.51918","0.6185","0.4622","2.5939","6.6838"
   "ss_cold","3","82.136","67.106","28.861","97.538","128.75","74.39","0.44386","0.5213","0.40636","2.5939","6.6838"
   "ss_cold","7","82.062","67.502","28.846","94.347","102.32","60.472","0.41848","0.4759","0.3957","2.5939","6.6837"
   "ff_cold","0","78.514","60.709","27.158","94.325","91.529","87.453","0.55595","0.53876","0.51354","2.6256","1.5256"
   "ff_cold","1","78.494","60.692","27.151","96.042","90.847","83.234","0.3535","0.33837","0.31704","2.6256","1.5256"
   "ff_cold","3","78.451","60.658","27.119","95.822","87.013","73.754","0.29395","0.28289","0.26912","2.6256","1.5256"
   "ff_cold","7","78.348","60.571","27.079","92.322","79.838","59.932","0.27335","0.26592","0.25824","2.6255","1.5256"
   "ss_cold_bcs","0","78.944","38.985","27.308","94.65","111.8","87.709","0.57245","0.7017","0.52856","2.6369","10.539"
   "ss_cold_bcs","1","78.928","39.147","27.308","96.468","131.26","83.493","0.36263","0.49266","0.32491","2.6369","10.539"
   "ss_cold_bcs","3","78.903","39.316","27.226","96.298","92.86","73.713","0.294","0.40852","0.26833","2.6369","10.539"
   "ss_cold_bcs","7","78.822","39.959","27.217","92.583","66.52","59.611","0.26969","0.35416","0.25415","2.6369","10.539"
   "ss_hot_bcs","0","78.948","56.242","27.506","94.881","107.05","87.929","0.6237","0.71231","0.57546","2.7241","8.7428"
   "ss_hot_bcs","1","78.939","56.511","27.519","96.729","120.45","83.708","0.3929","0.47876","0.35142","2.7241","8.7429"
   "ss_hot_bcs","3","78.927","56.889","27.473","96.452","123.75","73.802","0.29775","0.37288","0.26876","2.7241","8.7429"
   "ss_hot_bcs","7","78.88","57.882","27.517","92.807","90.669","59.803","0.25913","0.31797","0.24185","2.7241","8.7429"
   "ss_hot_3v6","0","82.568","78.776","29.439","94.913","94.25","87.826","0.87968","0.87295","0.80777","2.6561","2.3956"
   "ss_hot_3v6","1","82.554","78.762","29.439","97.134","95.901","83.927","0.55132","0.54507","0.488","2.6561","2.3956"
   "ss_hot_3v6","3","82.529","78.74","29.418","97.56","95.468","74.723","0.43463","0.42984","0.39098","2.6561","2.3956"
   "ss_hot_3v6","7","82.459","78.671","29.411","94.768","91.845","61.2","0.3904","0.38706","0.36411","2.6561","2.3956"
   "ff_hot_3v0_bcs","0","78.318","87.105","27.317","94.749","97.253","87.89","0.61229","0.62896","0.56586","2.6995","3.7991"
   "ff_hot_3v0_bcs","1","78.303","87.109","27.321","96.503","101.21","83.649","0.38731","0.4023","0.34756","2.6995","3.7991"
   "ff_hot_3v0_bcs","3","78.278","87.046","27.259","96.1","104.07","73.732","0.29731","0.3092","0.2697","2.6995","3.7991"
   "ff_hot_3v0_bcs","7","78.204","87.048","27.269","92.283","102.8","59.676","0.26143","0.2703","0.2449","2.6995","3.7991"
   "ff_hot_3v0_wcs","0","81.648","84.477","29.148","95.058","95.603","88.062","0.8752","0.88044","0.80611","2.632","2.8504"
   "ff_hot_3v0_wcs","1","81.634","84.464","29.149","97.205","98.228","84.11","0.55132","0.55588","0.49102","2.632","2.8504"
   "ff_hot_3v0_wcs","3","81.615","84.436","29.077","97.357","99.104","74.493","0.4391","0.44253","0.39827","2.632","2.8504"
   "ff_hot_3v0_wcs","7","81.544","84.368","29.075","94.07","96.469","60.644","0.39685","0.39933","0.37239","2.632","2.8504"
   "ff_cold_wcs","0","81.686","57.23","28.846","94.661","90.998","87.647","0.79384","0.76144","0.73101","2.5768","1.2102"
   "ff_cold_wcs","1","81.668","57.217","28.839","96.747","89.943","83.683","0.50648","0.47783","0.45158","2.5768","1.2102"
   "ff_cold_wcs","3","81.633","57.19","28.809","97.017","85.424","74.459","0.44552","0.42556","0.40957","2.5768","1.2102"
   "ff_cold_wcs","7","81.543","57.12","28.773","94.043","77.456","60.843","0.42532","0.41209","0.40338","2.5768","1.2102"
   "sf_cold_3v0","0","80.386","74.912","27.133","94.921","102.51","87.751","0.67481","0.73339","0.62147","2.6129","5.6458"
   "sf_cold_3v0","1","80.371","74.988","27.132","96.947","111.4","83.53","0.42916","0.48375","0.38337","2.6129","5.6457"
   "sf_cold_3v0","3","80.342","74.942","27.04","96.965","121.24","73.56","0.36193","0.40415","0.33173","2.6129","5.6457"
   "sf_cold_3v0","7","80.263","75.247","27.026","93.418","111.63","59.297","0.33891","0.37095","0.32073","2.6129","5.6457"
   "sf_hot_3v0","0","80.503","79.392","27.483","95.142","101.93","87.976","0.73564","0.79182","0.67703","2.686","5.5827"
   "sf_hot_3v0","1","80.493","79.516","27.491","97.209","110.14","83.769","0.46394","0.51635","0.41338","2.686","5.5827"
   "sf_hot_3v0","3","80.474","79.592","27.431","97.142","118.93","73.718","0.36052","0.40328","0.32605","2.686","5.5827"
   "sf_hot_3v0","7","80.421","80.074","27.458","93.677","113.91","59.575","0.32031","0.35294","0.29985","2.686","5.5828"
   "sf_cold_3v6","0","80.564","68.472","27.249","94.687","92.689","87.528","0.66579","0.65107","0.61263","2.6106","1.8601"
   "sf_cold_3v6","1","80.547","68.456","27.244","96.693","92.978","83.341","0.4232","0.41003","0.37718","2.6106","1.8601"
   "sf_cold_3v6","3","80.511","68.427","27.216","96.787","90.493","73.745","0.35922","0.34972","0.32868","2.6106","1.8601"
   "sf_cold_3v6","7","80.423","68.347","27.187","93.592","84.755","59.798","0.33735","0.33087","0.31887","2.6106","1.8601"
   "sf_hot_3v6","0","80.79","77.495","27.645","94.859","94.261","87.707","0.72295","0.71793","0.66442","2.6829","2.4459"
   "sf_hot_3v6","1","80.775","77.48","27.646","96.916","95.803","83.556","0.45607","0.45146","0.40518","2.6829","2.4459"
   "sf_hot_3v6","3","80.746","77.453","27.624","97.021","95.138","73.932","0.35636","0.3528","0.32129","2.6829","2.4459"
   "sf_hot_3v6","7","80.672","77.379","27.619","93.866","91.257","60.05","0.31809","0.31566","0.29713","2.6829","2.4459"
   "fs_cold_3v0","0","80.538","88.026","28.982","94.667","96.388","87.813","0.6936","0.7066","0.64025","2.6042","3.2964"
   "fs_cold_3v0","1","80.521","88.013","28.977","96.635","99.855","83.842","0.43912","0.45074","0.39275","2.6042","3.2964"
   "fs_cold_3v0","3","80.499","87.944","28.891","96.773","102.26","74.472","0.36984","0.37859","0.33873","2.6042","3.2964"
   "fs_cold_3v0","7","80.41","87.872","28.865","93.347","100.78","60.683","0.34604","0.35256","0.32699","2.6041","3.2964"
   "fs_hot_3v0","0","80.616","90.037","29.267","94.875","97.511","88.027","0.75527","0.77734","0.69669","2.6711","3.7973"
   "fs_hot_3v0","1","80.603","90.041","29.27","96.882","101.83","84.072","0.47374","0.49397","0.42267","2.6711","3.7973"
   "fs_hot_3v0","3","80.586","89.975","29.207","96.927","105.36","74.605","0.36713","0.38318","0.33168","2.6711","3.7973"
   "fs_hot_3v0","7","80.516","89.979","29.214","93.55","104.77","60.897","0.32581","0.33776","0.30444","2.6711","3.7973"
   "fs_cold_3v6","0","80.704","62.005","29.079","94.451","91.577","87.604","0.685","0.66275","0.6317","2.6029","1.4846"
   "fs_cold_3v6","1","80.685","61.989","29.073","96.392","91.058","83.652","0.43334","0.41364","0.38673","2.6029","1.4846"
   "fs_cold_3v6","3","80.649","61.961","29.043","96.559","87.492","74.586","0.36721","0.35296","0.33577","2.6029","1.4846"
   "fs_cold_3v6","7","80.555","61.883","29.007","93.498","80.58","61.143","0.34451","0.33483","0.32517","2.6029","1.4846"
   "fs_hot_3v6","0","80.882","70.76","29.409","94.611","92.961","87.772","0.74526","0.73114","0.68664","2.6693","1.9954"
   "fs_hot_3v6","1","80.866","70.744","29.407","96.598","93.532","83.853","0.46689","0.45411","0.4154","2.6693","1.9954"
   "fs_hot_3v6","3","80.835","70.719","29.382","96.77","91.562","74.754","0.36351","0.35373","0.32742","2.6693","1.9954"
   "fs_hot_3v6","7","80.751","70.641","29.364","93.723","86.379","61.344","0.32393","0.31719","0.30205","2.6693","1.9954"
