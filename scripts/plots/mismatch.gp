# doc/plot_mismatch.png, drawn by make plots (scripts/plots.tcl) from the offset and gain mismatch samples at tt
set terminal pngcairo size 640,400 font "Sans,10" noenhanced
set output output

set multiplot layout 1,2 title "Mismatch at tt, fixed-seed samples"
set style fill solid 0.7 border -1
set ylabel "samples"
set yrange [0:*]
set grid ytics

set title offset_stats font ",9"
set xlabel "offset, input-referred (mV)"
set boxwidth offset_width
set xtics 2 * offset_width
plot data index 0 using 1:2 with boxes linecolor rgb "#0060c0" notitle

set title gain_stats font ",9"
set xlabel "gain"
set boxwidth gain_width
set xtics 2 * gain_width
plot data index 1 using 1:2 with boxes linecolor rgb "#d04000" notitle
unset multiplot
