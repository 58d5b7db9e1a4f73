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

* The comparator's kick lifts both top plates by about 10 mV over its integration of tens of
* ns, while the 128-unit group's bottom plate settles with about 2 ns. The bottom plates hold
* still and, with the vref and ground paths matched, the kick stays common mode whatever the
* switch state, so each mux drives its whole group.

* p-side muxes, group k has 2^(8-k) units
xmux_p1 sample_d sel_p1 bus_p vref bp1 vdd vss ssi_mux4
xmux_p2 sample_d sel_p2 bus_p vref bp2 vdd vss ssi_mux4
xmux_p3 sample_d sel_p3 bus_p vref bp3 vdd vss ssi_mux4
xmux_p4 sample_d sel_p4 bus_p vref bp4 vdd vss ssi_mux4
xmux_p5 sample_d sel_p5 bus_p vref bp5 vdd vss ssi_mux4
xmux_p6 sample_d sel_p6 bus_p vref bp6 vdd vss ssi_mux4
xmux_p7 sample_d sel_p7 bus_p vref bp7 vdd vss ssi_mux4
xmux_p8 sample_d sel_p8 bus_p vref bp8 vdd vss ssi_mux4
xmux_pf sample_d vss bus_p vref bpf vdd vss ssi_mux4

* n-side muxes
xmux_n1 sample_d sel_n1 bus_n vref bn1 vdd vss ssi_mux4
xmux_n2 sample_d sel_n2 bus_n vref bn2 vdd vss ssi_mux4
xmux_n3 sample_d sel_n3 bus_n vref bn3 vdd vss ssi_mux4
xmux_n4 sample_d sel_n4 bus_n vref bn4 vdd vss ssi_mux4
xmux_n5 sample_d sel_n5 bus_n vref bn5 vdd vss ssi_mux4
xmux_n6 sample_d sel_n6 bus_n vref bn6 vdd vss ssi_mux4
xmux_n7 sample_d sel_n7 bus_n vref bn7 vdd vss ssi_mux4
xmux_n8 sample_d sel_n8 bus_n vref bn8 vdd vss ssi_mux4
xmux_nf sample_d vss bus_n vref bnf vdd vss ssi_mux4
.ends sar_switches
