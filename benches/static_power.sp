* SAR9 static power: the whole converter with the routed gate-level sequencer, clock stopped
.option reltol=1e-4
* The default trtol stays. At 10, three closed register latches flipped in one time step as
* the decision line rose at ff_hot, and the run took no less time (design notes, "Register
* bits lost to the truncation tolerance").
.include $ROOT/spice/sar9.spice
.include $ROOT/spice/sar9_core.spice
.include $ROOT/spice/sar_register.spice
.include $ROOT/spice/sar_switches.spice
.include $ROOT/build/routed/sar_sequencer.spice

* supply and reference
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 10
creference vref 0 100n

* Clock stopped in cycle 5 of the first conversion
* The converter spends nine cycles of ten in its bit cycles, with the top plates held, the
* groups split between vref and ground and the register half written, so we stop it there.
* The clock runs as in the power bench up to the rising edge at 75 us, stays high to 175 us,
* then falls as it would for decision 5 and stays low, which leaves the comparator
* evaluating and latch 5 open. Each state gets 100 us, of which the post skips the first 50.
vperiodic clock_periodic 0 pwl(0 0
+ 5000n 0 5000.2n {0.1*vdd} 5000.4n {0.2*vdd} 5000.6n {0.3*vdd} 5000.8n {0.4*vdd}
+ 5001n {0.5*vdd} 5001.2n {0.6*vdd} 5001.4n {0.7*vdd} 5001.6n {0.8*vdd} 5001.8n {0.9*vdd}
+ 5002n {vdd} 5002.2n {vdd} 5002.4n {vdd} 5002.6n {vdd} 5002.8n {vdd} 5003n {vdd}
+ 5003.2n {vdd} 5003.4n {vdd} 5003.6n {vdd} 5003.8n {vdd} 5004n {vdd} 5004.2n {vdd}
+ 5004.4n {vdd} 5004.6n {vdd} 5004.8n {vdd} 5005n {vdd}
+ 9998n {vdd} 9998.2n {0.9*vdd} 9998.4n {0.8*vdd} 9998.6n {0.7*vdd} 9998.8n {0.6*vdd}
+ 9999n {0.5*vdd} 9999.2n {0.4*vdd} 9999.4n {0.3*vdd} 9999.6n {0.2*vdd} 9999.8n {0.1*vdd}
+ 10000n 0) r=0
vstopped clock_stopped 0 pwl(0 {vdd}
+ 175000n {vdd} 175000.2n {0.9*vdd} 175000.4n {0.8*vdd} 175000.6n {0.7*vdd}
+ 175000.8n {0.6*vdd} 175001n {0.5*vdd} 175001.2n {0.4*vdd} 175001.4n {0.3*vdd}
+ 175001.6n {0.2*vdd} 175001.8n {0.1*vdd} 175002n 0)
bclock clock_source 0 v = time < 78u ? v(clock_periodic) : v(clock_stopped)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 13u 0 13.002u {vdd})
rreset reset_source rst_n 50

* code 286 centre, sampled from 25 us
vin_p vin_p 0 0.671484375
vin_n vin_n 0 0.528515625
rin_p vin_p vinp 1k
rin_n vin_n vinn 1k

* pd tied low
xdut vinp vinn vref clk rst_n 0 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done
+ vdd 0 sar9

cdout8 dout8 0 5f
cdout7 dout7 0 5f
cdout6 dout6 0 5f
cdout5 dout5 0 5f
cdout4 dout4 0 5f
cdout3 dout3 0 5f
cdout2 dout2 0 5f
cdout1 dout1 0 5f
cdout0 dout0 0 5f
cdone done 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk vdd vref_source vsupply#branch vreference#branch vin_p vin_n
+ xdut.seq_sample xdut.seq_conv xdut.seq_st1 xdut.seq_st2 xdut.seq_st3 xdut.seq_st4
+ xdut.seq_st5 xdut.seq_st6 xdut.seq_st7 xdut.seq_st8 xdut.seq_st9
+ xdut.bit8 xdut.bit7 xdut.bit6 xdut.bit5 xdut.bit4 xdut.bit3 xdut.bit2 xdut.bit1 xdut.bit0
tran 100n 275u 0 1u
let vdd_source = vdd
let sample = xdut.seq_sample
let conv = xdut.seq_conv
foreach k 1 2 3 4 5 6 7 8 9
  let st$k = xdut.seq_st$k
end
foreach k 8 7 6 5 4 3 2 1 0
  let bit$k = xdut.bit$k
end
wrdata static_power.txt clk vdd_source vsupply#branch vref_source vreference#branch vin_p vin_n
+ sample conv st1 st2 st3 st4 st5 st6 st7 st8 st9
+ bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0
.endc
.end
