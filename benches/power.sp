* SAR9 power: four conversions of the whole converter with the routed gate-level sequencer, then sleep
* At the default reltol of 1e-3 the solver error rivals the last residue of 2 mV.
.option reltol=1e-4
* The default trtol stays. At 10 the run took 15 % less time, but at ss_cold two closed register
* latches flipped in one time step during decision 9 (design notes, "Register bits lost to the
* truncation tolerance").
.include $ROOT/spice/sar9.spice
.include $ROOT/spice/sar9_core.spice
.include $ROOT/spice/sar_register.spice
.include $ROOT/spice/sar_switches.spice
* The sequencer as the flow placed and routed it, with its clock tree and repair buffers
.include $ROOT/build/routed/sar_sequencer.spice

* supply and reference
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 10
creference vref 0 100n

* clock rises at 5 us + n 10 us, rst_n is released at 13 us
.include $ROOT/benches/clock.sp
vreset reset_source 0 pwl(0 0 13u 0 13.002u {vdd})
rreset reset_source rst_n 50

* Conversion n samples from 25 + 100n us. Each input steps 50 us later, in the hold, and
* settles through the 1 kohm source well before the next sample cycle.
* Codes 286 30 416 160 481, alternating in sign, about a 0.6 V common mode.
* The four conversions of the power window take codes 30 416 160 481.
vin_p vin_p 0 pwl(0 0.671484375
+ 75u 0.671484375 75.1u 0.071484375 175u 0.071484375 175.1u 0.976171875
+ 275u 0.976171875 275.1u 0.376171875 375u 0.376171875 375.1u 1.128515625)
vin_n vin_n 0 pwl(0 0.528515625
+ 75u 0.528515625 75.1u 1.128515625 175u 1.128515625 175.1u 0.223828125
+ 275u 0.223828125 275.1u 0.823828125 375u 0.823828125 375.1u 0.071484375)
* Power-down
* pd rises mid-phase 2.5 us after done rises at 525 us. done falls at 535 us, the ring parks at
* 555 us and the clock gate closes before 565 us.
vpd pd_source 0 pwl(0 0 527.5u 0 527.502u {vdd})
rpd pd_source pd 50

rin_p vin_p vinp 1k
rin_n vin_n vinn 1k

xdut vinp vinn vref clk rst_n pd dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done
+ vdd 0 sar9

* outputs each load one gate input and a short wire
cdout8 dout8 0 5f
cdout7 dout7 0 5f
cdout6 dout6 0 5f
cdout5 dout5 0 5f
cdout4 dout4 0 5f
cdout3 dout3 0 5f
cdout2 dout2 0 5f
cdout1 dout1 0 5f
cdout0 dout0 0 5f
cdone done 0 5f

* sample stays high through reset, so the window runs from its first rise, at 125 us, to the
* fifth, at 525 us. The last conversion in it is read when done falls at 535 us. Sleep is read
* over the four cycles from 575 us.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xdut.seq_sample xdut.core_clk clk pd vdd vref_source vsupply#branch vreference#branch
+ xdut.xcore.top_p xdut.xcore.top_n vin_p vin_n dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done
* Without a maximum step ngspice caps steps at the 100 ns print step. Between clock edges the
* core only leaks and settles, so steps may grow to 1 us there.
tran 100n 616u 0 1u
let sample = xdut.seq_sample
let core_clk = xdut.core_clk
let top_p = xdut.xcore.top_p
let top_n = xdut.xcore.top_n
let vdd_source = vdd
wrdata power.txt sample vdd_source vsupply#branch vref_source vreference#branch vin_p vin_n
+ dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done core_clk clk pd top_p top_n
.endc
.end
