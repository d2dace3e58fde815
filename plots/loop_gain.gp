# Kildo plot: loop gain magnitude and phase in the four load cases
load "plots/style.gp"
set output outfile
set logscale x
set xrange [10:1e9]
set format x "%.0s%c"

set multiplot layout 2,1 title sprintf("Loop gain, Tian injection at FB, %s", corner) margins 0.1,0.97,0.13,0.9 spacing 0,0.04
set ylabel "gain (dB)"
set yrange [-100:80]
set ytics 20
set xlabel ""
set format x ""
set key top right
plot 0 with lines lt 6 notitle, \
     datadir."/loop_100u_0p.dat" using 1:2 with lines lt 1 title sprintf("100 uA, 0 pF (PM %.1f deg)", pm_100u_0p), \
     datadir."/loop_100u_100p.dat" using 1:2 with lines lt 2 title sprintf("100 uA, 100 pF (PM %.1f deg)", pm_100u_100p), \
     datadir."/loop_10m_0p.dat" using 1:2 with lines lt 3 title sprintf("10 mA, 0 pF (PM %.1f deg)", pm_10m_0p), \
     datadir."/loop_10m_100p.dat" using 1:2 with lines lt 4 title sprintf("10 mA, 100 pF (PM %.1f deg)", pm_10m_100p)

set ylabel "phase (deg)"
set yrange [-450:0]
set ytics 90
set xlabel "frequency (Hz)"
set format x "%.0s%c"
unset key
plot -180 with lines lt 6 notitle, \
     datadir."/loop_100u_0p.dat" using 1:3 with lines lt 1, \
     datadir."/loop_100u_100p.dat" using 1:3 with lines lt 2, \
     datadir."/loop_10m_0p.dat" using 1:3 with lines lt 3, \
     datadir."/loop_10m_100p.dat" using 1:3 with lines lt 4
unset multiplot
