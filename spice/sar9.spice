* SAR9 converter: gate-level sequencer and analog core

.subckt sar9 vinp vinn vref clk rst_n pd
+ dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done vdd vss

xsequencer clk rst_n pd bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0
+ seq_sample seq_conv seq_st1 seq_st2 seq_st3 seq_st4 seq_st5 seq_st6 seq_st7 seq_st8 seq_st9
+ seq_t1 seq_t2 seq_t3 seq_t4 seq_t5 seq_t6 seq_t7 seq_t8
+ dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done core_clk vdd vss sar_sequencer_gates

* The core's clock buffer takes the gated clock, so the core is still in power-down.
xcore vinp vinn vref core_clk seq_sample seq_conv
+ seq_st1 seq_st2 seq_st3 seq_st4 seq_st5 seq_st6 seq_st7 seq_st8 seq_st9
+ seq_t1 seq_t2 seq_t3 seq_t4 seq_t5 seq_t6 seq_t7 seq_t8
+ bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 vdd vss sar9_core

.ends sar9
