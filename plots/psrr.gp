# Kildo plot: supply rejection against frequency
load "plots/style.gp"
set output outfile
set title sprintf("PSRR, 100 pF, %s", corner)
set logscale x
set xrange [10:1e8]
set format x "%.0s%c"
set xlabel "frequency (Hz)"
set ylabel "PSRR (dB)"
set autoscale y
set key top right

# the 10 kHz of the PSRR row
set arrow from 1e4, graph 0 to 1e4, graph 1 nohead lt 6

plot 0 with lines lt 6 notitle, \
     datadir."/psrr_100u.dat" using 1:2 with lines lt 1 title "100 uA", \
     datadir."/psrr_10m.dat" using 1:2 with lines lt 2 title "10 mA"
