# Kildo plot: enable from shutdown
load "plots/style.gp"
set output outfile
set title sprintf("Enable, EN rises at 20 us in 10 ns, 100 pF, %s", corner)
set xlabel "time (us)"
set ylabel "voltage (V)"
set xrange [15:45]
set yrange [-0.1:2]
set format y "%.1f"
set key bottom right
plot datadir."/enable_100u.dat" using ($1 * 1e6):2 with lines lt 6 title "EN", \
     datadir."/enable_100u.dat" using ($1 * 1e6):3 with lines lt 1 title "VOUT, 100 uA", \
     datadir."/enable_10m.dat" using ($1 * 1e6):3 with lines lt 2 title "VOUT, 10 mA"
