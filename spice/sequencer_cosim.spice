* SAR9 sequencer RTL in Icarus through d_cosim

* Each deck defines the model sar_sequencer_vvp, because $ROOT is not replaced in included files.
* The bridges take their levels from the vdd parameter and refer to node 0, so vss must be ground.
* The bridges put every output 1 ns or more after its clock edge, core_clk as well, where it
* would race the st lines into the SSI enables. Converter decks therefore drive the core's clock
* buffer from clk, which the sequencer's lines follow as they follow the gated clock at gate
* level. In power-down that changes only the core's power, which the gate-level benches take.
.subckt sar_sequencer_cosim clk rst_n pd q8 q7 q6 q5 q4 q3 q2 q1 q0 sample conv st1 st2 st3 st4 st5
+ st6 st7 st8 st9 t1 t2 t3 t4 t5 t6 t7 t8 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ done core_clk vdd vss

* Inputs
ainputs [clk rst_n pd q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [clk_d rst_n_d pd_d q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}

* Sequencer
asequencer [clk_d rst_n_d pd_d q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d]
+ [sample_d conv_d st9_d st8_d st7_d st6_d st5_d st4_d st3_d st2_d st1_d
+ t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d
+ dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d done_d core_clk_d] sar_sequencer_vvp

* Outputs
aoutputs [sample_d conv_d st1_d st2_d st3_d st4_d st5_d st6_d st7_d st8_d st9_d
+ t1_d t2_d t3_d t4_d t5_d t6_d t7_d t8_d
+ dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d done_d core_clk_d]
+ [sample conv st1 st2 st3 st4 st5 st6 st7 st8 st9 t1 t2 t3 t4 t5 t6 t7 t8
+ dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done core_clk] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

.ends sar_sequencer_cosim
