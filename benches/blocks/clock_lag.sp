SAR9 clock lag: the core's clock buffer against a line buffer, each from its sequencer port

.include $ROOT/spice/sar_register.spice

* Supplies
vdd vdd 0 {vdd}

* Gated clock as the sequencer drives it
* The clock gate, open, drives the core_clk port and the register buffer, which drives the
* sequencer's thirteen clock sinks and their routed wire.
.include $ROOT/benches/clock.sp
xgate clk vdd 0 0 vdd vdd core_clk sky130_fd_sc_hd__dlclkp_1
xregister_buffer core_clk 0 0 vdd vdd register_clk sky130_fd_sc_hd__clkbuf_1
cw_core_clk core_clk 0 3.3f
cregister_clk register_clk 0 37f

* A core line as the sequencer drives it, through a hold buffer
* The line rises 2 ns after the clock's 5 us edge and falls 2 ns after its 15 us edge.
vline line_source 0 pwl(0 0 5002n 0 5004n {vdd} 15002n {vdd} 15004n 0)
xhold line_source 0 0 vdd vdd seq_st1 sky130_fd_sc_hd__clkdlybuf4s50_1
cw_seq_st1 seq_st1 0 1f

* Core side, as in sar9_core
xbuf_clk core_clk 0 0 vdd vdd clk_core sky130_fd_sc_hd__clkbuf_2
xbuf_st1 seq_st1 0 0 vdd vdd st1 sky130_fd_sc_hd__buf_2
cw_clk clk_core 0 40f
cw_st1 st1 0 20f
xregister clk_core 0 st1 0 0 0 0 0 0 0 0 0 comp_clk
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 vdd 0 sar_register
xsampler 0 clk_core sample_d top_p top_n vdd 0 sampler
ctop_p top_p 0 5p
ctop_n top_n 0 5p

.control
set num_threads=1
save v(vdd) v(core_clk) v(clk_core) v(seq_st1) v(st1)
tran 10p 20u 0 100n
let half = v(vdd)[0] / 2
let low = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]
meas tran clock_delay trig v(core_clk) val=$&half rise=1 targ v(clk_core) val=$&half rise=1
meas tran line_rise trig v(seq_st1) val=$&half rise=1 targ v(st1) val=$&half rise=1
meas tran line_fall trig v(seq_st1) val=$&half fall=1 targ v(st1) val=$&half fall=1
meas tran port_edge trig v(core_clk) val=$&low rise=1 targ v(core_clk) val=$&high rise=1
let lag = clock_delay - min(line_rise, line_fall)
let lag_ns = lag * 1e9
let port_edge_ns = port_edge * 1e9
print lag_ns port_edge_ns
.endc
.end
