# DCO tuning curves at tt from the dco_tune bench: f against band at fine 0, 32 and 64, prop idle
# Usage: gnuplot -e "data='TUNING_TXT'; out='PNG'" doc/plots/tuning.gp
set terminal pngcairo size 640,400 font "sans,9" noenhanced
set output out
set xlabel "band code"
set xrange [0:31]
set ylabel "f (GHz)"
set grid
set key top right
set title "DCO tuning curves, tt, transistors (dco_tune bench)"
plot data using 2:($3 == 0 ? $6 : 1/0) with linespoints pointtype 7 pointsize 0.5 title "fine 0", \
     data using 2:($3 == 32 ? $6 : 1/0) with linespoints pointtype 7 pointsize 0.5 title "fine 32", \
     data using 2:($3 == 64 ? $6 : 1/0) with linespoints pointtype 7 pointsize 0.5 title "fine 64", \
     3.0 with lines dashtype 2 linecolor "gray" notitle, 4.5 with lines dashtype 2 linecolor "gray" notitle
