# Differential top-plate droop through the hold, from the droop bench's droop.txt
# Variables: data, output, run (the run folder) and label (the corner and commit)

set terminal pngcairo size 640,400 font "sans,10" noenhanced
set output output

# Hold start
# The hold is taken from 1 us after sample falls, as the droop measurement takes it.
stats data using 2 nooutput
sample_high = STATS_max
stats data using ($2 > 0.5 * sample_high ? $1 : NaN) nooutput
hold_start = STATS_max + 1e-6
stats data using (abs($1 - hold_start) < 0.1e-6 ? $4 - $3 : NaN) nooutput
held = STATS_mean

# Plot
set title sprintf("Top-plate droop over the hold, %s\n%s", label, run)
set xlabel "time from the start of the hold (us)"
set ylabel "change of top_n - top_p (uV)"
set xrange [0:90]
set grid
unset key
plot data using (($1 - hold_start) * 1e6):(($4 - $3 - held) * 1e6) with lines linewidth 2
