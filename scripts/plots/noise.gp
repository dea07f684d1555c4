# doc/plot_noise.png, drawn by make plots (scripts/plots.tcl) from the noise bench's post.log at each corner
set terminal pngcairo size 640,400 font "Sans,10" noenhanced
set output output

set title "Input-referred noise estimate by block, 85 C"
set ylabel "noise (uV rms, input-referred)"
set style data histograms
set style histogram clustered gap 1
set style fill solid 0.8 border -1
set boxwidth 0.9
set grid ytics
set key top left horizontal
set xtics scale 0 rotate by 25 right

# the limit of the specification holds the total
set arrow 1 from graph 0, first 250 to graph 1, first 250 nohead dashtype 2 linecolor rgb "#cc0000"
set label 1 "250 uV limit (total)" at graph 0.98, first 258 right
set yrange [0:280<*]

plot for [i=1:words(corners)] data using (column(i + 1)):xtic(1) title word(corners, i)
