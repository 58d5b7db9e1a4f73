module sar_sequencer (clk, rst_n, pd, q, sample, conv, st, t, dout, done, core_clk);
  input clk;
  input rst_n;
  input pd;
  input [8:0] q;
  output sample;
  output conv;
  output [9:1] st;
  output [8:1] t;
  output [8:0] dout;
  output done;
  output core_clk;
  wire \state$_DFF_ ;
  sky130_fd_sc_hd__inv_1 _1_ (.A(clk), .Y(\state$_DFF_ ));
  sky130_fd_sc_hd__inv_1 _2_ (.A(\state$_DFF_ ), .Y(core_clk));
  sky130_fd_sc_hd__inv_1 _3_ (.A(q[3]), .Y(st[2]));
endmodule
