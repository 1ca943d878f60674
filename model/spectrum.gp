# ------------------------------------------------------------------
# spectrum.gp  Plot of the model's output spectrum
# ------------------------------------------------------------------
# Called by model/spectrum.tcl with files (corner and data pairs), note
# and output. The PNG it writes is generated; do not edit it.
set terminal pngcairo size 900,480 font ",10"
set output output
set title "Kordo model, VOUT spectrum at 0.5 mA\n{/*0.8 ".note."}"
set xlabel "frequency (MHz)"
set ylabel "VOUT (dBV, RMS)"
set xrange [0:200]
set yrange [-160:-20]
set grid
set key top right
plot for [i=1:words(files):2] word(files, i+1) using 1:2 with impulses lw 2 title word(files, i) noenhanced
