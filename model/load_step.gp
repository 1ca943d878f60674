# ------------------------------------------------------------------
# load_step.gp  Plot of the model's load steps
# ------------------------------------------------------------------
# Called by model/loadstep.tcl with files (corner and data pairs), note
# and output. The PNG it writes is generated; do not edit it.
set terminal pngcairo size 900,760 font ",10"
set output output
set multiplot layout 3,1 title "Kordo model, millisecond load steps\n{/*0.8 ".note."}"

set ylabel "VOUT (V)"
set format x ""
set grid
set key outside right
set lmargin 10
plot for [i=1:words(files):2] word(files, i+1) using 1:2 with lines title word(files, i) noenhanced

# the step from 0.5 mA to 1 mA, widened
set ylabel "VOUT, 0.6 ms step (V)"
set xrange [0.5995:0.6030]
set format x "%.4f"
plot for [i=1:words(files):2] word(files, i+1) using 1:2 with lines title word(files, i) noenhanced

set autoscale x
set ylabel "load (mA)"
set xlabel "time (ms)"
set format x "%g"
set yrange [-0.1:1.2]
plot word(files, 2) using 1:3 with lines lc rgb "black" title "I_{load}"
unset multiplot
