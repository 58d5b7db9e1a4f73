# Average power against conversion rate, from the table of tcl/duty_curve.tcl
# Variables: data, output, run (the power run folder) and label (the corner and commit)

set terminal pngcairo size 640,420 font "sans,10" noenhanced
set output output

set title sprintf("Average power with pd between conversions, %s\n%s", label, run)
set xlabel "conversion rate (S/s)"
set ylabel "supply and reference power (nW)"
set logscale xy
set xrange [8:15000]
set grid xtics ytics mxtics mytics
set key top left
plot data index 0 using 1:2 with lines linewidth 2 title "one conversion a wake", \
     data index 1 using 1:2 with points pointtype 7 pointsize 1.2 title "running at 10 kS/s"
