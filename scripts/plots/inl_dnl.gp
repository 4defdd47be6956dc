# gnuplot -e "data='build/linearity/inl_dnl.dat'; out='doc/plots/inl_dnl.png'" scripts/plots/inl_dnl.gp

set terminal pngcairo size 640,400 font ",9"
set output out
set multiplot layout 2,1
set xrange [0:255]
set xtics 32
set grid
set key outside right top
set lmargin 10

set ylabel "INL (LSB)"
plot data using 1:2 with lines title "typ, x1", \
     data using 1:4 with lines title "typ, x2", \
     data using 1:6 with lines title "slow, x1", \
     data using 1:8 with lines title "slow, x2", \
     data using 1:10 with lines title "fast, x1", \
     data using 1:12 with lines title "fast, x2"

set ylabel "DNL (LSB)"
set xlabel "code"
plot data using 1:3 with lines title "typ, x1", \
     data using 1:5 with lines title "typ, x2", \
     data using 1:7 with lines title "slow, x1", \
     data using 1:9 with lines title "slow, x2", \
     data using 1:11 with lines title "fast, x1", \
     data using 1:13 with lines title "fast, x2"

unset multiplot
