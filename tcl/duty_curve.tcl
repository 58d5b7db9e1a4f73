# Average power against conversion rate, from the figures that a power bench run printed
# Usage: tclsh tcl/duty_curve.tcl RUN_LOG TABLE
source [file join [file dirname [info script]] power_down.tcl]

if {$argc != 2} {
    puts stderr "usage: tclsh tcl/duty_curve.tcl RUN_LOG TABLE"
    exit 2
}
lassign $argv log_path table_path

# Figures of the run
set channel [open $log_path r]
set text [read $channel]
close $channel
foreach name {total_nw conversion_pj wind_down_pj sleep_nw} {
    if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        puts stderr "$log_path: no figure $name"
        exit 1
    }
    set figure($name) $value
}

# Rates
# One conversion a wake costs 13 clock cycles of 10 us, so pd can sleep between single
# conversions up to 1/130 us. At 10 kS/s the converter runs without pd.
set clock_period 10e-6
set fastest [expr {1.0 / (13 * $clock_period)}]
set channel [open $table_path w]
puts $channel "# rate_sps power_nw, from $log_path"
for {set step 0} {$step <= 60} {incr step} {
    set rate [expr {10.0 * pow(10.0, $step / 20.0)}]
    if {$rate > $fastest} {
        break
    }
    set power [power_down::duty_power [expr {$figure(conversion_pj) * 1e-12}] \
        [expr {$figure(wind_down_pj) * 1e-12}] [expr {$figure(sleep_nw) * 1e-9}] \
        [expr {1.0 / $rate}] $clock_period]
    puts $channel [format "%.4g %.4f" $rate [expr {$power * 1e9}]]
}
puts $channel ""
puts $channel ""
puts $channel "# running without pd"
puts $channel [format "%.4g %.4f" 1e4 $figure(total_nw)]
close $channel
