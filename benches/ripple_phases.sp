* SAR9 ripple_phases: four mid-scale codes clean, then under ripple with edges on decisions 1 and 8
* At the default reltol of 1e-3 the solver error rivals the last residue of 2 mV.
.option reltol=1e-4
.include $ROOT/spice/sar9_core.spice
.include $ROOT/spice/sar_register.spice
.include $ROOT/spice/sar_switches.spice
.include $ROOT/spice/sequencer_cosim.spice
.model sar_sequencer_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_sequencer.vvp"]

* Supply centred as in the ripple bench. Each window of four conversions has its own square
* ripple and 50 mV offset, 411 periods long, so that it ends before the next window starts.
.param centre = {min(max(vdd, 1.67), 1.93)}
vsupply vdd window_1 {centre}
* window 1: decision 1 on a rising edge
voffset_1 window_1 square_1 pwl(0 0 425.437u 0 425.439u -0.05 824.466u -0.05 824.468u 0)
vsquare_1 square_1 window_2 pulse(0 0.1 425.437u 2n 2n 483.437n 970.874n 411)
* window 2: decision 1 on a falling edge
voffset_2 window_2 square_2 pwl(0 0 825.437u 0 825.439u 0.05 1224.466u 0.05 1224.468u 0)
vsquare_2 square_2 window_3 pulse(0 -0.1 825.437u 2n 2n 483.437n 970.874n 411)
* window 3: decision 8 on a falling edge
voffset_3 window_3 square_3 pwl(0 0 1225.049u 0 1225.051u -0.05 1624.078u -0.05 1624.080u 0)
vsquare_3 square_3 window_4 pulse(0 0.1 1225.049u 2n 2n 483.437n 970.874n 411)
* window 4: decision 8 on a rising edge
voffset_4 window_4 square_4 pwl(0 0 1625.049u 0 1625.051u 0.05 2024.078u 0.05 2024.080u 0)
vsquare_4 square_4 0 pulse(0 -0.1 1625.049u 2n 2n 483.437n 970.874n 411)

* reference
vreference vref_source 0 {vref}
rreference vref_source vref 10
creference vref 0 100n

* clock rises at 5 us + n 10 us, rst_n is released at 13 us
vclock clock_source 0 pulse(0 {vdd} 5u 2n 2n 4.998u 10u)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 13u 0 13.002u {vdd})
rreset reset_source rst_n 50
vpd pd 0 0

* Conversion n samples from 25 + 100n us and each input steps 50 us later, in the hold.
* Codes 254 to 257, clean and then in each of the four windows.
vin_p vin_p 0 pwl(0 0.596484375
+ 75u 0.596484375 75.1u 0.598828125 175u 0.598828125 175.1u 0.601171875
+ 275u 0.601171875 275.1u 0.603515625 375u 0.603515625 375.1u 0.596484375
+ 475u 0.596484375 475.1u 0.598828125 575u 0.598828125 575.1u 0.601171875
+ 675u 0.601171875 675.1u 0.603515625 775u 0.603515625 775.1u 0.596484375
+ 875u 0.596484375 875.1u 0.598828125 975u 0.598828125 975.1u 0.601171875
+ 1075u 0.601171875 1075.1u 0.603515625 1175u 0.603515625 1175.1u 0.596484375
+ 1275u 0.596484375 1275.1u 0.598828125 1375u 0.598828125 1375.1u 0.601171875
+ 1475u 0.601171875 1475.1u 0.603515625 1575u 0.603515625 1575.1u 0.596484375
+ 1675u 0.596484375 1675.1u 0.598828125 1775u 0.598828125 1775.1u 0.601171875
+ 1875u 0.601171875 1875.1u 0.603515625)
vin_n vin_n 0 pwl(0 0.603515625
+ 75u 0.603515625 75.1u 0.601171875 175u 0.601171875 175.1u 0.598828125
+ 275u 0.598828125 275.1u 0.596484375 375u 0.596484375 375.1u 0.603515625
+ 475u 0.603515625 475.1u 0.601171875 575u 0.601171875 575.1u 0.598828125
+ 675u 0.598828125 675.1u 0.596484375 775u 0.596484375 775.1u 0.603515625
+ 875u 0.603515625 875.1u 0.601171875 975u 0.601171875 975.1u 0.598828125
+ 1075u 0.598828125 1075.1u 0.596484375 1175u 0.596484375 1175.1u 0.603515625
+ 1275u 0.603515625 1275.1u 0.601171875 1375u 0.601171875 1375.1u 0.598828125
+ 1475u 0.598828125 1475.1u 0.596484375 1575u 0.596484375 1575.1u 0.603515625
+ 1675u 0.603515625 1675.1u 0.601171875 1775u 0.601171875 1775.1u 0.598828125
+ 1875u 0.598828125 1875.1u 0.596484375)
rin_p vin_p vinp 1k
rin_n vin_n vinn 1k

xsequencer clk rst_n pd bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0
+ sample conv st1 st2 st3 st4 st5 st6 st7 st8 st9 t1 t2 t3 t4 t5 t6 t7 t8
+ dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done core_clk vdd 0 sar_sequencer_cosim

xcore vinp vinn vref clk sample conv st1 st2 st3 st4 st5 st6 st7 st8 st9
+ t1 t2 t3 t4 t5 t6 t7 t8 bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 vdd 0 sar9_core

.control
set num_threads=1
* ngspice cuts trtol from 7 to 1 for the whole circuit once an XSPICE device is present.
* Setting it back with xtrtol=7 saves a third to a half of the run time, but it changed
* clean mid-scale codes and a kick (design notes, "Conversion run time"), so trtol stays 1.
set wr_singlescale
set wr_vecnames
save done sample vin_p vin_n dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
* The step may grow to 1 us in the holds. The linearize grid stays at 100 ns.
tran 100n 2040u 0 1u
linearize done sample vin_p vin_n dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
wrdata ripple_phases.txt done sample vin_p vin_n dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
.endc
.end
