# doc/plot_rz_gm6.png, drawn by make plots (scripts/plots.tcl) from the fixed-gate bench's fixed_gate.csv
set terminal pngcairo size 640,400 font "Sans,10" noenhanced
set output output

set title "Nulling resistance times gm6 over the corners and crossings"
set ylabel "R_Z·gm6"
set xtics rotate by 30 right
set offsets 0.5, 0.5, 0, 0
set grid
set key top right box opaque

plot data using 1:3:xtic(2) with points pointtype 7 pointsize 1.3 linecolor rgb "#0060c0" title "replica bias", \
    data using 1:4 with points pointtype 5 pointsize 1.1 linecolor rgb "#d04000" title "fixed gate"
