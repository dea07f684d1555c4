* two strips abutted at the column pitch, sharing every horizontal line
.subckt armreadout_pair vdd vss vref reset cf1 cf2 cf4 col_a out_a col_b out_b
xa vdd vss col_a vref reset cf1 cf2 cf4 out_a armreadout
xb vdd vss col_b vref reset cf1 cf2 cf4 out_b armreadout
.ends armreadout_pair
