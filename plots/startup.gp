# Kildo plot: start-up from a VIN ramp
load "plots/style.gp"
set output outfile
set title sprintf("Start-up, VIN, VREF and IBIAS ramp from 0 in 10 us, 100 pF, %s", corner)
set xlabel "time (us)"
set ylabel "voltage (V)"
set xrange [0:30]
set yrange [0:2]
set format y "%.1f"
set key bottom right
plot datadir."/startup_100u.dat" using ($1 * 1e6):2 with lines lt 6 title "VIN", \
     datadir."/startup_100u.dat" using ($1 * 1e6):3 with lines lt 1 title "VOUT, 100 uA", \
     datadir."/startup_10m.dat" using ($1 * 1e6):3 with lines lt 2 title "VOUT, 10 mA"
