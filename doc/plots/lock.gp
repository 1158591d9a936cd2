# Lock transients of the loop bench's settling runs: phase error at the detector inputs per reference cycle
# Usage: gnuplot -e "dir='LOOP_RUN_FOLDER'; out='PNG'" doc/plots/lock.gp, where the folder holds tt/, ss/ and ff/
set datafile separator ","
set terminal pngcairo size 640,360 font "sans,9" noenhanced
set output out
set xlabel "reference cycle"
set ylabel "phase error, FB - REF (ps)"
set grid
set key top right
set title "Loop bench settling runs, N = 16, from 200 ps (behavioural DCO and divider, transistor detector)"
set xrange [0:150]
plot for [corner in "tt ss ff"] dir."/".corner."/phase_error.csv" using 1:3 every ::1 \
    with linespoints pointtype 7 pointsize 0.3 linewidth 1.1 title corner
