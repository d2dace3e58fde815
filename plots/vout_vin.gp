# Kildo plot: VOUT against VIN at three loads
load "plots/style.gp"
set output outfile
set title sprintf("VOUT against VIN, 100 uA, 1 mA and 10 mA, %s", corner)
set xlabel "VIN (V)"
set ylabel "VOUT (V)"
set xrange [1.3:2.0]
set xtics 0.1
set format x "%.1f"
set format y "%.3f"
set autoscale y
set key bottom right

# the specified VIN range
set arrow from 1.6, graph 0 to 1.6, graph 1 nohead lt 6
set arrow from 1.95, graph 0 to 1.95, graph 1 nohead lt 6
set label "VIN range 1.6 to 1.95 V" at 1.775, graph 0.96 center tc rgb "#505050"

plot datadir."/dc_100u.dat" using 1:2 with lines lt 1 title "100 uA", \
     datadir."/dc_1m.dat" using 1:2 with lines lt 2 title "1 mA", \
     datadir."/dc_10m.dat" using 1:2 with lines lt 3 title "10 mA"
