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

# the limit applies at 10 kHz only
set arrow from 1e4, graph 0 to 1e4, graph 1 nohead dt 2 lc "black"
set label "limit 40 dB at 10 kHz" at 1.2e4, 37

plot sprintf("%s/psrr_typical.dat", folder) using 1:2 with lines lw 2 title "typical", \
     sprintf("%s/psrr_slow.dat", folder) using 1:2 with lines lw 2 title "slow", \
     sprintf("%s/psrr_fast.dat", folder) using 1:2 with lines lw 2 title "fast", \
     "+" using (1e4):(40) every ::0::0 with points pt 2 ps 1.5 lc "black" notitle
