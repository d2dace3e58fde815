# Kildo plot: dropout voltage against load current at the five corners
load "plots/style.gp"
set output outfile
set title "Dropout (VIN - VOUT where VOUT is 2% below its value at VIN 1.8 V) against load"
set xlabel "load current (mA)"
set ylabel "dropout (mV)"
set xrange [0:10]
set xtics 1
set yrange [0:*]
set key top left
plot for [i = 1:words(corners)] datadir."/dropout_".word(corners, i).".dat" \
     using ($1 * 1e3):2 with linespoints lt i title value("words_".word(corners, i))
