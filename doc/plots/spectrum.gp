# Output spectrum of the real-number model, from its spectrum.txt
# Variables: data, output, run (the run folder) and label (the corner, sample and commit)

set terminal pngcairo size 640,400 font "sans,10" noenhanced
set output output

# Fixed ranges would plot an empty frame, so an unreadable file stops here.
stats data using 2:3 nooutput
if (STATS_records < 16) exit error "too few spectrum rows in ".data

set title sprintf("Model output spectrum, %s\n%s", label, run)
set xlabel "frequency (kHz)"
set ylabel "power (dBFS)"
set xrange [0:5]
set yrange [-140:10]
set grid
unset key
plot data using ($2 * 1e-3):3 with lines linewidth 1
