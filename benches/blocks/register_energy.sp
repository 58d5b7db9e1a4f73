SAR9 bit register energy per conversion, SSI register beside a register of kit latches
.option reltol=1e-4
.include $ROOT/spice/sar_register.spice

* Input lines as the core drives them: kit buffers and the core's wire estimates.
* Each register has its own set on its own supply, so the charge that it draws through its
* inputs is counted. The SSI enables take their charge from st_k and conv, which are their
* soft supplies, not from the register's vdd.
.subckt register_drivers clk conv_source st1_source st2_source st3_source st4_source st5_source
+ st6_source st7_source st8_source st9_source dec_source
+ clk_core conv st1 st2 st3 st4 st5 st6 st7 st8 st9 dec vdd
rconv conv_source conv_in 50
rst1 st1_source st1_in 50
rst2 st2_source st2_in 50
rst3 st3_source st3_in 50
rst4 st4_source st4_in 50
rst5 st5_source st5_in 50
rst6 st6_source st6_in 50
rst7 st7_source st7_in 50
rst8 st8_source st8_in 50
rst9 st9_source st9_in 50
rdec dec_source dec_in 50
xbuf_clk clk 0 0 vdd vdd clk_core sky130_fd_sc_hd__clkbuf_2
xbuf_conv conv_in 0 0 vdd vdd conv sky130_fd_sc_hd__buf_2
xbuf_st1 st1_in 0 0 vdd vdd st1 sky130_fd_sc_hd__buf_2
xbuf_st2 st2_in 0 0 vdd vdd st2 sky130_fd_sc_hd__buf_2
xbuf_st3 st3_in 0 0 vdd vdd st3 sky130_fd_sc_hd__buf_2
xbuf_st4 st4_in 0 0 vdd vdd st4 sky130_fd_sc_hd__buf_2
xbuf_st5 st5_in 0 0 vdd vdd st5 sky130_fd_sc_hd__buf_2
xbuf_st6 st6_in 0 0 vdd vdd st6 sky130_fd_sc_hd__buf_2
xbuf_st7 st7_in 0 0 vdd vdd st7 sky130_fd_sc_hd__buf_2
xbuf_st8 st8_in 0 0 vdd vdd st8 sky130_fd_sc_hd__buf_2
xbuf_st9 st9_in 0 0 vdd vdd st9 sky130_fd_sc_hd__buf_2
xbuf_dec dec_in 0 0 vdd vdd dec sky130_fd_sc_hd__buf_2
cw_clk clk_core 0 40f
cw_conv conv 0 10f
cw_st1 st1 0 20f
cw_st2 st2 0 20f
cw_st3 st3 0 20f
cw_st4 st4 0 20f
cw_st5 st5 0 20f
cw_st6 st6 0 20f
cw_st7 st7 0 20f
cw_st8 st8 0 20f
cw_st9 st9 0 20f
cw_dec dec 0 30f
.ends

* Next stages of either register: the comparator's clock input, and on each bit the
* switch-control SSI and the sequencer's dout flop
.subckt register_loads comp_clk q1 q2 q3 q4 q5 q6 q7 q8 q9 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 vload
cw_comp_clk comp_clk 0 10f
xcomparator top_n top_p comp_clk outp outn vload 0 comparator
rtop_p top_hold top_p 1k
rtop_n top_hold top_n 1k
vtop top_hold 0 0.3
xsel_p1 q1 0 sel_p1 vload 0 ssi
xsel_p2 q2 0 sel_p2 vload 0 ssi
xsel_p3 q3 0 sel_p3 vload 0 ssi
xsel_p4 q4 0 sel_p4 vload 0 ssi
xsel_p5 q5 0 sel_p5 vload 0 ssi
xsel_p6 q6 0 sel_p6 vload 0 ssi
xsel_p7 q7 0 sel_p7 vload 0 ssi
xsel_p8 q8 0 sel_p8 vload 0 ssi
xsel_n1 qb1 0 sel_n1 vload 0 ssi
xsel_n2 qb2 0 sel_n2 vload 0 ssi
xsel_n3 qb3 0 sel_n3 vload 0 ssi
xsel_n4 qb4 0 sel_n4 vload 0 ssi
xsel_n5 qb5 0 sel_n5 vload 0 ssi
xsel_n6 qb6 0 sel_n6 vload 0 ssi
xsel_n7 qb7 0 sel_n7 vload 0 ssi
xsel_n8 qb8 0 sel_n8 vload 0 ssi
xdout1 0 q1 vload 0 0 vload vload dout1 sky130_fd_sc_hd__dfrtp_1
xdout2 0 q2 vload 0 0 vload vload dout2 sky130_fd_sc_hd__dfrtp_1
xdout3 0 q3 vload 0 0 vload vload dout3 sky130_fd_sc_hd__dfrtp_1
xdout4 0 q4 vload 0 0 vload vload dout4 sky130_fd_sc_hd__dfrtp_1
xdout5 0 q5 vload 0 0 vload vload dout5 sky130_fd_sc_hd__dfrtp_1
xdout6 0 q6 vload 0 0 vload vload dout6 sky130_fd_sc_hd__dfrtp_1
xdout7 0 q7 vload 0 0 vload vload dout7 sky130_fd_sc_hd__dfrtp_1
xdout8 0 q8 vload 0 0 vload vload dout8 sky130_fd_sc_hd__dfrtp_1
xdout9 0 q9 vload 0 0 vload vload dout9 sky130_fd_sc_hd__dfrtp_1
* wire of about 8 fF on each bit, as in the ssi_latch block bench
cw_q1 q1 0 8f
cw_q2 q2 0 8f
cw_q3 q3 0 8f
cw_q4 q4 0 8f
cw_q5 q5 0 8f
cw_q6 q6 0 8f
cw_q7 q7 0 8f
cw_q8 q8 0 8f
cw_q9 q9 0 8f
cw_qb1 qb1 0 8f
cw_qb2 qb2 0 8f
cw_qb3 qb3 0 8f
cw_qb4 qb4 0 8f
cw_qb5 qb5 0 8f
cw_qb6 qb6 0 8f
cw_qb7 qb7 0 8f
cw_qb8 qb8 0 8f
.ends

* Same register from kit cells: en_k = !clk & st_k from a NOR of clk and st_k inverted,
* a dlxtp_1 latch on each enable, and an inverter for each qb
.subckt kit_register clk conv st1 st2 st3 st4 st5 st6 st7 st8 st9 dec comp_clk
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 vdd
xconv_b conv 0 0 vdd vdd conv_b sky130_fd_sc_hd__inv_1
xcomp_clk clk conv_b 0 0 vdd vdd comp_clk sky130_fd_sc_hd__nor2_1
xst1_b st1 0 0 vdd vdd st1_b sky130_fd_sc_hd__inv_1
xst2_b st2 0 0 vdd vdd st2_b sky130_fd_sc_hd__inv_1
xst3_b st3 0 0 vdd vdd st3_b sky130_fd_sc_hd__inv_1
xst4_b st4 0 0 vdd vdd st4_b sky130_fd_sc_hd__inv_1
xst5_b st5 0 0 vdd vdd st5_b sky130_fd_sc_hd__inv_1
xst6_b st6 0 0 vdd vdd st6_b sky130_fd_sc_hd__inv_1
xst7_b st7 0 0 vdd vdd st7_b sky130_fd_sc_hd__inv_1
xst8_b st8 0 0 vdd vdd st8_b sky130_fd_sc_hd__inv_1
xst9_b st9 0 0 vdd vdd st9_b sky130_fd_sc_hd__inv_1
xen1 clk st1_b 0 0 vdd vdd en1 sky130_fd_sc_hd__nor2_1
xen2 clk st2_b 0 0 vdd vdd en2 sky130_fd_sc_hd__nor2_1
xen3 clk st3_b 0 0 vdd vdd en3 sky130_fd_sc_hd__nor2_1
xen4 clk st4_b 0 0 vdd vdd en4 sky130_fd_sc_hd__nor2_1
xen5 clk st5_b 0 0 vdd vdd en5 sky130_fd_sc_hd__nor2_1
xen6 clk st6_b 0 0 vdd vdd en6 sky130_fd_sc_hd__nor2_1
xen7 clk st7_b 0 0 vdd vdd en7 sky130_fd_sc_hd__nor2_1
xen8 clk st8_b 0 0 vdd vdd en8 sky130_fd_sc_hd__nor2_1
xen9 clk st9_b 0 0 vdd vdd en9 sky130_fd_sc_hd__nor2_1
xlatch1 dec en1 0 0 vdd vdd q1 sky130_fd_sc_hd__dlxtp_1
xlatch2 dec en2 0 0 vdd vdd q2 sky130_fd_sc_hd__dlxtp_1
xlatch3 dec en3 0 0 vdd vdd q3 sky130_fd_sc_hd__dlxtp_1
xlatch4 dec en4 0 0 vdd vdd q4 sky130_fd_sc_hd__dlxtp_1
xlatch5 dec en5 0 0 vdd vdd q5 sky130_fd_sc_hd__dlxtp_1
xlatch6 dec en6 0 0 vdd vdd q6 sky130_fd_sc_hd__dlxtp_1
xlatch7 dec en7 0 0 vdd vdd q7 sky130_fd_sc_hd__dlxtp_1
xlatch8 dec en8 0 0 vdd vdd q8 sky130_fd_sc_hd__dlxtp_1
xlatch9 dec en9 0 0 vdd vdd q9 sky130_fd_sc_hd__dlxtp_1
xqb1 q1 0 0 vdd vdd qb1 sky130_fd_sc_hd__inv_1
xqb2 q2 0 0 vdd vdd qb2 sky130_fd_sc_hd__inv_1
xqb3 q3 0 0 vdd vdd qb3 sky130_fd_sc_hd__inv_1
xqb4 q4 0 0 vdd vdd qb4 sky130_fd_sc_hd__inv_1
xqb5 q5 0 0 vdd vdd qb5 sky130_fd_sc_hd__inv_1
xqb6 q6 0 0 vdd vdd qb6 sky130_fd_sc_hd__inv_1
xqb7 q7 0 0 vdd vdd qb7 sky130_fd_sc_hd__inv_1
xqb8 q8 0 0 vdd vdd qb8 sky130_fd_sc_hd__inv_1
xqb9 q9 0 0 vdd vdd qb9 sky130_fd_sc_hd__inv_1
.ends

* Supplies
vssi vdd_ssi 0 {vdd}
vkit vdd_kit 0 {vdd}
vdrive_ssi vdd_drive_ssi 0 {vdd}
vdrive_kit vdd_drive_kit 0 {vdd}
vdrive_bare vdd_drive_bare 0 {vdd}
vload vload 0 {vdd}

* Clock rising at 5 us + 10 us j, so cycle j of conversion c starts at 5 us + 100 us c + 10 us j
.include $ROOT/benches/clock.sp

* Sequencer lines, 1 ns after the clock's mid-point as from the sequencer's flops
vconv conv_source 0 pulse(0 {vdd} 15.002u 2n 2n {90u - 2n} 100u)
vst1 st1_source 0 pulse(0 {vdd} 15.002u 2n 2n {10u - 2n} 100u)
vst2 st2_source 0 pulse(0 {vdd} 25.002u 2n 2n {10u - 2n} 100u)
vst3 st3_source 0 pulse(0 {vdd} 35.002u 2n 2n {10u - 2n} 100u)
vst4 st4_source 0 pulse(0 {vdd} 45.002u 2n 2n {10u - 2n} 100u)
vst5 st5_source 0 pulse(0 {vdd} 55.002u 2n 2n {10u - 2n} 100u)
vst6 st6_source 0 pulse(0 {vdd} 65.002u 2n 2n {10u - 2n} 100u)
vst7 st7_source 0 pulse(0 {vdd} 75.002u 2n 2n {10u - 2n} 100u)
vst8 st8_source 0 pulse(0 {vdd} 85.002u 2n 2n {10u - 2n} 100u)
vst9 st9_source 0 pulse(0 {vdd} 95.002u 2n 2n {10u - 2n} 100u)

* Decisions
* The line toggles at every decision, 25 ns after the clock falls, near the comparator's own
* decision time at tt. Nine decisions a conversion make each conversion the complement of the one
* before, so every latch changes state once a conversion. An open latch shows the previous
* decision until the new one arrives, as in the converter.
vdec dec_source 0 pwl(0 0 20.025u 0 20.027u {vdd} 30.025u {vdd} 30.027u 0 40.025u 0 40.027u {vdd}
+ 50.025u {vdd} 50.027u 0 60.025u 0 60.027u {vdd} 70.025u {vdd} 70.027u 0 80.025u 0 80.027u {vdd}
+ 90.025u {vdd} 90.027u 0 100.025u 0 100.027u {vdd}
+ 120.025u {vdd} 120.027u 0 130.025u 0 130.027u {vdd} 140.025u {vdd} 140.027u 0
+ 150.025u 0 150.027u {vdd} 160.025u {vdd} 160.027u 0 170.025u 0 170.027u {vdd}
+ 180.025u {vdd} 180.027u 0 190.025u 0 190.027u {vdd} 200.025u {vdd} 200.027u 0
+ 220.025u 0 220.027u {vdd} 230.025u {vdd} 230.027u 0 240.025u 0 240.027u {vdd}
+ 250.025u {vdd} 250.027u 0 260.025u 0 260.027u {vdd} 270.025u {vdd} 270.027u 0
+ 280.025u 0 280.027u {vdd} 290.025u {vdd} 290.027u 0 300.025u 0 300.027u {vdd})

* SSI register
xdrive_ssi clk conv_source st1_source st2_source st3_source st4_source st5_source st6_source
+ st7_source st8_source st9_source dec_source
+ clk_ssi conv_ssi st1_ssi st2_ssi st3_ssi st4_ssi st5_ssi st6_ssi st7_ssi st8_ssi st9_ssi dec_ssi
+ vdd_drive_ssi register_drivers
xssi clk_ssi conv_ssi st1_ssi st2_ssi st3_ssi st4_ssi st5_ssi st6_ssi st7_ssi st8_ssi st9_ssi
+ dec_ssi comp_clk_ssi
+ q1_ssi q2_ssi q3_ssi q4_ssi q5_ssi q6_ssi q7_ssi q8_ssi q9_ssi
+ qb1_ssi qb2_ssi qb3_ssi qb4_ssi qb5_ssi qb6_ssi qb7_ssi qb8_ssi qb9_ssi vdd_ssi 0 sar_register
xload_ssi comp_clk_ssi q1_ssi q2_ssi q3_ssi q4_ssi q5_ssi q6_ssi q7_ssi q8_ssi q9_ssi
+ qb1_ssi qb2_ssi qb3_ssi qb4_ssi qb5_ssi qb6_ssi qb7_ssi qb8_ssi vload register_loads

* Kit-latch register
xdrive_kit clk conv_source st1_source st2_source st3_source st4_source st5_source st6_source
+ st7_source st8_source st9_source dec_source
+ clk_kit conv_kit st1_kit st2_kit st3_kit st4_kit st5_kit st6_kit st7_kit st8_kit st9_kit dec_kit
+ vdd_drive_kit register_drivers
xkit clk_kit conv_kit st1_kit st2_kit st3_kit st4_kit st5_kit st6_kit st7_kit st8_kit st9_kit
+ dec_kit comp_clk_kit
+ q1_kit q2_kit q3_kit q4_kit q5_kit q6_kit q7_kit q8_kit q9_kit
+ qb1_kit qb2_kit qb3_kit qb4_kit qb5_kit qb6_kit qb7_kit qb8_kit qb9_kit vdd_kit kit_register
xload_kit comp_clk_kit q1_kit q2_kit q3_kit q4_kit q5_kit q6_kit q7_kit q8_kit q9_kit
+ qb1_kit qb2_kit qb3_kit qb4_kit qb5_kit qb6_kit qb7_kit qb8_kit vload register_loads

* Drivers alone, with their wires, for the buffers' own energy
xdrive_bare clk conv_source st1_source st2_source st3_source st4_source st5_source st6_source
+ st7_source st8_source st9_source dec_source
+ clk_bare conv_bare st1_bare st2_bare st3_bare st4_bare st5_bare st6_bare st7_bare st8_bare
+ st9_bare dec_bare vdd_drive_bare register_drivers

* Conversion 1 sets every latch, conversion 2 is the figure and conversion 3 repeats it.
* Each window runs from 2.5 us into cycle 0 to the same point of the next conversion.
.control
set num_threads=1
save vdd_ssi vssi#branch vkit#branch vdrive_ssi#branch vdrive_kit#branch vdrive_bare#branch
+ q1_ssi q2_ssi q3_ssi q4_ssi q5_ssi q6_ssi q7_ssi q8_ssi q9_ssi
+ qb1_ssi qb2_ssi qb3_ssi qb4_ssi qb5_ssi qb6_ssi qb7_ssi qb8_ssi qb9_ssi
+ q1_kit q2_kit q3_kit q4_kit q5_kit q6_kit q7_kit q8_kit q9_kit
+ qb1_kit qb2_kit qb3_kit qb4_kit qb5_kit qb6_kit qb7_kit qb8_kit qb9_kit
tran 10n 310u

meas tran supply find v(vdd_ssi) at=1u
let high = 0.9 * supply
let low = 0.1 * supply

* Stored bits after conversions 2 and 3: latch k holds 1 for even k, then for odd k
let errors = 0
foreach side ssi kit
  foreach k 1 2 3 4 5 6 7 8 9
    foreach at 206u 306u
      let q_now = -1
      let qb_now = -1
      meas tran q_now find v(q{$k}_$side) at=$at
      meas tran qb_now find v(qb{$k}_$side) at=$at
      let wanted = 1 - ($k - 2 * floor($k / 2))
      if $at eq 306u
        let wanted = 1 - wanted
      end
      if wanted eq 1
        if q_now lt high or qb_now gt low or qb_now lt 0
          let errors = errors + 1
        end
      else
        if q_now gt low or q_now lt 0 or qb_now lt high
          let errors = errors + 1
        end
      end
    end
  end
end
if errors gt 0
  echo "error: $&errors stored bits wrong"
  quit 1
end

* Charge from each supply over each window, all negative where a source delivers
foreach window 2 3
  let from = 7.5e-6 + 100e-6 * ($window - 1)
  let to = from + 100e-6
  foreach source ssi kit drive_ssi drive_kit drive_bare
    let charge_$source = 1
    meas tran charge_$source integ i(v$source) from=$&from to=$&to
    if charge_$source ge 0
      echo "error: no charge from v$source in conversion $window"
      quit 1
    end
  end
  let ssi_supply_$window = -1e15 * supply * charge_ssi
  let ssi_inputs_$window = -1e15 * supply * (charge_drive_ssi - charge_drive_bare)
  let kit_supply_$window = -1e15 * supply * charge_kit
  let kit_inputs_$window = -1e15 * supply * (charge_drive_kit - charge_drive_bare)
end

* Figures
let register_supply_fj = ssi_supply_2
let register_inputs_fj = ssi_inputs_2
let register_energy_fj = ssi_supply_2 + ssi_inputs_2
let register_energy_repeat_fj = ssi_supply_3 + ssi_inputs_3
let kit_latch_supply_fj = kit_supply_2
let kit_latch_inputs_fj = kit_inputs_2
let kit_latch_energy_fj = kit_supply_2 + kit_inputs_2
let kit_latch_energy_repeat_fj = kit_supply_3 + kit_inputs_3
echo "register_supply_fj = $&register_supply_fj"
echo "register_inputs_fj = $&register_inputs_fj"
echo "register_energy_fj = $&register_energy_fj"
echo "register_energy_repeat_fj = $&register_energy_repeat_fj"
echo "kit_latch_supply_fj = $&kit_latch_supply_fj"
echo "kit_latch_inputs_fj = $&kit_latch_inputs_fj"
echo "kit_latch_energy_fj = $&kit_latch_energy_fj"
echo "kit_latch_energy_repeat_fj = $&kit_latch_energy_repeat_fj"
.endc

.end
