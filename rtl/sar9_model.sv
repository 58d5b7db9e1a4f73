// Real-number model of the SAR9 converter. The sequencer RTL runs as it is, and the analog core
// is replaced by its charge equations: each top plate keeps the charge sampled on it, a bottom
// plate moves that charge's voltage by its group's capacitance over the plate's total, and the
// comparator decides top_n against top_p through its offset, a residual kick and a seeded normal
// draw of its noise. The held charge drains through the reset switches between clock edges.

`timescale 1ns / 1ps

module sar9_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  real        vinp,
    input  real        vinn,
    output logic       sample,
    output logic       conv,
    output logic [9:1] st,
    output logic [8:1] t,
    output logic [8:0] q,
    output logic [8:0] dout,
    output logic       done,
    output real        top_p,
    output real        top_n
);

  // Parameters, ideal unless a file gives them
  // Group k (1 to 8) holds 2^(8-k) units a side, and group 0 is the fixed unit, which stays on
  // vref through the hold.
  real vref;
  real c_p[0:8];
  real c_n[0:8];
  real c_parasitic_p, c_parasitic_n;
  real offset_low_cm, offset_middle_cm, offset_high_cm;
  real noise_low_cm, noise_high_cm;
  real leak_p, leak_n;
  real kick;
  integer seed;

  localparam real UNIT = 20.3e-15;
  localparam real LOW_CM = 0.002;
  localparam real MIDDLE_CM = 0.28;
  localparam real HIGH_CM = 0.55;

  initial begin
    string path;
    integer file, count;
    string name;
    real value;

    vref = 1.2;
    c_p[0] = UNIT;
    c_n[0] = UNIT;
    for (int k = 1; k <= 8; k++) begin
      c_p[k] = UNIT * (2.0 ** (8 - k));
      c_n[k] = UNIT * (2.0 ** (8 - k));
    end
    c_parasitic_p = 0.0;
    c_parasitic_n = 0.0;
    offset_low_cm = 0.0;
    offset_middle_cm = 0.0;
    offset_high_cm = 0.0;
    noise_low_cm = 0.0;
    noise_high_cm = 0.0;
    leak_p = 0.0;
    leak_n = 0.0;
    kick = 0.0;
    seed = 1;
    if ($value$plusargs("sar9_seed=%d", seed)) ;

    if ($value$plusargs("sar9_parameters=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "sar9_model: cannot open %s", path);
      while (!$feof(file)) begin
        count = $fscanf(file, "%s %f\n", name, value);
        if (count != 2) $fatal(1, "sar9_model: %s: unreadable line after %s", path, name);
        set_parameter(name, value, path);
      end
      $fclose(file);
    end
  end

  task automatic set_parameter(input string name, input real value, input string path);
    integer k;
    if (name == "vref") vref = value;
    else if (name == "c_parasitic_p") c_parasitic_p = value;
    else if (name == "c_parasitic_n") c_parasitic_n = value;
    else if (name == "offset_low_cm") offset_low_cm = value;
    else if (name == "offset_middle_cm") offset_middle_cm = value;
    else if (name == "offset_high_cm") offset_high_cm = value;
    else if (name == "noise_low_cm") noise_low_cm = value;
    else if (name == "noise_high_cm") noise_high_cm = value;
    else if (name == "leak_p") leak_p = value;
    else if (name == "leak_n") leak_n = value;
    else if (name == "kick") kick = value;
    else if ($sscanf(name, "c_p_%d", k) == 1 && k >= 0 && k <= 8) c_p[k] = value;
    else if ($sscanf(name, "c_n_%d", k) == 1 && k >= 0 && k <= 8) c_n[k] = value;
    else $fatal(1, "sar9_model: %s: unknown parameter %s", path, name);
  endtask

  // Sequencer as built
  // The core runs on the sequencer's gated clock, which stays low in power-down.
  logic core_clk;

  sar_sequencer sequencer (
      .clk(clk), .rst_n(rst_n), .pd(pd), .q(q), .sample(sample), .conv(conv),
      .st(st), .t(t), .dout(dout), .done(done), .core_clk(core_clk)
  );

  // Bottom plates
  // The register's latch k drives bit 9-k. A 1 grounds the n-side group and a 0 the p-side one.
  function automatic real bottom(input logic is_n, input int k, input real vin);
    logic grounded;
    if (sample) return vin;
    if (k == 0) return vref;
    grounded = t[k] & (is_n ? q[9-k] : ~q[9-k]);
    return grounded ? 0.0 : vref;
  endfunction

  function automatic real total(input logic is_n);
    real sum = is_n ? c_parasitic_n : c_parasitic_p;
    for (int k = 0; k <= 8; k++) sum += is_n ? c_n[k] : c_p[k];
    return sum;
  endfunction

  // Top-plate charge
  // The top plates sit on ground while sampling. Once sampling ends each plate keeps
  // Q = -sum(C_k vin), and its voltage is (Q + sum(C_k v_bottom_k)) / (sum(C_k) + C_parasitic).
  real charge_p, charge_n;
  realtime last_update;
  logic holding;

  function automatic real plate(input logic is_n, input real charge);
    real sum = charge;
    for (int k = 0; k <= 8; k++)
      sum += (is_n ? c_n[k] : c_p[k]) * bottom(is_n, k, is_n ? vinn : vinp);
    return sum / total(is_n);
  endfunction

  // Droop
  // An off reset switch leaks a current that hardly depends on its drain voltage once that is
  // above a few thermal voltages, so each plate loses a fixed current while it is above ground.
  task automatic drain;
    real seconds;
    seconds = ($realtime - last_update) * 1.0e-9;
    if (holding) begin
      if (plate(1'b0, charge_p) > 0.0) charge_p -= leak_p * seconds;
      if (plate(1'b1, charge_n) > 0.0) charge_n -= leak_n * seconds;
    end
    last_update = $realtime;
  endtask

  initial begin
    holding = 1'b0;
    charge_p = 0.0;
    charge_n = 0.0;
    last_update = 0;
  end

  // Sampling ends on the rising edge that starts cycle 1, and the t lines clear on that edge.
  always @(negedge sample) begin
    drain();
    charge_p = 0.0;
    charge_n = 0.0;
    for (int k = 0; k <= 8; k++) begin
      charge_p -= c_p[k] * vinp;
      charge_n -= c_n[k] * vinn;
    end
    holding = 1'b1;
  end

  always @(posedge sample) begin
    drain();
    holding = 1'b0;
  end

  always @(posedge core_clk) drain();

  // Plate voltages for plots, taken once the edge's logic has settled
  always @(core_clk or sample) begin
    #1;
    top_p = holding ? plate(1'b0, charge_p) : 0.0;
    top_n = holding ? plate(1'b1, charge_n) : 0.0;
  end

  // Comparator
  // The offset is the trip point of top_n - top_p. The block benches take it at three common
  // modes and the noise at the lowest and the highest, and both are interpolated linearly in
  // the common mode between them and held beyond. The kick is the differential part of the
  // turn-on kick for a full imbalance of the units on vref.
  real plate_p, plate_n, common_mode, trip, sigma, imbalance, draw, difference;
  logic decision;

  function automatic real between(input real x, input real x0, input real y0, input real x1,
                                  input real y1);
    if (x <= x0) return y0;
    if (x >= x1) return y1;
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
  endfunction

  function automatic real units_on_vref(input logic is_n);
    real sum = 0.0;
    for (int k = 0; k <= 8; k++)
      if (bottom(is_n, k, 0.0) != 0.0) sum += is_n ? c_n[k] : c_p[k];
    return sum;
  endfunction

  always @(negedge core_clk)
    if (conv && holding) begin
      drain();
      plate_p = plate(1'b0, charge_p);
      plate_n = plate(1'b1, charge_n);
      common_mode = (plate_p + plate_n) / 2.0;
      if (common_mode < MIDDLE_CM)
        trip = between(common_mode, LOW_CM, offset_low_cm, MIDDLE_CM, offset_middle_cm);
      else
        trip = between(common_mode, MIDDLE_CM, offset_middle_cm, HIGH_CM, offset_high_cm);
      sigma = between(common_mode, LOW_CM, noise_low_cm, HIGH_CM, noise_high_cm);
      imbalance = (units_on_vref(1'b1) - units_on_vref(1'b0)) / (total(1'b1) - c_parasitic_n);
      draw = sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
      difference = plate_n - plate_p + kick * imbalance + draw - trip;
      decision = difference > 0.0;
      for (int k = 1; k <= 9; k++)
        if (st[k]) q[9-k] = decision;
    end

  initial q = '0;

endmodule
