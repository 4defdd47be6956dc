# Supply rejection at the DAC output, mid code, 0.8 V range, from the psrr bench's sweep.
# Data columns: frequency, rejection in dB.

set terminal pngcairo size 640,400 font ",9"
set output output
set logscale x
set format x "10^{%L}"
set xlabel "frequency (Hz)"
set ylabel "PSRR (dB)"
set grid
set key bottom left

plot sprintf("%s/psrr_typical.dat", folder) using 1:2 with lines lw 2 title "typical", \
     sprintf("%s/psrr_slow.dat", folder) using 1:2 with lines lw 2 title "slow", \
     sprintf("%s/psrr_fast.dat", folder) using 1:2 with lines lw 2 title "fast", \
     40 with lines dt 2 lc "black" title "limit at 10 kHz"
