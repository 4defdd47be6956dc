# gnuplot -e "folder='build/sim_model/spec/model/slow'" scripts/plots/wake_overlay.gp

set terminal pngcairo size 640,400 font ",9"
set output folder."/wake_overlay.png"
set multiplot layout 2,1
set xrange [0:1.5]
set grid
set key right top
set ylabel "VTH (V)"
plot folder."/wake_r0.dat" using 1:2 with lines title "model, x1", \
     folder."/wake_r0.dat" using 1:3 with lines title "transistors, x1", \
     folder."/wake_r1.dat" using 1:2 with lines title "model, x2", \
     folder."/wake_r1.dat" using 1:3 with lines title "transistors, x2"
set ylabel "error from final (%)"
set xlabel "time (us)"
set yrange [-2:2]
plot folder."/wake_r0.dat" using 1:4 with lines title "model, x1", \
     folder."/wake_r0.dat" using 1:5 with lines title "transistors, x1", \
     folder."/wake_r1.dat" using 1:4 with lines title "model, x2", \
     folder."/wake_r1.dat" using 1:5 with lines title "transistors, x2", \
     0.4 with lines dashtype 2 lc "black" notitle, -0.4 with lines dashtype 2 lc "black" notitle
unset multiplot
