# Wake-up of the channel in the 0.8 V range at mid code, from the wake bench's first case.
# Data columns: time, EN, VTH, VBG, VREF.

set terminal pngcairo size 960,340 font ",9"
set output output
set multiplot layout 1,3
set xlabel "time from EN (us)"
set ylabel "V"
set xrange [-0.1:2]
set yrange [-0.05:1.4]
set grid
set key top right

# EN rises at 0.2 us in the bench
do for [corner in "typical slow fast"] {
    set title corner
    file = sprintf("%s/wake_%s.dat", folder, corner)
    plot file using ($1*1e6-0.2):5 with lines lw 2 lc "blue" title "VREF", \
         file using ($1*1e6-0.2):4 with lines lw 2 lc "red" title "VBG", \
         file using ($1*1e6-0.2):3 with lines lw 2 lc "dark-green" title "VTH"
}
unset multiplot
