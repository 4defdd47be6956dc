# The 0.8 V output against temperature at 1.2 V, from the tc bench.
# Data columns: temperature, VREF, VBG.

set terminal pngcairo size 720,400 font ",9"
set output output
set xlabel "temperature (C)"
set ylabel "VREF (mV)"
set xrange [-40:85]
set grid
set key outside right top

plot sprintf("%s/tc_typical.dat", folder) using 1:($2*1e3) with linespoints lw 2 pt 7 ps 0.5 title "typical", \
     sprintf("%s/tc_slow.dat", folder) using 1:($2*1e3) with linespoints lw 2 pt 7 ps 0.5 title "slow", \
     sprintf("%s/tc_fast.dat", folder) using 1:($2*1e3) with linespoints lw 2 pt 7 ps 0.5 title "fast"
