// Conversion sequencer of the SAR9 converter. The sample flop and the t register hold the state:
// cycle 0 has sample high, and cycle k of 1 to 9 has t[k-1:1] set, so t fills like a thermometer
// by one bit at each edge and is cleared by the edge that ends cycle 0. Each st line is decoded
// from two neighbouring t bits, and a phase flop that toggles at every edge of a conversion lets
// done rise only after exactly nine bit cycles. Power-down enters through two flops on the
// free-running clock. Once it is synchronised the state goes to cycle 0 at the next edge, and a
// kit clock gate then stops the clock of every other flop and of the core, until pd is
// synchronised low again.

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
  logic       reset_clk;
  logic       pd_meta;
  logic       sync_pd;
  logic       parked;
  logic       clock_enable;
  logic       gated_clk;
  logic       register_clk;
  logic       sample_copy_b;
  logic       next_sample;
  logic       mismatch;
  logic       phase;
  logic [9:0] filled;
  logic       last_cycle;
  logic       complete;
  logic       dout_clk;

  // Reset synchroniser
  // Its own clock gate stops it once it has released the reset, so that its two flops clock
  // only between an assertion of rst_n and the second edge after its release.
  sky130_fd_sc_hd__dlclkp_1 reset_gate (
      .CLK(clk),
      .GATE(~sync_rst_n),
      .GCLK(reset_clk)
  );

  always_ff @(posedge reset_clk or negedge rst_n)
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
  // The enable falls only once the state sits in cycle 0 with done low, so a done raised by
  // the edge that parks the state still lasts its whole cycle.
  assign parked = sample & ~done;
  assign clock_enable = ~(sync_pd & parked);

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
      .CLK(clk),
      .GATE(clock_enable),
      .GCLK(gated_clk)
  );

  assign core_clk = gated_clk;

  // Register clock
  // The core's clock buffer takes the gated clock alone, so that its edge stays sharp there,
  // and the sequencer's own flops take it through one kit clock buffer.
  sky130_fd_sc_hd__clkbuf_1 register_buffer (
      .A(gated_clk),
      .X(register_clk)
  );

  // State
  // A synchronised pd abandons the conversion in progress and holds the state in cycle 0. The
  // t register keeps what it held at that edge, since a parked state only leaves cycle 0 through
  // the edge that clears it.
  //
  // A parked state differs from a bit cycle in the sample flop alone, so sample is kept twice,
  // the copy as its complement so that synthesis does not merge the two. A copy that disagrees
  // marks an upset of either, and the phase taken at the next edge is then wrong for the rest
  // of that conversion.
  assign next_sample = sync_pd | (~sample & t[8]);
  assign mismatch = ~(sample ^ sample_copy_b);

  always_ff @(posedge register_clk or negedge sync_rst_n)
    if (!sync_rst_n) begin
      sample        <= 1'b1;
      sample_copy_b <= 1'b0;
      t             <= '0;
      phase         <= 1'b0;
    end else begin
      sample        <= next_sample;
      sample_copy_b <= ~next_sample;
      t             <= sample ? '0 : {t[7:1], 1'b1};
      phase         <= (~sample & ~phase) ^ mismatch;
    end

  assign conv = ~sample;

  // Cycle lines
  // Inside a conversion each edge sets one t bit, so every st line changes with one input of
  // its gate and cannot glitch. The edge that ends cycle 0 clears every t bit at once and may
  // glitch st[9:2] for a gate delay while the core clock is high, which holds every latch
  // enable of the core low.
  assign filled = {1'b0, t, 1'b1};

  always_comb
    for (int k = 1; k <= 9; k++) st[k] = ~sample & filled[k-1] & ~filled[k];

  // Completion and done
  // A single upset of the state either leaves a t bit out of order, which keeps t from filling,
  // or moves the state by one cycle or splits the sample flops, which leaves the phase wrong in
  // cycle 9. Either way done stays low for that conversion.
  assign last_cycle = st[9] & ~phase;
  assign complete = last_cycle & (&t) & ~mismatch;

  always_ff @(posedge register_clk or negedge sync_rst_n)
    if (!sync_rst_n) done <= 1'b0;
    else             done <= complete;

  // Output register clock gate
  // dout loads on the edge that raises done, and on no other.
  sky130_fd_sc_hd__dlclkp_1 dout_gate (
      .CLK(register_clk),
      .GATE(complete),
      .GCLK(dout_clk)
  );

  always_ff @(posedge dout_clk or negedge sync_rst_n)
    if (!sync_rst_n) dout <= '0;
    else             dout <= q;

endmodule
