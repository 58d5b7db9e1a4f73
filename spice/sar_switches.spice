* SAR9 switch control and bottom-plate muxes

.subckt sar_switches sample_d t1 t2 t3 t4 t5 t6 t7 t8
+ q1 q2 q3 q4 q5 q6 q7 q8 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 bus_p bus_n vref
+ bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bpf bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bnf vdd vss

* n-side selects, t_k & q_k
xsel_n1 qb1 t1 sel_n1 vdd vss ssi
xsel_n2 qb2 t2 sel_n2 vdd vss ssi
xsel_n3 qb3 t3 sel_n3 vdd vss ssi
xsel_n4 qb4 t4 sel_n4 vdd vss ssi
xsel_n5 qb5 t5 sel_n5 vdd vss ssi
xsel_n6 qb6 t6 sel_n6 vdd vss ssi
xsel_n7 qb7 t7 sel_n7 vdd vss ssi
xsel_n8 qb8 t8 sel_n8 vdd vss ssi

* p-side selects, t_k & qb_k
xsel_p1 q1 t1 sel_p1 vdd vss ssi
xsel_p2 q2 t2 sel_p2 vdd vss ssi
xsel_p3 q3 t3 sel_p3 vdd vss ssi
xsel_p4 q4 t4 sel_p4 vdd vss ssi
xsel_p5 q5 t5 sel_p5 vdd vss ssi
xsel_p6 q6 t6 sel_p6 vdd vss ssi
xsel_p7 q7 t7 sel_p7 vdd vss ssi
xsel_p8 q8 t8 sel_p8 vdd vss ssi

* The comparator's turn-on kicks both top plates. Every group's bottom-plate switches hold it with
* the same time constant, and the vref and ground paths are matched, so the kick stays common mode
* whatever the switch state. The mux's own switches drive 8 units, and larger groups add
* bottom_switch slices on the mux's enables.

* p-side muxes, group k has 2^(8-k) units
xmux_p1 sample_d sel_p1 bus_p vref bp1 ref_on_p1 ref_off_p1 ground_on_p1 vdd vss ssi_mux4
xmux_p2 sample_d sel_p2 bus_p vref bp2 ref_on_p2 ref_off_p2 ground_on_p2 vdd vss ssi_mux4
xmux_p3 sample_d sel_p3 bus_p vref bp3 ref_on_p3 ref_off_p3 ground_on_p3 vdd vss ssi_mux4
xmux_p4 sample_d sel_p4 bus_p vref bp4 ref_on_p4 ref_off_p4 ground_on_p4 vdd vss ssi_mux4
xmux_p5 sample_d sel_p5 bus_p vref bp5 ref_on_p5 ref_off_p5 ground_on_p5 vdd vss ssi_mux4
xmux_p6 sample_d sel_p6 bus_p vref bp6 ref_on_p6 ref_off_p6 ground_on_p6 vdd vss ssi_mux4
xmux_p7 sample_d sel_p7 bus_p vref bp7 ref_on_p7 ref_off_p7 ground_on_p7 vdd vss ssi_mux4
xmux_p8 sample_d sel_p8 bus_p vref bp8 ref_on_p8 ref_off_p8 ground_on_p8 vdd vss ssi_mux4
xmux_pf sample_d vss bus_p vref bpf ref_on_pf ref_off_pf ground_on_pf vdd vss ssi_mux4

* n-side muxes
xmux_n1 sample_d sel_n1 bus_n vref bn1 ref_on_n1 ref_off_n1 ground_on_n1 vdd vss ssi_mux4
xmux_n2 sample_d sel_n2 bus_n vref bn2 ref_on_n2 ref_off_n2 ground_on_n2 vdd vss ssi_mux4
xmux_n3 sample_d sel_n3 bus_n vref bn3 ref_on_n3 ref_off_n3 ground_on_n3 vdd vss ssi_mux4
xmux_n4 sample_d sel_n4 bus_n vref bn4 ref_on_n4 ref_off_n4 ground_on_n4 vdd vss ssi_mux4
xmux_n5 sample_d sel_n5 bus_n vref bn5 ref_on_n5 ref_off_n5 ground_on_n5 vdd vss ssi_mux4
xmux_n6 sample_d sel_n6 bus_n vref bn6 ref_on_n6 ref_off_n6 ground_on_n6 vdd vss ssi_mux4
xmux_n7 sample_d sel_n7 bus_n vref bn7 ref_on_n7 ref_off_n7 ground_on_n7 vdd vss ssi_mux4
xmux_n8 sample_d sel_n8 bus_n vref bn8 ref_on_n8 ref_off_n8 ground_on_n8 vdd vss ssi_mux4
xmux_nf sample_d vss bus_n vref bnf ref_on_nf ref_off_nf ground_on_nf vdd vss ssi_mux4

* p-side slices, one for every 8 units beyond the mux's own
xslice_p1_1 ref_on_p1 ref_off_p1 ground_on_p1 vref bp1 vdd vss bottom_switch
xslice_p1_2 ref_on_p1 ref_off_p1 ground_on_p1 vref bp1 vdd vss bottom_switch
xslice_p1_3 ref_on_p1 ref_off_p1 ground_on_p1 vref bp1 vdd vss bottom_switch
xslice_p1_4 ref_on_p1 ref_off_p1 ground_on_p1 vref bp1 vdd vss bottom_switch
xslice_p1_5 ref_on_p1 ref_off_p1 ground_on_p1 vref bp1 vdd vss bottom_switch
xslice_p1_6 ref_on_p1 ref_off_p1 ground_on_p1 vref bp1 vdd vss bottom_switch
xslice_p1_7 ref_on_p1 ref_off_p1 ground_on_p1 vref bp1 vdd vss bottom_switch
xslice_p1_8 ref_on_p1 ref_off_p1 ground_on_p1 vref bp1 vdd vss bottom_switch
xslice_p1_9 ref_on_p1 ref_off_p1 ground_on_p1 vref bp1 vdd vss bottom_switch
xslice_p1_10 ref_on_p1 ref_off_p1 ground_on_p1 vref bp1 vdd vss bottom_switch
xslice_p1_11 ref_on_p1 ref_off_p1 ground_on_p1 vref bp1 vdd vss bottom_switch
xslice_p1_12 ref_on_p1 ref_off_p1 ground_on_p1 vref bp1 vdd vss bottom_switch
xslice_p1_13 ref_on_p1 ref_off_p1 ground_on_p1 vref bp1 vdd vss bottom_switch
xslice_p1_14 ref_on_p1 ref_off_p1 ground_on_p1 vref bp1 vdd vss bottom_switch
xslice_p1_15 ref_on_p1 ref_off_p1 ground_on_p1 vref bp1 vdd vss bottom_switch
xslice_p2_1 ref_on_p2 ref_off_p2 ground_on_p2 vref bp2 vdd vss bottom_switch
xslice_p2_2 ref_on_p2 ref_off_p2 ground_on_p2 vref bp2 vdd vss bottom_switch
xslice_p2_3 ref_on_p2 ref_off_p2 ground_on_p2 vref bp2 vdd vss bottom_switch
xslice_p2_4 ref_on_p2 ref_off_p2 ground_on_p2 vref bp2 vdd vss bottom_switch
xslice_p2_5 ref_on_p2 ref_off_p2 ground_on_p2 vref bp2 vdd vss bottom_switch
xslice_p2_6 ref_on_p2 ref_off_p2 ground_on_p2 vref bp2 vdd vss bottom_switch
xslice_p2_7 ref_on_p2 ref_off_p2 ground_on_p2 vref bp2 vdd vss bottom_switch
xslice_p3_1 ref_on_p3 ref_off_p3 ground_on_p3 vref bp3 vdd vss bottom_switch
xslice_p3_2 ref_on_p3 ref_off_p3 ground_on_p3 vref bp3 vdd vss bottom_switch
xslice_p3_3 ref_on_p3 ref_off_p3 ground_on_p3 vref bp3 vdd vss bottom_switch
xslice_p4_1 ref_on_p4 ref_off_p4 ground_on_p4 vref bp4 vdd vss bottom_switch

* n-side slices, one for every 8 units beyond the mux's own
xslice_n1_1 ref_on_n1 ref_off_n1 ground_on_n1 vref bn1 vdd vss bottom_switch
xslice_n1_2 ref_on_n1 ref_off_n1 ground_on_n1 vref bn1 vdd vss bottom_switch
xslice_n1_3 ref_on_n1 ref_off_n1 ground_on_n1 vref bn1 vdd vss bottom_switch
xslice_n1_4 ref_on_n1 ref_off_n1 ground_on_n1 vref bn1 vdd vss bottom_switch
xslice_n1_5 ref_on_n1 ref_off_n1 ground_on_n1 vref bn1 vdd vss bottom_switch
xslice_n1_6 ref_on_n1 ref_off_n1 ground_on_n1 vref bn1 vdd vss bottom_switch
xslice_n1_7 ref_on_n1 ref_off_n1 ground_on_n1 vref bn1 vdd vss bottom_switch
xslice_n1_8 ref_on_n1 ref_off_n1 ground_on_n1 vref bn1 vdd vss bottom_switch
xslice_n1_9 ref_on_n1 ref_off_n1 ground_on_n1 vref bn1 vdd vss bottom_switch
xslice_n1_10 ref_on_n1 ref_off_n1 ground_on_n1 vref bn1 vdd vss bottom_switch
xslice_n1_11 ref_on_n1 ref_off_n1 ground_on_n1 vref bn1 vdd vss bottom_switch
xslice_n1_12 ref_on_n1 ref_off_n1 ground_on_n1 vref bn1 vdd vss bottom_switch
xslice_n1_13 ref_on_n1 ref_off_n1 ground_on_n1 vref bn1 vdd vss bottom_switch
xslice_n1_14 ref_on_n1 ref_off_n1 ground_on_n1 vref bn1 vdd vss bottom_switch
xslice_n1_15 ref_on_n1 ref_off_n1 ground_on_n1 vref bn1 vdd vss bottom_switch
xslice_n2_1 ref_on_n2 ref_off_n2 ground_on_n2 vref bn2 vdd vss bottom_switch
xslice_n2_2 ref_on_n2 ref_off_n2 ground_on_n2 vref bn2 vdd vss bottom_switch
xslice_n2_3 ref_on_n2 ref_off_n2 ground_on_n2 vref bn2 vdd vss bottom_switch
xslice_n2_4 ref_on_n2 ref_off_n2 ground_on_n2 vref bn2 vdd vss bottom_switch
xslice_n2_5 ref_on_n2 ref_off_n2 ground_on_n2 vref bn2 vdd vss bottom_switch
xslice_n2_6 ref_on_n2 ref_off_n2 ground_on_n2 vref bn2 vdd vss bottom_switch
xslice_n2_7 ref_on_n2 ref_off_n2 ground_on_n2 vref bn2 vdd vss bottom_switch
xslice_n3_1 ref_on_n3 ref_off_n3 ground_on_n3 vref bn3 vdd vss bottom_switch
xslice_n3_2 ref_on_n3 ref_off_n3 ground_on_n3 vref bn3 vdd vss bottom_switch
xslice_n3_3 ref_on_n3 ref_off_n3 ground_on_n3 vref bn3 vdd vss bottom_switch
xslice_n4_1 ref_on_n4 ref_off_n4 ground_on_n4 vref bn4 vdd vss bottom_switch
.ends sar_switches
