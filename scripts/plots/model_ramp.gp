# doc/plot_model_ramp.png, drawn by make plots (scripts/plots.tcl) from the model bench's model_wave.dat at one corner
set terminal pngcairo size 640,400 font "Sans,10" noenhanced
set output output

set title sprintf("Output over the ramp of pixel levels, %s", corner)
set xlabel "time (us)"
set ylabel "out (V)"
set y2label "column (V)"
set ytics nomirror
set y2tics
set grid
set key bottom right box opaque

plot data using 1:3 with lines linewidth 2 title "out, transistors", \
    data using 1:4 with lines linewidth 1.5 dashtype 2 title "out, model", \
    data using 1:2 axes x1y2 with lines linewidth 1 linecolor rgb "#888888" title "column"
