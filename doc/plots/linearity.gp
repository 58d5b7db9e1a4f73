# DNL and INL of the real-number model, from its linearity.txt
# Variables: data, output, run (the run folder) and label (the corner, sample and commit)

set terminal pngcairo size 640,400 font "sans,10" noenhanced
set output output

set multiplot layout 2,1 title sprintf("Model linearity, %s\n%s", label, run)
set xrange [0:511]
set grid
unset key
set ylabel "DNL (LSB)"
set format x ""
plot data using 1:2 with impulses linewidth 1
set ylabel "INL (LSB)"
set xlabel "code"
set format x "%g"
plot data using 1:3 with lines linewidth 1.5
unset multiplot
