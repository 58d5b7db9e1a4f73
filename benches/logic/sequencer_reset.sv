// Reset test of the conversion sequencer, for the RTL and for its gate netlist
`timescale 1ns / 1ps

module sequencer_reset;

  localparam real HALF_PERIOD = 5000.0;
  localparam int  RESET_CYCLES = 4;
  localparam int  OUTPUT_BITS = 29;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [8:0] q = 9'b1_0101_0101;
  logic       sample;
  logic       conv;
  logic [9:1] st;
  logic [8:1] t;
  logic [8:0] dout;
  logic       done;

  sar_sequencer sequencer (
      .clk(clk),
      .rst_n(rst_n),
      .q(q),
      .sample(sample),
      .conv(conv),
      .st(st),
      .t(t),
      .dout(dout),
      .done(done)
  );

  always #(HALF_PERIOD) clk = ~clk;

  function automatic logic [OUTPUT_BITS-1:0] unknown_bits();
    logic [OUTPUT_BITS-1:0] outputs;
    outputs = {sample, conv, st, t, dout, done};
    for (int i = 0; i < OUTPUT_BITS; i++) unknown_bits[i] = (outputs[i] !== 1'b0 && outputs[i] !== 1'b1);
  endfunction

  // Unknown bits in both clock phases
  // A bit counts once if it is x or z in the high or the low phase of the last reset cycle,
  // because the gated dout clock and its latch change state only in the low phase.
  logic [OUTPUT_BITS-1:0] unknown;
  int count;

  initial begin
    unknown = '0;
    repeat (RESET_CYCLES) @(posedge clk);
    #(HALF_PERIOD / 2) unknown |= unknown_bits();
    @(negedge clk);
    #(HALF_PERIOD / 2) unknown |= unknown_bits();

    count = 0;
    for (int i = 0; i < OUTPUT_BITS; i++) count += unknown[i];
    $display("sample %b conv %b st %b t %b dout %b done %b", sample, conv, st, t, dout, done);
    $display("unknown output bits: %0d of %0d", count, OUTPUT_BITS);
    $finish;
  end

endmodule
