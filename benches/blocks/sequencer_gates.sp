SAR9 sequencer gate netlist at transistor level, outputs into kit buffers

.include $ROOT/build/synth/sar_sequencer.spice

* Supplies
* The sequencer has its own source, so its current leaves out the stimulus and the loads.
vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

* Clock, reset and register bits
.include $ROOT/benches/clock.sp

* rst_n is released at 23.7 us and pulsed low again for 1 us in cycle 2 of the third conversion.
vreset reset_source 0 pwl(0 0 23.7u 0 23.702u {vdd} 262.3u {vdd} 262.302u 0 263.3u 0 263.302u {vdd})
rreset reset_source rst_n 50
vpd pd 0 0

* q is 0x1a5 up to 180 us, 0x05a up to 280 us, then 0x1a5 again
vq8 q8 0 pulse({vdd} 0 180u 2n 2n {100u - 2n} 200u)
vq7 q7 0 pulse({vdd} 0 180u 2n 2n {100u - 2n} 200u)
vq6 q6 0 pulse(0 {vdd} 180u 2n 2n {100u - 2n} 200u)
vq5 q5 0 pulse({vdd} 0 180u 2n 2n {100u - 2n} 200u)
vq4 q4 0 pulse(0 {vdd} 180u 2n 2n {100u - 2n} 200u)
vq3 q3 0 pulse(0 {vdd} 180u 2n 2n {100u - 2n} 200u)
vq2 q2 0 pulse({vdd} 0 180u 2n 2n {100u - 2n} 200u)
vq1 q1 0 pulse(0 {vdd} 180u 2n 2n {100u - 2n} 200u)
vq0 q0 0 pulse({vdd} 0 180u 2n 2n {100u - 2n} 200u)

* Sequencer
xsequencer clk rst_n pd q8 q7 q6 q5 q4 q3 q2 q1 q0 sample conv st1 st2 st3 st4 st5 st6 st7 st8 st9
+ t1 t2 t3 t4 t5 t6 t7 t8 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done core_clk vdd_logic 0
+ sar_sequencer_gates

* Output loads
xload_sample sample 0 0 vdd vdd load_sample sky130_fd_sc_hd__buf_2
xload_conv conv 0 0 vdd vdd load_conv sky130_fd_sc_hd__buf_2
xload_st1 st1 0 0 vdd vdd load_st1 sky130_fd_sc_hd__buf_2
xload_st2 st2 0 0 vdd vdd load_st2 sky130_fd_sc_hd__buf_2
xload_st3 st3 0 0 vdd vdd load_st3 sky130_fd_sc_hd__buf_2
xload_st4 st4 0 0 vdd vdd load_st4 sky130_fd_sc_hd__buf_2
xload_st5 st5 0 0 vdd vdd load_st5 sky130_fd_sc_hd__buf_2
xload_st6 st6 0 0 vdd vdd load_st6 sky130_fd_sc_hd__buf_2
xload_st7 st7 0 0 vdd vdd load_st7 sky130_fd_sc_hd__buf_2
xload_st8 st8 0 0 vdd vdd load_st8 sky130_fd_sc_hd__buf_2
xload_st9 st9 0 0 vdd vdd load_st9 sky130_fd_sc_hd__buf_2
xload_t1 t1 0 0 vdd vdd load_t1 sky130_fd_sc_hd__buf_2
xload_t2 t2 0 0 vdd vdd load_t2 sky130_fd_sc_hd__buf_2
xload_t3 t3 0 0 vdd vdd load_t3 sky130_fd_sc_hd__buf_2
xload_t4 t4 0 0 vdd vdd load_t4 sky130_fd_sc_hd__buf_2
xload_t5 t5 0 0 vdd vdd load_t5 sky130_fd_sc_hd__buf_2
xload_t6 t6 0 0 vdd vdd load_t6 sky130_fd_sc_hd__buf_2
xload_t7 t7 0 0 vdd vdd load_t7 sky130_fd_sc_hd__buf_2
xload_t8 t8 0 0 vdd vdd load_t8 sky130_fd_sc_hd__buf_2
xload_dout8 dout8 0 0 vdd vdd load_dout8 sky130_fd_sc_hd__buf_2
xload_dout7 dout7 0 0 vdd vdd load_dout7 sky130_fd_sc_hd__buf_2
xload_dout6 dout6 0 0 vdd vdd load_dout6 sky130_fd_sc_hd__buf_2
xload_dout5 dout5 0 0 vdd vdd load_dout5 sky130_fd_sc_hd__buf_2
xload_dout4 dout4 0 0 vdd vdd load_dout4 sky130_fd_sc_hd__buf_2
xload_dout3 dout3 0 0 vdd vdd load_dout3 sky130_fd_sc_hd__buf_2
xload_dout2 dout2 0 0 vdd vdd load_dout2 sky130_fd_sc_hd__buf_2
xload_dout1 dout1 0 0 vdd vdd load_dout1 sky130_fd_sc_hd__buf_2
xload_dout0 dout0 0 0 vdd vdd load_dout0 sky130_fd_sc_hd__buf_2
xload_done done 0 0 vdd vdd load_done sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(vdd) i(vlogic) i(vclock) v(load_sample) v(load_conv) v(load_done)
+ v(load_st1) v(load_st2) v(load_st3) v(load_st4) v(load_st5) v(load_st6) v(load_st7) v(load_st8) v(load_st9)
+ v(load_t1) v(load_t2) v(load_t3) v(load_t4) v(load_t5) v(load_t6) v(load_t7) v(load_t8)
+ v(load_dout8) v(load_dout7) v(load_dout6) v(load_dout5) v(load_dout4) v(load_dout3) v(load_dout2)
+ v(load_dout1) v(load_dout0)
tran 0.5u 392u

* Power over the first two whole conversions
* The clock source charges the clock pins along a slow ramp and takes most of the energy back, so
* we count the charge that it delivers on each rising edge, at the supply, as a CMOS clock driver
* would draw it. The trapezoidal source current rings from point to point, so the window holds
* only the short steps of the edge, from just after its start to 5 ns.
let logic_current = 1
let clock_current = -1
meas tran logic_current avg i(vlogic) from=45u to=245u
let phase = time - 5u - 10u * floor((time - 5u) / 10u)
let clock_charging = -i(vclock) * (phase gt 1p) * (phase lt 5n)
meas tran clock_current avg clock_charging from=45u to=245u
if (logic_current lt 0) and (clock_current ge 0)
  let sequencer_nw = -logic_current * v(vdd)[0] * 1e9
  let clock_nw = clock_current * v(vdd)[0] * 1e9
  echo "sequencer_nw = $&sequencer_nw"
  echo "clock_nw = $&clock_nw"
else
  echo "power measurement failed"
end
linearize

* Expected outputs
* Rising edges come at 5 + 10 j us, and cycle j is checked at 7.5 + 10 j us. Cycles 0 to 3 and
* 26 to 27 are reset or synchroniser release, and cycles 4 and 28 are the first bit cycles after them.
let supply = v(vdd)[0]
let errors = 0
let done_count = 0
let state = 0
let previous = 0
let dout_expected = vector(9) * 0
let pattern_a = vector(9) * 0
let pattern_a[0] = 1
let pattern_a[1] = 1
let pattern_a[3] = 1
let pattern_a[6] = 1
let pattern_a[8] = 1
let j = 0
repeat 39
  let index = 15 + 20 * j
  let previous = state
  if (j le 3) or (j eq 26) or (j eq 27)
    let state = 0
  else
    if (j eq 4) or (j eq 28)
      let state = 1
    else
      let state = state + 1
      if state eq 10
        let state = 0
      end
    end
  end
  let done_expected = (state eq 0) and (previous eq 9)
  if (j le 3) or (j eq 26)
    let dout_expected = vector(9) * 0
  end
  if done_expected
    if (j ge 18) and (j le 27)
      let dout_expected = 1 - pattern_a
    else
      let dout_expected = pattern_a
    end
  end

  * Sampled levels, each within 10 % of its rail
  let level = v(load_sample)[index]
  let expected = state eq 0
  if ((level gt supply / 2) ne expected) or ((level gt 0.1 * supply) and (level lt 0.9 * supply))
    let errors = errors + 1
  end
  let level = v(load_conv)[index]
  let expected = state ne 0
  if ((level gt supply / 2) ne expected) or ((level gt 0.1 * supply) and (level lt 0.9 * supply))
    let errors = errors + 1
  end
  let level = v(load_done)[index]
  if level gt supply / 2
    let done_count = done_count + 1
  end
  if ((level gt supply / 2) ne done_expected) or ((level gt 0.1 * supply) and (level lt 0.9 * supply))
    let errors = errors + 1
  end
  foreach k 1 2 3 4 5 6 7 8 9
    let level = v(load_st$k)[index]
    let expected = state eq $k
    if ((level gt supply / 2) ne expected) or ((level gt 0.1 * supply) and (level lt 0.9 * supply))
      let errors = errors + 1
    end
  end
  foreach k 1 2 3 4 5 6 7 8
    let level = v(load_t$k)[index]
    let expected = (state gt $k) or done_expected
    if ((level gt supply / 2) ne expected) or ((level gt 0.1 * supply) and (level lt 0.9 * supply))
      let errors = errors + 1
    end
  end
  foreach k 8 7 6 5 4 3 2 1 0
    let level = v(load_dout$k)[index]
    let expected = dout_expected[8 - $k]
    if ((level gt supply / 2) ne expected) or ((level gt 0.1 * supply) and (level lt 0.9 * supply))
      let errors = errors + 1
    end
  end
  let j = j + 1
end

echo "errors = $&errors"
echo "done_count = $&done_count"
.endc

.end
