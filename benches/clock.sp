* Bench clock: 100 kHz from a 50 ohm source, rising at 5 us and every 10 us after, 2 ns edges
* The PWL has a corner every 200 ps through each edge and for 3 ns after each rising edge, so the
* simulator takes short steps while the kit's flops switch and the core's switches follow them.
* With a plain pulse it stepped over some rising edges whole and took 0.8 ns steps through the
* others, and flops at transistor level took wrong states. Corners after the falling edge only
* cost run time, so there are none (design notes, "Power bench run time").
vclock clock_source 0 pwl(0 0
+ 5000n 0 5000.2n {0.1*vdd} 5000.4n {0.2*vdd} 5000.6n {0.3*vdd} 5000.8n {0.4*vdd}
+ 5001n {0.5*vdd} 5001.2n {0.6*vdd} 5001.4n {0.7*vdd} 5001.6n {0.8*vdd} 5001.8n {0.9*vdd}
+ 5002n {vdd} 5002.2n {vdd} 5002.4n {vdd} 5002.6n {vdd} 5002.8n {vdd} 5003n {vdd}
+ 5003.2n {vdd} 5003.4n {vdd} 5003.6n {vdd} 5003.8n {vdd} 5004n {vdd} 5004.2n {vdd}
+ 5004.4n {vdd} 5004.6n {vdd} 5004.8n {vdd} 5005n {vdd}
+ 9998n {vdd} 9998.2n {0.9*vdd} 9998.4n {0.8*vdd} 9998.6n {0.7*vdd} 9998.8n {0.6*vdd}
+ 9999n {0.5*vdd} 9999.2n {0.4*vdd} 9999.4n {0.3*vdd} 9999.6n {0.2*vdd} 9999.8n {0.1*vdd}
+ 10000n 0) r=0
rclock clock_source clk 50
