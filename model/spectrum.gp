# ------------------------------------------------------------------
# spectrum.gp  Plot of the model's output spectrum
# ------------------------------------------------------------------
# Called by model/spectrum.tcl with files and marks (corner and data
# pairs of the model's spectrum and of the transistor harmonics), note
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
plot for [i=1:words(files):2] word(files, i+1) using 1:2 with lines lc i title word(files, i)." model" noenhanced, \
     for [i=1:words(marks):2] word(marks, i+1) using 1:2 with points pt 7 ps 1.2 lc i title word(marks, i)." transistors" noenhanced
