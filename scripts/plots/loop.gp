# doc/plot_loop.png, drawn by make plots (scripts/plots.tcl) from the hold_loop bench's loop.txt at each corner
set terminal pngcairo size 640,400 font "Sans,10" noenhanced
set output output

set multiplot layout 2,1 title "Hold-phase loop gain"
set logscale x
set xrange [1:1e9]
set format x "%.0s%c"
set grid
set lmargin 10
set rmargin 3

set ylabel "gain (dB)"
set format x ""
set key top right
plot for [i=1:words(corners)] data index (i - 1) using 1:2 with lines linewidth 1.5 title word(corners, i), \
    0 with lines dashtype 2 linecolor rgb "#555555" notitle

# -120 deg at the crossover is the 60 deg margin of the specification
set ylabel "phase (deg)"
set xlabel "frequency (Hz)"
set format x "%.0s%c"
set yrange [*:0<*]
set label 1 "-120 deg (60 deg margin)" at 2, -135
plot for [i=1:words(corners)] data index (i - 1) using 1:3 with lines linewidth 1.5 notitle, \
    -120 with lines dashtype 2 linecolor rgb "#555555" notitle
unset multiplot
