# Jitter transfer of each gear from the loop model's transfer run at one corner
# Usage: gnuplot -e "table='TRANSFER'; corner='tt'; out='PNG'" doc/plots/transfer.gp
set terminal pngcairo size 640,360 font "sans,9" noenhanced
set output out
set logscale x
set xlabel "reference phase modulation (Hz)"
set ylabel "|H| (dB)"
set grid
set key bottom left
set title "Jitter transfer, N = 16 at ".corner.", loop model with every noise on, |H|^2 over ten seeds"
set datafile missing "NaN"
set xrange [8e5:7e7]
set xtics ("1 MHz" 1e6, "2 MHz" 2e6, "5 MHz" 5e6, "10 MHz" 1e7, "20 MHz" 2e7, "50 MHz" 5e7)
set yrange [-15:5]
set arrow from 8e5,-3 to 7e7,-3 nohead dashtype 2 linecolor rgb "gray40"
plot table using 1:(20*log10($2)) with linespoints pointtype 7 pointsize 0.5 title "tracking", \
     table using 1:(20*log10($3)) with linespoints pointtype 5 pointsize 0.5 title "acquisition", \
     table using 1:(20*log10($4)) with linespoints pointtype 9 pointsize 0.5 title "tracking at BETA_MAX"
