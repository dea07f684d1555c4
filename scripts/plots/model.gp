# doc/plot_model.png, drawn by make plots (scripts/plots.tcl) from the model bench's model_samples.dat at each corner
set terminal pngcairo size 640,400 font "Sans,10" noenhanced
set output output

set title "Real-number model against the transistors at the sampling instants"
set xlabel "column step dVcol (V)"
set ylabel "model - transistors at out (mV)"
set yrange [*<-2.5:2.5<*]
set grid
set key outside right top

plot for [i=1:words(corners)] data index (i - 1) using 1:2 with linespoints linewidth 1.5 pointtype 7 pointsize 0.8 title word(corners, i), \
    2 with lines dashtype 2 linecolor rgb "#cc0000" title "2 mV limit", \
    -2 with lines dashtype 2 linecolor rgb "#cc0000" notitle
