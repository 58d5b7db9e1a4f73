* SAR9 dc_codes: eight DC conversions at code centres, sequencer through d_cosim
* At the default reltol of 1e-3 the solver error rivals the last residue of 2 mV.
.option reltol=1e-4
.include $ROOT/spice/sar9_core.spice
.include $ROOT/spice/sar_register.spice
.include $ROOT/spice/sar_switches.spice
.include $ROOT/spice/sequencer_cosim.spice
.model sar_sequencer_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_sequencer.vvp"]

* supply and reference
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 10
creference vref 0 100n

* clock rises at 5 us + n 10 us, rst_n is released at 13 us
vclock clock_source 0 pulse(0 {vdd} 5u 2n 2n 4.998u 10u)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 13u 0 13.002u {vdd})
rreset reset_source rst_n 50

* power-down pulse
* pd rises in cycle 1 of the first conversion after reset and abandons it. The ring parks at
* 65 us and the gate closes at 70 us. pd falls at 72.5 us, so the edges at 75 and 85 us pass it
* through the synchroniser, and the ring leaves its sampling state at 95 us. Both edges of pd
* lie mid-phase, so the wake count is exact, and done for the wake conversion is due at 185 us.
vpd pd_source 0 pwl(0 0 37.5u 0 37.502u {vdd} 72.5u {vdd} 72.502u 0)
rpd pd_source pd 50

* The abandoned conversion takes the input of code 223, whose first three decisions all differ
* from those of the wake conversion. Conversion n then samples until 95 + 100n us, and each
* input steps 40 us after that, in the hold, and settles through the 1 kohm source well before
* the next sample cycle.
* Codes 290 2 363 77 437 150 509 223, alternating in sign about a 0.6 V common mode, spread
* over the whole range with one within 3 codes of each end, where the switch states are most
* unequal. Code c has its centre at vin_p - vin_n = (c - 255.5) 1.2/256 V.
vin_p vin_p 0 pwl(0 0.523828125 45u 0.523828125 45.1u 0.680859375
+ 135u 0.680859375 135.1u 0.005859375 235u 0.005859375 235.1u 0.851953125
+ 335u 0.851953125 335.1u 0.181640625 435u 0.181640625 435.1u 1.025390625
+ 535u 1.025390625 535.1u 0.352734375 635u 0.352734375 635.1u 1.194140625
+ 735u 1.194140625 735.1u 0.523828125)
vin_n vin_n 0 pwl(0 0.676171875 45u 0.676171875 45.1u 0.519140625
+ 135u 0.519140625 135.1u 1.194140625 235u 1.194140625 235.1u 0.348046875
+ 335u 0.348046875 335.1u 1.018359375 435u 1.018359375 435.1u 0.174609375
+ 535u 0.174609375 535.1u 0.847265625 635u 0.847265625 635.1u 0.005859375
+ 735u 0.005859375 735.1u 0.676171875)
rin_p vin_p vinp 1k
rin_n vin_n vinn 1k

xsequencer clk rst_n pd bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0
+ sample conv st1 st2 st3 st4 st5 st6 st7 st8 st9 t1 t2 t3 t4 t5 t6 t7 t8
+ dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done core_clk vdd 0 sar_sequencer_cosim

xcore vinp vinn vref clk sample conv st1 st2 st3 st4 st5 st6 st7 st8 st9
+ t1 t2 t3 t4 t5 t6 t7 t8 bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 vdd 0 sar9_core

* The top plates give the residue before the last decision.
.control
set num_threads=1
* ngspice cuts trtol from 7 to 1 for the whole circuit once an XSPICE device is present.
* Setting it back with xtrtol=7 saves a third to a half of the run time, but it changed
* clean mid-scale codes and a kick (design notes, "Conversion run time"), so trtol stays 1.
set wr_singlescale
set wr_vecnames
save clk pd done sample vin_p vin_n dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ xcore.top_p xcore.top_n
* The step may grow to 1 us in the holds. The linearize grid stays at 100 ns.
tran 100n 900u 0 1u
linearize clk pd done sample vin_p vin_n dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ xcore.top_p xcore.top_n
let top_p = xcore.top_p
let top_n = xcore.top_n
wrdata dc_codes.txt clk pd done sample vin_p vin_n dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ top_p top_n
.endc
.end
