* SAR9 at 1 kS/s: one conversion a millisecond, asleep between, with the routed sequencer
.option reltol=1e-4
* The default trtol stays, as in the power bench (design notes, "Register bits lost to the
* truncation tolerance").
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

* Power-down
* pd stays high from reset and falls mid-phase at 102.5 us and 1102.5 us. Each wake raises done
* 11 cycles after the first rising edge that follows, at 215 and 1215 us, and pd rises again
* 2.5 us after done, as a host that reads done would raise it.
vpd pd_source 0 pwl(0 {vdd} 102.5u {vdd} 102.502u 0 217.5u 0 217.502u {vdd}
+ 1102.5u {vdd} 1102.502u 0 1217.5u 0 1217.502u {vdd})
rpd pd_source pd 50

* Codes 30, then 416 from an input that moves in the sleep from 600 to 650 us
* A step of 0.9 V in 100 ns moved the top plates to +0.42 and -0.40 V through the array before
* the reset switches pulled them back, so the input ramps.
vin_p vin_p 0 pwl(0 0.071484375 600u 0.071484375 650u 0.976171875)
vin_n vin_n 0 pwl(0 1.128515625 600u 1.128515625 650u 0.223828125)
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

* The period runs from the first done rise to the second, and the second code is read when
* done falls at 1225 us.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xdut.seq_sample xdut.core_clk clk pd vdd vref_source vsupply#branch vreference#branch
+ xdut.xcore.top_p xdut.xcore.top_n vin_p vin_n dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done
tran 100n 1230u 0 1u
let sample = xdut.seq_sample
let core_clk = xdut.core_clk
let top_p = xdut.xcore.top_p
let top_n = xdut.xcore.top_n
let vdd_source = vdd
wrdata duty_power.txt sample core_clk clk pd vdd_source vsupply#branch vref_source vreference#branch
+ top_p top_n vin_p vin_n dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done
.endc
.end
