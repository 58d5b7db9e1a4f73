* SAR9 sleep power: the whole converter with the routed gate-level sequencer, parked by pd
* At the default trtol of 7 the dout flops took the register's bits 35 ns after a falling
* clock edge in sleep, with no clock edge of their own (design notes,
* "Register bits lost to the truncation tolerance"). trtol 1 is what every d_cosim deck runs at.
.option reltol=1e-4 trtol=1
.include $ROOT/spice/sar9.spice
.include $ROOT/spice/sar9_core.spice
.include $ROOT/spice/sar_register.spice
.include $ROOT/spice/sar_switches.spice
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

* Power-down in cycle 1
* The ring leaves sampling at 35 us. pd rises mid-phase at 42.5 us, so the conversion is
* abandoned in cycle 3, the ring parks at 65 us and the clock gate closes before 75 us.
vpd pd_source 0 pwl(0 0 42.5u 0 42.502u {vdd})
rpd pd_source pd 50

* code 286 centre
vin_p vin_p 0 0.671484375
vin_n vin_n 0 0.528515625
rin_p vin_p vinp 1k
rin_n vin_n vinn 1k

xdut vinp vinn vref clk rst_n pd dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done
+ vdd 0 sar9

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

* Sleep is read over the four cycles from 95 us.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xdut.seq_sample xdut.core_clk clk pd vdd vref_source vsupply#branch vreference#branch
+ xdut.xcore.top_p xdut.xcore.top_n dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done
tran 100n 136u 0 1u
let sample = xdut.seq_sample
let core_clk = xdut.core_clk
let top_p = xdut.xcore.top_p
let top_n = xdut.xcore.top_n
let vdd_source = vdd
wrdata sleep_power.txt sample core_clk clk pd vdd_source vsupply#branch vref_source vreference#branch
+ top_p top_n dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done
.endc
.end
