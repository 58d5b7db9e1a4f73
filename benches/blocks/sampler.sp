* sampler block bench: sample_d delay, reset settling and hold leakage
.option num_threads=1

* supplies and drive
vdd vdd 0 {vdd}
vsrc sample_src 0 pulse(0 {vdd} 2u 2n 2n 10u 200u)
xdrive sample_src 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2

* The clock leads sample by a few nanoseconds at both edges, as the sequencer's does.
vclock clock_src 0 pulse(0 {vdd} 1.996u 2n 2n 4.998u 10u)
xclock clock_src 0 0 vdd vdd clock sky130_fd_sc_hd__clkbuf_2

xdut sample clock sample_d top_p top_n vdd 0 sampler

* top plates: 5.4 pF each; the bottom plate of top_p steps to 1.15 V after the reset opens,
* as the DAC does when it leaves the bus for vref
ctop_p top_p bottom_p 5.4p
ctop_n top_n 0 5.4p
vbottom bottom_p 0 pwl(0 0 12.5u 0 12.6u 1.15)

* gate loads of 18 muxes and 2 T-switches, plus wire
cload sample_d 0 120f

.control
set num_threads=1
save v(vdd) v(sample) v(sample_d) v(top_p) v(top_n) i(vdd)
tran 5n 110u
meas tran vsup avg v(vdd) from=0 to=1u
let half = vsup/2
meas tran rise_s trig v(sample) val=$&half rise=1 targ v(sample_d) val=$&half rise=1
meas tran fall_s trig v(sample) val=$&half fall=1 targ v(sample_d) val=$&half fall=1
let delay_rise_ns = rise_s*1e9
let delay_fall_ns = fall_s*1e9
meas tran top_n_at_reset find v(top_n) at=11.9u
meas tran v_start find v(top_p) at=15u
meas tran v_end find v(top_p) at=105u
let hold_droop_mv = (v_start - v_end)*1e3
let leakage_pa = (v_start - v_end)*5.4e-12/90e-6*1e12
meas tran charge integ i(vdd) from=1.5u to=13u
let energy_pj = -charge*vsup*1e12
print delay_rise_ns delay_fall_ns top_n_at_reset hold_droop_mv leakage_pa energy_pj
.endc
.end
