* SAR9 analog core: input buffers, sampling network, DAC, comparator, register and switches

.subckt sar9_core vinp vinn vref clk seq_sample seq_conv
+ seq_st1 seq_st2 seq_st3 seq_st4 seq_st5 seq_st6 seq_st7 seq_st8 seq_st9
+ seq_t1 seq_t2 seq_t3 seq_t4 seq_t5 seq_t6 seq_t7 seq_t8
+ bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 vdd vss

* Wire loads are estimated at 0.1 fF per um of routing, with the lengths of a floorplan sketch
* that puts the drawn DAC array below a row of muxes and logic. The drawn array, comparator,
* sampler and T-switches are extracted with their own wiring. Every run estimated here lies
* between blocks, so all of them stay until the core is assembled.
.param wire_c_per_um = 0.1f

* sequencer lines enter through kit buffers
xbuf_clk clk vss vss vdd vdd clk_core sky130_fd_sc_hd__clkbuf_2
xbuf_sample seq_sample vss vss vdd vdd sample sky130_fd_sc_hd__buf_2
xbuf_conv seq_conv vss vss vdd vdd conv sky130_fd_sc_hd__buf_2
xbuf_st1 seq_st1 vss vss vdd vdd st1 sky130_fd_sc_hd__buf_2
xbuf_st2 seq_st2 vss vss vdd vdd st2 sky130_fd_sc_hd__buf_2
xbuf_st3 seq_st3 vss vss vdd vdd st3 sky130_fd_sc_hd__buf_2
xbuf_st4 seq_st4 vss vss vdd vdd st4 sky130_fd_sc_hd__buf_2
xbuf_st5 seq_st5 vss vss vdd vdd st5 sky130_fd_sc_hd__buf_2
xbuf_st6 seq_st6 vss vss vdd vdd st6 sky130_fd_sc_hd__buf_2
xbuf_st7 seq_st7 vss vss vdd vdd st7 sky130_fd_sc_hd__buf_2
xbuf_st8 seq_st8 vss vss vdd vdd st8 sky130_fd_sc_hd__buf_2
xbuf_st9 seq_st9 vss vss vdd vdd st9 sky130_fd_sc_hd__buf_2
xbuf_t1 seq_t1 vss vss vdd vdd t1 sky130_fd_sc_hd__buf_2
xbuf_t2 seq_t2 vss vss vdd vdd t2 sky130_fd_sc_hd__buf_2
xbuf_t3 seq_t3 vss vss vdd vdd t3 sky130_fd_sc_hd__buf_2
xbuf_t4 seq_t4 vss vss vdd vdd t4 sky130_fd_sc_hd__buf_2
xbuf_t5 seq_t5 vss vss vdd vdd t5 sky130_fd_sc_hd__buf_2
xbuf_t6 seq_t6 vss vss vdd vdd t6 sky130_fd_sc_hd__buf_2
xbuf_t7 seq_t7 vss vss vdd vdd t7 sky130_fd_sc_hd__buf_2
xbuf_t8 seq_t8 vss vss vdd vdd t8 sky130_fd_sc_hd__buf_2

* sampling network
xtswitch_p vinp bus_p sample_d vdd vss tswitch
xtswitch_n vinn bus_n sample_d vdd vss tswitch
xsampler sample clk_core sample_d top_p top_n vdd vss sampler

* DAC, 256 units a side
xdac top_p bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bpf top_n bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bnf dac_array

* decision 1 when top_n is above top_p, which means vinp > vinn
xcomparator top_n top_p comp_clk dec dec_b vdd vss comparator

* register, latch k drives bit 9-k
xregister clk_core conv st1 st2 st3 st4 st5 st6 st7 st8 st9 dec comp_clk
+ bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 vdd vss sar_register

xswitches sample_d t1 t2 t3 t4 t5 t6 t7 t8
+ bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 bus_p bus_n vref
+ bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bpf bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bnf vdd vss sar_switches

* wire loads: top plates from the array's edge to the comparator and sampler
cw_top_p top_p vss {100*wire_c_per_um}
cw_top_n top_n vss {100*wire_c_per_um}

* wire loads: sample buses, and bottom plates from the mux row to the array's edge
cw_bus_p bus_p vss {300*wire_c_per_um}
cw_bus_n bus_n vss {300*wire_c_per_um}
cw_bp1 bp1 vss {100*wire_c_per_um}
cw_bp2 bp2 vss {100*wire_c_per_um}
cw_bp3 bp3 vss {100*wire_c_per_um}
cw_bp4 bp4 vss {100*wire_c_per_um}
cw_bp5 bp5 vss {100*wire_c_per_um}
cw_bp6 bp6 vss {100*wire_c_per_um}
cw_bp7 bp7 vss {100*wire_c_per_um}
cw_bp8 bp8 vss {100*wire_c_per_um}
cw_bpf bpf vss {100*wire_c_per_um}
cw_bn1 bn1 vss {100*wire_c_per_um}
cw_bn2 bn2 vss {100*wire_c_per_um}
cw_bn3 bn3 vss {100*wire_c_per_um}
cw_bn4 bn4 vss {100*wire_c_per_um}
cw_bn5 bn5 vss {100*wire_c_per_um}
cw_bn6 bn6 vss {100*wire_c_per_um}
cw_bn7 bn7 vss {100*wire_c_per_um}
cw_bn8 bn8 vss {100*wire_c_per_um}
cw_bnf bnf vss {100*wire_c_per_um}

* wire loads: clock, selects and the decision line across the logic row
cw_clk clk_core vss {400*wire_c_per_um}
cw_comp_clk comp_clk vss {100*wire_c_per_um}
cw_dec dec vss {300*wire_c_per_um}
cw_sample sample vss {200*wire_c_per_um}
cw_sample_d sample_d vss {400*wire_c_per_um}
cw_conv conv vss {100*wire_c_per_um}
cw_st1 st1 vss {200*wire_c_per_um}
cw_st2 st2 vss {200*wire_c_per_um}
cw_st3 st3 vss {200*wire_c_per_um}
cw_st4 st4 vss {200*wire_c_per_um}
cw_st5 st5 vss {200*wire_c_per_um}
cw_st6 st6 vss {200*wire_c_per_um}
cw_st7 st7 vss {200*wire_c_per_um}
cw_st8 st8 vss {200*wire_c_per_um}
cw_st9 st9 vss {200*wire_c_per_um}
cw_t1 t1 vss {200*wire_c_per_um}
cw_t2 t2 vss {200*wire_c_per_um}
cw_t3 t3 vss {200*wire_c_per_um}
cw_t4 t4 vss {200*wire_c_per_um}
cw_t5 t5 vss {200*wire_c_per_um}
cw_t6 t6 vss {200*wire_c_per_um}
cw_t7 t7 vss {200*wire_c_per_um}
cw_t8 t8 vss {200*wire_c_per_um}

.ends sar9_core
