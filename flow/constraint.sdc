# Sequencer constraints, 100 kHz converter clock
source /opt/signoff/sdc.tcl

set period 10000.0

# Clock
create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Drivers and loads
# The bench clock, rst_n and pd come with 2 ns edges. q comes from the static inverters that
# buffer the SSI latches, and every output drives one kit buf_2 (1.7 fF) and its wire.
set_input_transition 2.0 [get_ports {clk rst_n pd}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports {q[*]}]
set_load 0.01 [all_outputs]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set outside [at_mean_arrival clk]

# Bit register
# The SSI latches are transparent while clk is low and settle within a few hundred ns of
# the falling edge, when the comparator fires. They open at that edge, so q may move from
# it on, and 1 us covers the settling with margin at the slow corner.
set_input_delay {*}$outside -clock_fall -max 1000.0 [get_ports {q[*]}]
set_input_delay {*}$outside -clock_fall -min 0.0 [get_ports {q[*]}]

# Core lines
# t clears at the edge where sample falls and must reach the muxes before sample_d falls,
# which the sampler delays by 25 ns or more (ff_hot). Every core line therefore settles
# within 10 ns of the rising edge, and st and conv, which the core gates with the inverted
# clock, are then steady long before the falling edge.
set core_lines [get_ports {sample conv st[*] t[*]}]
set_output_delay {*}$outside -max [expr {$period - 10.0}] $core_lines
set_output_delay {*}$outside -min 0.0 $core_lines

# Core clock
# core_clk is the gated clock forwarded to the core's clock buffer, where the SSI enables
# and the comparator clock are taken as !clk_core & st_k and !clk_core & conv. Its rising
# edge must close them before st and conv change, so the core lines are also timed from
# core_clk's arrival at its port on the same edge. The core's clkbuf_2 on about 70 fF lags a
# buf_2 on an st line by up to 0.27 ns at ss_cold in the clock_lag bench, with the 0.26 ns edge
# that the clock gate gives the port while the register buffer carries the sequencer's own
# sinks, so the lines must change no earlier than 0.5 ns after core_clk, and still settle
# within 10 ns of it.
set forwarded [list -clock clk -reference_pin [get_ports core_clk]]
set_output_delay {*}$forwarded -max [expr {$period - 10.0}] -add_delay $core_lines
set_output_delay {*}$forwarded -min -0.5 -add_delay $core_lines

# Each edge of core_clk itself reaches the core within 10 ns of the registers' clock. Its
# lead over the core lines is timed above, so its own port has no hold check.
set_output_delay {*}$outside -rise -max [expr {$period - 10.0}] [get_ports core_clk]
set_output_delay {*}$outside -clock_fall -fall -max [expr {$period - 10.0}] -add_delay \
    [get_ports core_clk]
set_false_path -hold -to [get_ports core_clk]

# Converter outputs
# dout is loaded on the edge that raises done and is sampled on the falling edge of done a
# whole cycle later, so both need only settle within 1 us of their edge.
set user_lines [get_ports {dout[*] done}]
set_output_delay {*}$outside -max [expr {$period - 1000.0}] $user_lines
set_output_delay {*}$outside -min 0.0 $user_lines

# Reset and power-down
# rst_n is asserted asynchronously, and its release and both edges of pd are retimed by
# two-flop synchronisers, so their paths keep only a bound of 100 ns, far inside a half
# cycle, and no hold check. The input delay only starts the path.
set asynchronous_inputs [get_ports {rst_n pd}]
set_input_delay {*}$outside 0.0 $asynchronous_inputs
set_max_delay -ignore_clock_latency -from $asynchronous_inputs 100.0
set_false_path -hold -from $asynchronous_inputs
