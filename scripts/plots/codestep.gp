# Code and range steps while awake, from the codestep bench's two runs at one corner.
# Data columns: time, VTH, VREF, VBG. The edges are those of benches/codestep.sp.

set terminal pngcairo size 1200,640 font ",9"
set output output
set multiplot layout 2,3 title sprintf("codestep bench, %s corner", corner)
set xlabel "time from the edge (ns)"
set ylabel "V"
set xrange [-20:300]
set grid
set key top right

low = sprintf("%s/codestep_%s_gain_1.dat", folder, corner)
high = sprintf("%s/codestep_%s_gain_2.dat", folder, corner)
edges = "2.0 2.6 3.2 3.8"
titles = "'code 0 to 255' 'code 255 to 0' 'code 0 to 127' 'code 127 to 128'"

# CODE STEPS
do for [step = 1:4] {
    edge = real(word(edges, step)) * 1e-6
    set title word(titles, step)
    set yrange [-0.05:1.0]
    plot high using (($1 - edge) * 1e9):3 with lines lw 1 lc "blue" title "VREF, 0.8 V", \
         high using (($1 - edge) * 1e9):2 with lines lw 2 lc "dark-green" title "VTH, 0.8 V", \
         low using (($1 - edge) * 1e9):3 with lines lw 1 lc "orange" title "VREF, 0.4 V", \
         low using (($1 - edge) * 1e9):2 with lines lw 2 lc "red" title "VTH, 0.4 V"
}

# RANGE STEPS
edge = 4.4e-6
set title "RANGE at code 128"
plot high using (($1 - edge) * 1e9):3 with lines lw 1 lc "blue" title "VREF, 0.8 to 0.4 V", \
     high using (($1 - edge) * 1e9):2 with lines lw 2 lc "dark-green" title "VTH", \
     low using (($1 - edge) * 1e9):3 with lines lw 1 lc "orange" title "VREF, 0.4 to 0.8 V", \
     low using (($1 - edge) * 1e9):2 with lines lw 2 lc "red" title "VTH"

set title "VBG on the code steps, 0.4 V range"
set xrange [-0.1:2.5]
set xlabel "time from the first code edge (us)"
set yrange [0.3:0.45]
plot low using (($1 - 2.0e-6) * 1e6):4 with lines lw 1 lc "black" title "VBG"
unset multiplot
