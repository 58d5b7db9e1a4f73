// Conversions of the SAR9 model for its bench: a coherent sine record, the transition levels,
// or a list of DC inputs, chosen by plusargs.

`timescale 1ns / 1ps

module model_tb;

  localparam real COMMON_MODE = 0.6;
  localparam real PI = 3.14159265358979;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic pd = 1'b0;
  real vinp = COMMON_MODE;
  real vinn = COMMON_MODE;
  logic sample, conv, done;
  logic [9:1] st;
  logic [8:1] t;
  logic [8:0] q, dout;
  real top_p, top_n;

  sar9_model converter (.*);

  always #5000 clk = ~clk;

  // Top-plate difference before decision 9, taken as the model decides it
  real residue;
  always @(negedge clk)
    if (conv && st[9]) #1 residue = converter.plate_n - converter.plate_p;

  // One conversion a call
  // Called just after done rises, so the input is sampled in the cycle 0 that follows, and the
  // code is read when done rises again.
  task automatic convert(input real positive, input real negative, output int code);
    vinp = positive;
    vinn = negative;
    @(posedge done);
    #1 code = dout;
  endtask

  task automatic convert_difference(input real difference, output int code);
    convert(COMMON_MODE + difference / 2.0, COMMON_MODE - difference / 2.0, code);
  endtask

  // Coherent sine
  task automatic sine_record(input string path);
    int points, bin, file, code;
    real amplitude, phase, difference;
    if (!$value$plusargs("points=%d", points)) $fatal(1, "model_tb: +points is missing");
    if (!$value$plusargs("bin=%d", bin)) $fatal(1, "model_tb: +bin is missing");
    if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "model_tb: +amplitude is missing");
    phase = 0.3;
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "model_tb: cannot write %s", path);
    $fdisplay(file, "# codes of a %0d-point record, bin %0d, amplitude %.6f V differential", points, bin,
              amplitude);
    for (int n = 0; n < points; n++) begin
      difference = amplitude * $sin(2.0 * PI * bin * n / points + phase);
      convert_difference(difference, code);
      $fdisplay(file, "%0d", code);
    end
    $fclose(file);
  endtask

  // Transition levels
  // The level of code c is the least input that converts to c or above, found by bisection
  // over twice the full scale, so that a comparator offset of hundreds of millivolts still
  // gives every level. With the noise off the model is deterministic, and 22 halvings leave
  // 1.1 uV. A level at the edge of the span stops the bench.
  task automatic transition_levels(input string path);
    localparam real SPAN = 2.4;
    int file, code;
    real low, high, middle;
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "model_tb: cannot write %s", path);
    $fdisplay(file, "# code level_volts");
    for (int target = 1; target <= 511; target++) begin
      low = -SPAN;
      high = SPAN;
      for (int halving = 0; halving < 22; halving++) begin
        middle = (low + high) / 2.0;
        convert_difference(middle, code);
        if (code >= target) high = middle;
        else low = middle;
      end
      if (high + SPAN < 2.0 * (high - low) || SPAN - low < 2.0 * (high - low))
        $fatal(1, "model_tb: the level of code %0d lies outside +-%.1f V", target, SPAN);
      $fdisplay(file, "%0d %.9f", target, (low + high) / 2.0);
    end
    $fclose(file);
  endtask

  // DC inputs
  task automatic dc_inputs(input string inputs, input string path);
    int source, file, count, code;
    real positive, negative;
    source = $fopen(inputs, "r");
    if (source == 0) $fatal(1, "model_tb: cannot open %s", inputs);
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "model_tb: cannot write %s", path);
    while (!$feof(source)) begin
      count = $fscanf(source, "%f %f\n", positive, negative);
      if (count != 2) $fatal(1, "model_tb: %s: unreadable line", inputs);
      convert(positive, negative, code);
      $fdisplay(file, "%.9f %.9f %0d %.6e", positive, negative, code, residue);
    end
    $fclose(source);
    $fclose(file);
  endtask

  initial begin
    string path, inputs;
    int code;

    // Reset, then one whole conversion before the first that counts
    #13000 rst_n = 1'b1;
    @(posedge done);
    #1;

    if ($value$plusargs("record=%s", path)) sine_record(path);
    else if ($value$plusargs("levels=%s", path)) transition_levels(path);
    else if ($value$plusargs("codes=%s", path)) begin
      if (!$value$plusargs("inputs=%s", inputs)) $fatal(1, "model_tb: +inputs is missing");
      dc_inputs(inputs, path);
    end
    else $fatal(1, "model_tb: give +record, +levels or +codes");
    $finish;
  end

endmodule
