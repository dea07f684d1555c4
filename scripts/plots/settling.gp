# doc/plot_settling.png, drawn by make plots (scripts/plots.tcl) from the column bench's out.txt at each corner
set terminal pngcairo size 640,400 font "Sans,10" noenhanced
set output output

set title "Output settling after the transfer edge (1 V step)"
set xlabel "time after the transfer edge (us)"
set ylabel "out - final value (% of the step)"
set xrange [0:2]
set yrange [-1:1]
set grid
set key bottom right box opaque

# the 0.1% band and the settling limit
set object 1 rectangle from graph 0, first -0.1 to graph 1, first 0.1 fillcolor rgb "#dddddd" fillstyle solid noborder behind
set label 1 "0.1% band" at graph 0.02, first 0.15
set arrow 1 from 1.5, graph 0 to 1.5, graph 1 nohead dashtype 2 linecolor rgb "#555555"
set label 2 "1.5 us limit" at 1.52, graph 0.93

plot for [i=1:words(corners)] data index (i - 1) using 1:2 with lines linewidth 1.5 \
    title sprintf("%s, settled in %s us", word(corners, i), word(settle, i))
