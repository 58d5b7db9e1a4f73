* SAR9 input_common_mode: code centres converted at input common modes from 0.15 to 1.05 V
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
vpd pd 0 0

* Conversion n samples from 25 + 100n us, and each input steps 50 us later, in the hold.
* Code 256 at common modes of 0.6, 0.15 and 1.05 V, and codes 77 and 437 at 0.45 and 0.75 V,
* the furthest that these codes allow with both inputs inside 0 to 1.2 V. Codes 77 and 437 at
* 0.6 V are already dc_codes inputs. The top plates sum to 2 vref - (vinp + vinn) - 255/256 vref
* at decision 9, so a common mode above 0.6 V takes them below ground in the last decisions.
vin_p vin_p 0 pwl(0 0.601171875
+ 75u 0.601171875 75.1u 0.031640625 175u 0.031640625 175.1u 1.175390625
+ 275u 1.175390625 275.1u 0.151171875 375u 0.151171875 375.1u 0.875390625
+ 475u 0.875390625 475.1u 0.331640625 575u 0.331640625 575.1u 1.051171875)
vin_n vin_n 0 pwl(0 0.598828125
+ 75u 0.598828125 75.1u 0.868359375 175u 0.868359375 175.1u 0.324609375
+ 275u 0.324609375 275.1u 0.148828125 375u 0.148828125 375.1u 0.024609375
+ 475u 0.024609375 475.1u 1.168359375 575u 1.168359375 575.1u 1.048828125)
rin_p vin_p vinp 1k
rin_n vin_n vinn 1k

xsequencer clk rst_n pd bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0
+ sample conv st1 st2 st3 st4 st5 st6 st7 st8 st9 t1 t2 t3 t4 t5 t6 t7 t8
+ dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done core_clk vdd 0 sar_sequencer_cosim

xcore vinp vinn vref clk sample conv st1 st2 st3 st4 st5 st6 st7 st8 st9
+ t1 t2 t3 t4 t5 t6 t7 t8 bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 vdd 0 sar9_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save done sample vin_p vin_n dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ xcore.top_p xcore.top_n
tran 100n 740u
linearize done sample vin_p vin_n dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ xcore.top_p xcore.top_n
let top_p = xcore.top_p
let top_n = xcore.top_n
wrdata input_common_mode.txt done sample vin_p vin_n
+ dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 top_p top_n
.endc
.end
