# Kildo plot: VOUT on the load step beside the baseline, both edges
load "plots/style.gp"
set output outfile

# one VOUT scale for both edges
stats datafile using 2 nooutput name "dut"
stats datafile using 3 nooutput name "base"
vlow = (dut_min < base_min ? dut_min : base_min)
vhigh = (dut_max > base_max ? dut_max : base_max)
vpad = 0.05 * (vhigh - vlow)
set yrange [vlow - vpad : vhigh + vpad]
set format y "%.2f"

set multiplot layout 1,2 title sprintf("Load step 100 uA to 10 mA and back, 100 ns edges, 100 pF, %s", corner)
set xlabel "time (us)"
set ylabel "VOUT (V)"
unset key
set xrange [9:17]
set title "100 uA to 10 mA at 10 us"
plot datafile using ($1 * 1e6):3 with lines lt 2 title "baseline (no boost)", \
     datafile using ($1 * 1e6):2 with lines lt 1 title "Kildo"
set xrange [29:37]
set title "10 mA to 100 uA at 30 us"
set ylabel ""
set key bottom right
plot datafile using ($1 * 1e6):3 with lines lt 2 title "baseline (no boost)", \
     datafile using ($1 * 1e6):2 with lines lt 1 title "Kildo"
unset multiplot
