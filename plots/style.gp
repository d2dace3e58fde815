# Kildo plots: the look that every datasheet plot shares
set terminal pngcairo size 640,400 font "DejaVu Sans,9" linewidth 1.2 noenhanced
set encoding utf8
set grid lc rgb "#d8d8d8" lw 0.8
set border lw 0.8
set key box lc rgb "#a0a0a0" opaque samplen 2 spacing 1.1
set tics out nomirror
set linetype 1 lc rgb "#0060ad" lw 1.6 pt 7 ps 0.6
set linetype 2 lc rgb "#dd181f" lw 1.6 pt 5 ps 0.6
set linetype 3 lc rgb "#00963f" lw 1.6 pt 9 ps 0.7
set linetype 4 lc rgb "#8e44ad" lw 1.6 pt 11 ps 0.7
set linetype 5 lc rgb "#e08000" lw 1.6 pt 13 ps 0.7
set linetype 6 lc rgb "#707070" lw 1.0 dt 2
