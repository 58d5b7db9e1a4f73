// Reset test of the conversion sequencer, for the RTL and for its gate netlist
`timescale 1ns / 1ps

module sequencer_reset;

  localparam real HALF_PERIOD = 5000.0;
  localparam int  RESET_CYCLES = 4;
  localparam int  OUTPUT_BITS = 30;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       pd = 1'b0;
  logic [8:0] q = 9'b1_0101_0101;
  logic       sample;
  logic       conv;
  logic [9:1] st;
  logic [8:1] t;
  logic [8:0] dout;
  logic       done;
  logic       core_clk;

  sar_sequencer sequencer (
      .clk(clk),
      .rst_n(rst_n),
      .pd(pd),
      .q(q),
      .sample(sample),
      .conv(conv),
      .st(st),
      .t(t),
      .dout(dout),
      .done(done),
      .core_clk(core_clk)
  );

  always #(HALF_PERIOD) clk = ~clk;

  function automatic logic [OUTPUT_BITS-1:0] unknown_bits();
    logic [OUTPUT_BITS-1:0] outputs;
    outputs = {sample, conv, st, t, dout, done, core_clk};
    for (int i = 0; i < OUTPUT_BITS; i++) unknown_bits[i] = (outputs[i] !== 1'b0 && outputs[i] !== 1'b1);
  endfunction

  // Unknown bits in both clock phases
  // A bit counts once if it is x or z in the high or the low phase of the last reset cycle,
  // because the gated dout clock and its latch change state only in the low phase. The
  // clock gate must also have stopped core_clk by then, whatever pd is.
  logic [OUTPUT_BITS-1:0] unknown;
  logic core_clk_high;
  int count;

  initial begin
    if ($value$plusargs("pd=%b", pd)) ;
    unknown = '0;
    core_clk_high = 1'b0;
    repeat (RESET_CYCLES) @(posedge clk);
    #(HALF_PERIOD / 2) unknown |= unknown_bits();
    core_clk_high |= core_clk !== 1'b0;
    @(negedge clk);
    #(HALF_PERIOD / 2) unknown |= unknown_bits();
    core_clk_high |= core_clk !== 1'b0;

    count = 0;
    for (int i = 0; i < OUTPUT_BITS; i++) count += unknown[i];
    $display("pd %b: sample %b conv %b st %b t %b dout %b done %b core_clk %b", pd, sample, conv,
             st, t, dout, done, core_clk);
    $display("unknown output bits: %0d of %0d", count, OUTPUT_BITS);
    $display("core_clk not low under reset: %b", core_clk_high);
    $finish;
  end

endmodule
