# DCO tuning curves at tt, ss and ff from the DCO bench's tables: f against band at fine 8 and 56
# Usage: gnuplot -e "dir='BENCH_FOLDER'; out='PNG'" doc/plots/tuning.gp (BENCH_FOLDER holds tt/, ss/, ff/)
set terminal pngcairo size 720,440 font "sans,9" noenhanced
set output out
set xlabel "band code"
set xrange [0:63]
set ylabel "f (GHz)"
set logscale y
set yrange [1:12]
set ytics (1, 1.5, 2, 3, 4, 4.5, 6, 8, 10)
set grid
set key top right
set title "DCO tuning, transistors (DCO bench): fine 8 solid, fine 56 dashed"
corners = "ff tt ss"
colours = "#7b2cbf #2a9d8f #1d70b8"
rows(i, fine) = sprintf("< awk '$2 == %d' %s/%s/tuning.txt", fine, dir, word(corners, i))
plot for [i = 1:3] rows(i, 8) using 1:4 with lines linewidth 1.5 linecolor rgb word(colours, i) title word(corners, i), \
     for [i = 1:3] rows(i, 56) using 1:4 with lines dashtype 2 linewidth 1.5 linecolor rgb word(colours, i) notitle, \
     3.0 with lines dashtype 3 linecolor "gray" notitle, 4.5 with lines dashtype 3 linecolor "gray" notitle
