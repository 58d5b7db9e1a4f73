// Conversion sequencer of the SAR9 converter. A one-hot ring of ten states steps through the
// sample cycle and the nine bit cycles, and state 0 is loaded from the NOR of states 0 to 8,
// so a lost or doubled token clears within one conversion. The t lines keep each decided
// group switched until cycle 1 of the next conversion, and dout is loaded by a gated clock at
// the start of cycle 0, when done rises for one cycle after a complete conversion. Power-down
// enters through two flops on the free-running clock. Once it is synchronised the ring is sent
// to its sampling state at the next edge, and a kit clock gate then stops the clock of every
// other flop and of the core, until pd is synchronised low again.

`timescale 1ns / 1ns

module sar_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic [8:0] q,
    output logic       sample,
    output logic       conv,
    output logic [9:1] st,
    output logic [8:1] t,
    output logic [8:0] dout,
    output logic       done,
    output logic       core_clk
);

  logic       reset_meta;
  logic       sync_rst_n;
  logic       pd_meta;
  logic       sync_pd;
  logic       parked;
  logic       clock_enable;
  logic       gated_clk;
  logic [9:0] state;
  logic       token_below_last;
  logic       clean_sample;
  logic       complete;
  logic       last_state;
  logic       load_enable;
  logic       dout_clk;

  // Reset synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      reset_meta <= 1'b0;
      sync_rst_n <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      sync_rst_n <= reset_meta;
    end

  // Power-down synchroniser
  // Reset sets it, so the clock stays gated through a reset and resumes two edges after its
  // release only if pd is low.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pd_meta <= 1'b1;
      sync_pd <= 1'b1;
    end else begin
      pd_meta <= pd;
      sync_pd <= pd_meta;
    end

  // Clock gate
  // The enable falls only once the ring sits alone in the sampling state with done low, so a
  // done raised by the edge that parks the ring still lasts its whole cycle.
  assign parked = clean_sample & ~done;
  assign clock_enable = ~(sync_pd & parked);

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
      .CLK(clk),
      .GATE(clock_enable),
      .GCLK(gated_clk)
  );

  assign core_clk = gated_clk;

  // State ring
  assign token_below_last = |state[8:0];

  // A synchronised pd abandons the conversion in progress and holds the ring in state 0.
  always_ff @(posedge gated_clk or negedge sync_rst_n)
    if (!sync_rst_n) begin
      state <= 10'b00_0000_0001;
      conv  <= 1'b0;
    end else if (sync_pd) begin
      state <= 10'b00_0000_0001;
      conv  <= 1'b0;
    end else begin
      state <= {state[8:0], ~token_below_last};
      conv  <= token_below_last;
    end

  assign sample = state[0];
  assign st     = state[9:1];

  // Group switch lines
  always_ff @(posedge gated_clk or negedge sync_rst_n)
    if (!sync_rst_n)   t <= '0;
    else if (state[0]) t <= '0;
    else               t <= t | state[8:1];

  // Completion and done
  // A doubled token always puts its leading token in state 9 while the other sits in states
  // 0 to 8, so clearing complete there keeps done low for any conversion that carried two.
  assign clean_sample = state[0] & ~|state[9:1];

  always_ff @(posedge gated_clk or negedge sync_rst_n)
    if (!sync_rst_n) begin
      complete <= 1'b0;
      done     <= 1'b0;
    end else begin
      if (clean_sample)                      complete <= 1'b1;
      else if (state[9] && token_below_last) complete <= 1'b0;
      done <= state[9] & ~token_below_last & complete;
    end

  // Output register clock gate
  assign last_state = state[9];

  always_latch
    if (!gated_clk) load_enable = last_state;

  assign dout_clk = gated_clk & load_enable;

  always_ff @(posedge dout_clk or negedge sync_rst_n)
    if (!sync_rst_n) dout <= '0;
    else             dout <= q;

endmodule
