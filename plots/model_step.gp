# Kildo plot: the Verilog-A model against the transistors on the load step
load "plots/style.gp"
set output outfile
stats datafile using 1 nooutput name "t"
stats datafile using 2 nooutput name "fet"
stats datafile using 3 nooutput name "va"
vlow = (fet_min < va_min ? fet_min : va_min)
vhigh = (fet_max > va_max ? fet_max : va_max)
vpad = 0.05 * (vhigh - vlow)
set yrange [vlow - vpad : vhigh + vpad]
set format y "%.2f"
set xlabel "time (us)"
set ylabel "VOUT (V)"
heading = sprintf("Verilog-A model and transistors on the load step, 100 pF, %s", corner)

if (t_min <= 9e-6 && t_max >= 37e-6) {
    set multiplot layout 1,2 title heading
    unset key
    set xrange [9:17]
    set title "100 uA to 10 mA at 10 us"
    plot datafile using ($1 * 1e6):2 with lines lt 1 title "transistors", \
         datafile using ($1 * 1e6):3 with lines lt 2 dt 2 title "Verilog-A model"
    set xrange [29:37]
    set title "10 mA to 100 uA at 30 us"
    set ylabel ""
    set key bottom right
    plot datafile using ($1 * 1e6):2 with lines lt 1 title "transistors", \
         datafile using ($1 * 1e6):3 with lines lt 2 dt 2 title "Verilog-A model"
    unset multiplot
} else {
    set title heading
    set key bottom right
    plot datafile using ($1 * 1e6):2 with lines lt 1 title "transistors", \
         datafile using ($1 * 1e6):3 with lines lt 2 dt 2 title "Verilog-A model"
}
