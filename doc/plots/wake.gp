# A wake from power-down, from the dc_codes bench's dc_codes.txt
# Variables: data, output, run (the run folder) and label (the corner and commit)

set terminal pngcairo size 720,520 font "sans,10" noenhanced
set output output

# Logic levels
# Each line is scaled to the supply and stacked, so one panel carries all four.
stats data using 2 nooutput
supply = STATS_max
level(v, row) = row * 1.5 + v / supply

set multiplot layout 2,1 title sprintf("Power-down and wake, %s\n%s", label, run)
set xrange [0:200]
set grid x
set lmargin 10

set ylabel "logic level"
set yrange [-0.3:6.2]
set ytics ("done" 0.5, "sample" 2, "pd" 3.5, "clk" 5)
set format x ""
set key off
plot data using ($1 * 1e6):(level($4, 0)) with lines linewidth 1.5, \
     data using ($1 * 1e6):(level($5, 1)) with lines linewidth 1.5, \
     data using ($1 * 1e6):(level($3, 2)) with lines linewidth 1.5, \
     data using ($1 * 1e6):(level($2, 3)) with lines linewidth 1

set ylabel "top plate (V)"
set autoscale y
set ytics auto
set format x "%g"
set xlabel "time (us)"
set key top right
plot data using ($1 * 1e6):17 with lines linewidth 1.5 title "top_p", \
     data using ($1 * 1e6):18 with lines linewidth 1.5 title "top_n"

unset multiplot
