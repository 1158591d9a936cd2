# Lock transients of make loop's acquisition runs: phase error at the detector inputs per reference cycle
# Usage: gnuplot -e "dir='doc/runs/acquisition'; out='PNG'" doc/plots/lock.gp, where CORNER.csv holds each run
set datafile separator ","
set terminal pngcairo size 640,360 font "sans,9" noenhanced
set output out
set xlabel "reference cycle"
set ylabel "phase error, FB - REF (ps)"
set grid
set key top right
set title "Whole loop on transistors, N = 16, from 200 ps and 1.5 fine LSB off"
set xrange [0:150]
plot for [corner in "tt ss ff"] dir."/".corner.".csv" using 1:3 every ::1 \
    with linespoints pointtype 7 pointsize 0.3 linewidth 1.1 title corner
