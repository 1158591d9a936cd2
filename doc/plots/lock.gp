# Lock transient of the loop bench at tt: phase error at the detector inputs per reference cycle
# Usage: gnuplot -e "csv='PHASE_ERROR_CSV'; out='PNG'" doc/plots/lock.gp
set datafile separator ","
set terminal pngcairo size 640,360 font "sans,9" noenhanced
set output out
set xlabel "reference cycle"
set ylabel "phase error, FB - REF (ps)"
set grid
set key off
set title "Whole lock run on transistors (make loop), tt, N = 16, from 200 ps"
set xrange [0:150]
plot csv using 1:3 every ::1 with linespoints pointtype 7 pointsize 0.4 linewidth 1.2
