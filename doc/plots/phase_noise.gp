# Output phase noise by source from the loop model's jitter run at one corner
# Usage: gnuplot -e "table='PSD'; corner='ss'; out='PNG'" doc/plots/phase_noise.gp
set terminal pngcairo size 640,400 font "sans,9" noenhanced
set output out
set logscale x
set xtics ("10 kHz" 1e4, "100 kHz" 1e5, "1 MHz" 1e6, "10 MHz" 1e7, "100 MHz" 1e8)
set xlabel "offset from the carrier (Hz)"
set ylabel "L(f) (dBc/Hz)"
set grid
set key bottom left
set title "Phase noise by source, N = 16 at ".corner.", loop model (estimate from the ISF and .noise)"
set xrange [1e4:1e8]
set yrange [-170:-60]
plot table using 1:2 with lines linewidth 2 title "total", \
     for [column=3:8] table using 1:column with lines linewidth 1.1 title columnhead(column), \
     table using 1:9 with lines dashtype 2 linecolor rgb "gray40" title "free-running ring"
