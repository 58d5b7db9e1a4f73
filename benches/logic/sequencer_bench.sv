// Self-checking testbench of the conversion sequencer around the real-number model
`timescale 1ns / 1ps

module sequencer_bench;

  localparam realtime PERIOD = 10000.0;
  localparam realtime SETTLE = 1000.0;
  localparam real LSB = 1.2 / 256.0;
  localparam real COMMON_MODE = 0.6;
  localparam int RECOVERY_EDGES = 10;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       pd = 1'b0;
  real        vinp = COMMON_MODE;
  real        vinn = COMMON_MODE;
  logic       sample;
  logic       conv;
  logic [9:1] st;
  logic [8:1] t;
  logic [8:0] q;
  logic [8:0] dout;
  logic       done;
  real        top_p;
  real        top_n;

  sar9_model model (
      .clk(clk),
      .rst_n(rst_n),
      .pd(pd),
      .vinp(vinp),
      .vinn(vinn),
      .sample(sample),
      .conv(conv),
      .st(st),
      .t(t),
      .q(q),
      .dout(dout),
      .done(done),
      .top_p(top_p),
      .top_n(top_n)
  );

  always #(PERIOD / 2) clk = ~clk;

  wire core_clk = model.core_clk;

  // Checks
  int failures = 0;
  int checks = 0;

  function automatic void check(input logic pass, input string what);
    checks++;
    if (pass !== 1'b1) begin
      failures++;
      $display("failure at %0.1f ns: %s", $realtime, what);
    end
  endfunction

  // Cycle lines high, sample as cycle 0, exactly one in every cycle of a conversion
  function automatic int cycle_lines();
    logic [9:0] lines;
    int count;
    lines = {st, sample};
    if ($isunknown(lines)) return -1;
    count = 0;
    for (int index = 0; index < 10; index++) count += lines[index];
    return count;
  endfunction

  function automatic int ideal_code(input real difference);
    int code;
    code = $rtoi($floor(difference / LSB)) + 256;
    return code < 0 ? 0 : (code > 511 ? 511 : code);
  endfunction

  function automatic real centre(input int code);
    return (code - 255.5) * LSB;
  endfunction

  // Expected sequence
  // The reference follows the architecture's timing table. RESET lasts from rst_n low until
  // the second rising edge after its release, which starts a full sample cycle. DISTURBED
  // lasts from an upset of the state until the first clean cycle 0, with sample alone high.
  // SLEEP lasts from the edge that parks the state in cycle 0 until the edge that leaves it.
  typedef enum {RESET, RUN, DISTURBED, SLEEP} mode_type;

  mode_type   mode = RESET;
  int         cycle = 0;
  int         release_edges = 0;
  int         disturbed_edges = 0;
  int         gated_edges = 0;
  logic       split_upset = 1'b0;
  logic       released = 1'b0;
  logic       late_reported = 1'b0;
  logic [8:1] t_expected = '0;
  logic       t_known = 1'b1;
  logic       done_expected = 1'b0;
  int         sampled_code = 0;
  int         result_code = 0;
  logic       result_valid = 1'b0;
  realtime    last_rise = 0.0;
  realtime    reset_time = -1.0;
  event       cycle_zero;
  logic [8:0] dout_expected = '0;
  logic       dout_known = 1'b1;
  realtime    sample_edge = 0.0;
  realtime    result_sample_edge = 0.0;

  // Power-down reference
  // The synchroniser is modelled flop for flop, and the clock gate passes a rising edge only
  // if its enable was high at the end of the low phase before it.
  logic       pd_meta_expected = 1'b1;
  logic       sync_pd_expected = 1'b1;
  logic       gate_open = 1'b0;
  logic       core_expected;
  logic       core_before = 1'b0;
  int         core_edges = 0;
  logic       wake_armed = 1'b0;
  realtime    wake_fall = 0.0;
  realtime    wake_edge = -1.0;
  int         wakes[2] = '{0, 0};

  function automatic logic gate_enable();
    logic parked;
    case (mode)
      RESET:     parked = 1'b1;
      RUN:       parked = cycle == 0 && !done_expected;
      SLEEP:     parked = !done_expected;
      DISTURBED: parked = sample === 1'b1 && st === '0 && done === 1'b0;
    endcase
    return !(sync_pd_expected && parked);
  endfunction

  task automatic start_sample_cycle;
    mode = RUN;
    cycle = 0;
    done_expected = 1'b0;
    ->cycle_zero;
  endtask

  function automatic void advance;
    cycle = (cycle + 1) % 10;
    if (cycle == 1) begin
      t_expected = '0;
      t_known = 1'b1;
      sampled_code = ideal_code(vinp - vinn);
      sample_edge = $realtime;
    end else if (cycle >= 2) begin
      t_expected[cycle-1] = 1'b1;
    end
    done_expected = (cycle == 0);
    if (cycle == 0) begin
      result_code = sampled_code;
      result_valid = 1'b1;
      result_sample_edge = sample_edge;
      dout_expected = sampled_code[8:0];
      dout_known = 1'b1;
    end
  endfunction

  // A synchronised pd sends the state to cycle 0 at the next gated edge. A conversion that
  // ends there completes as usual, and any other is abandoned with its t lines as they stand.
  function automatic void park;
    if (cycle == 9) begin
      advance();
    end else begin
      if (cycle == 0) begin
        t_expected = '0;
        t_known = 1'b1;
      end else if (cycle <= 8) begin
        t_expected[cycle] = 1'b1;
      end
      cycle = 0;
      done_expected = 1'b0;
    end
    mode = SLEEP;
  endfunction

  always @(negedge rst_n) begin
    mode = RESET;
    release_edges = 0;
    reset_time = $realtime;
    result_valid = 1'b0;
    dout_expected = '0;
    dout_known = 1'b1;
    pd_meta_expected = 1'b1;
    sync_pd_expected = 1'b1;
    wake_armed = 1'b0;
  end

  always @(posedge clk) begin
    logic sync_before;
    last_rise = $realtime;
    gate_open = gate_enable();
    sync_before = sync_pd_expected;
    if (rst_n) begin
      sync_pd_expected = pd_meta_expected;
      pd_meta_expected = pd;
    end
    if (wake_armed && wake_edge < 0.0) wake_edge = $realtime;

    case (mode)
      RESET:
      if (rst_n) begin
        release_edges++;
        if (release_edges == 2) begin
          t_expected = '0;
          t_known = 1'b1;
          if (sync_pd_expected) begin
            cycle = 0;
            done_expected = 1'b0;
            mode = SLEEP;
          end else begin
            start_sample_cycle();
          end
        end
      end
      RUN:
      if (!gate_open) begin
        mode = SLEEP;
      end else if (sync_before) begin
        park();
      end else begin
        advance();
        if (cycle == 0) ->cycle_zero;
      end
      SLEEP:
      if (gate_open) begin
        if (sync_before) begin
          t_expected = '0;
          t_known = 1'b1;
          done_expected = 1'b0;
        end else begin
          mode = RUN;
          advance();
        end
      end
      DISTURBED: begin
        disturbed_edges++;
        #1;
        if (cycle_lines() == 1 && sample === 1'b1 && (!split_upset || gated_edges > 0)) begin
          t_known = 1'b0;
          start_sample_cycle();
        end else if (released && gated_edges > RECOVERY_EDGES && !late_reported) begin
          late_reported = 1'b1;
          check(1'b0, "state not back to a clean cycle 0 within one conversion");
        end
      end
    endcase
  end

  // Outputs on every half cycle
  always @(clk) begin
    #(SETTLE);
    case (mode)
      RESET: begin
        check(sample === 1'b1, $sformatf("reset: sample %b", sample));
        check(conv === 1'b0, $sformatf("reset: conv %b", conv));
        check(st === '0, $sformatf("reset: st %b", st));
        check(t === '0, $sformatf("reset: t %b", t));
        check(done === 1'b0, $sformatf("reset: done %b", done));
      end
      RUN: begin
        check(cycle_lines() == 1, $sformatf("cycle %0d: sample %b st %b is not one cycle line", cycle, sample, st));
        check(sample === (cycle == 0), $sformatf("cycle %0d: sample %b", cycle, sample));
        check(st === (cycle == 0 ? 9'b0 : 9'b1 << (cycle - 1)),
              $sformatf("cycle %0d: st %b", cycle, st));
        check(conv === (cycle != 0), $sformatf("cycle %0d: conv %b", cycle, conv));
        if (t_known)
          check(t === t_expected, $sformatf("cycle %0d: t %b, expected %b", cycle, t, t_expected));
        check(done === done_expected,
              $sformatf("cycle %0d: done %b, expected %b", cycle, done, done_expected));
        if (done_expected)
          check(dout === result_code[8:0],
                $sformatf("cycle 0: dout %0d 1 us after done rose, expected %0d", dout, result_code));
      end
      DISTURBED:
      if (disturbed_edges > 0)
        check(done === 1'b0, $sformatf("state upset: done %b before one full conversion", done));
      SLEEP: begin
        check(sample === 1'b1, $sformatf("sleep: sample %b", sample));
        check(conv === 1'b0, $sformatf("sleep: conv %b", conv));
        check(st === '0, $sformatf("sleep: st %b", st));
        if (t_known)
          check(t === t_expected, $sformatf("sleep: t %b, expected %b", t, t_expected));
        check(done === done_expected,
              $sformatf("sleep: done %b, expected %b", done, done_expected));
        if (dout_known)
          check(dout === dout_expected, $sformatf("sleep: dout %0d, expected %0d", dout, dout_expected));
      end
    endcase
    check(!$isunknown(dout), $sformatf("dout %b unknown", dout));

    // Core clock
    // Each half cycle must show the gate's expected level and at most the one edge into it.
    core_expected = clk & gate_open;
    check(core_clk === core_expected && core_edges == int'(core_expected != core_before),
          $sformatf("%s: core_clk %b after %0d edges, expected %b after %0d", mode.name(),
                    core_clk, core_edges, core_expected, int'(core_expected != core_before)));
    core_before = core_expected;
    core_edges = 0;
  end

  always @(core_clk) core_edges++;

  always @(posedge core_clk) gated_edges++;

  // No output moves between rising edges, except on reset or an upset
  always @(sample or conv or st or t or done)
    if (mode != DISTURBED && $realtime != last_rise && $realtime != reset_time)
      check(1'b0, $sformatf("outputs moved between clock edges: sample %b conv %b st %b t %b done %b",
                            sample, conv, st, t, done));

  // Reading dout
  // The user takes dout on the falling edge of done, and dout must not move from 1 us
  // after done rises until 1 us after it falls.
  logic    verified[0:511];
  realtime done_rise = 0.0;
  realtime dout_moved = 0.0;

  initial foreach (verified[code]) verified[code] = 1'b0;

  logic    pulse = 1'b0;

  always @(dout) dout_moved = $realtime;

  always @(posedge done)
    if (done === 1'b1) begin
      done_rise = $realtime;
      pulse = 1'b1;
    end

  // Wake count
  // A wake is counted from the first rising edge after pd falls to the rising edge of done
  // for the first conversion sampled after the fall. It applies once the synchroniser has
  // taken pd high, so a pulse that meets no rising edge leaves the sequencer running.
  always @(negedge pd)
    if (rst_n === 1'b1 && (pd_meta_expected || sync_pd_expected)) begin
      wake_armed = 1'b1;
      wake_fall = $realtime;
      wake_edge = -1.0;
    end

  always @(posedge done)
    if (done === 1'b1 && wake_armed) begin
      realtime rise;
      int count;
      rise = $realtime;
      #(SETTLE);
      if (wake_armed && result_sample_edge > wake_fall) begin
        wake_armed = 1'b0;
        count = $rtoi((rise - wake_edge) / PERIOD + 0.5);
        check(count == 11 || count == 12,
              $sformatf("done %0d cycles after the first edge after pd fell, expected 11 or 12", count));
        if (count == 11 || count == 12) wakes[count-11]++;
      end
    end

  always @(negedge done) if (pulse) begin
    logic [8:0] taken;
    realtime rise;
    pulse = 1'b0;
    taken = dout;
    rise = done_rise;
    if (result_valid) begin
      check(taken === result_code[8:0],
            $sformatf("code %0d read at the fall of done, ideal code %0d", taken, result_code));
      if (taken === result_code[8:0]) verified[result_code] = 1'b1;
    end
    #(SETTLE);
    check(dout_moved <= rise + SETTLE,
          $sformatf("dout moved at %0.1f ns, inside the window around done", dout_moved));
  end

  // Stimulus
  logic required[0:511];

  initial foreach (required[code]) required[code] = 1'b0;

  task automatic apply(input real difference);
    vinp = COMMON_MODE + difference / 2.0;
    vinn = COMMON_MODE - difference / 2.0;
  endtask

  // The input is set in cycle 0 and taken at the rising edge that ends it.
  task automatic convert(input real difference);
    @(cycle_zero);
    #(PERIOD / 4);
    apply(difference);
    required[ideal_code(difference)] = 1'b1;
  endtask

  task automatic wait_cycle(input int wanted);
    do begin
      @(posedge clk);
      #2;
    end while (!(mode == RUN && cycle == wanted));
  endtask

  // State upsets
  // One state flop (0 is sample, 1 to 8 are t[1] to t[8], 9 is phase, 10 is the inverted copy
  // of sample) is held at its other level for a while. The state is disturbed until a clean cycle 0, and an
  // upset of either sample flop needs an edge of the gated clock before that cycle counts,
  // since the next edge takes its phase from the two. done must stay low until then. An upset
  // of a t bit or of phase that leaves a clean cycle 0 has recovered at once, and that cycle
  // keeps the done that it had.
  logic [10:0] forced_state;

  task automatic disturb(input int flop, input realtime hold);
    mode = DISTURBED;
    disturbed_edges = 0;
    gated_edges = 0;
    released = 1'b0;
    late_reported = 1'b0;
    split_upset = flop == 0 || flop == 10;
    forced_state = {model.sequencer.sample_copy_b, model.sequencer.phase, model.sequencer.t,
                    model.sequencer.sample} ^ (11'b1 << flop);
    force model.sequencer.sample = forced_state[0];
    force model.sequencer.t = forced_state[8:1];
    force model.sequencer.phase = forced_state[9];
    force model.sequencer.sample_copy_b = forced_state[10];
    #(hold);
    release model.sequencer.sample;
    release model.sequencer.t;
    release model.sequencer.phase;
    release model.sequencer.sample_copy_b;
    released = 1'b1;
    #1;
    if (!split_upset && cycle_lines() == 1 && sample === 1'b1) begin
      t_known = 1'b0;
      mode = RUN;
      cycle = 0;
    end
  endtask

  // Waits for the state to recover, then applies the input of the next conversion
  task automatic recover(input string what, input int next_code);
    repeat (3 * RECOVERY_EDGES) begin
      if (mode == RUN) break;
      @(posedge clk);
      #2;
    end
    if (mode != RUN) begin
      check(1'b0, $sformatf("%s never recovered", what));
      reset_pulse();
      @(cycle_zero);
    end
    if (!(cycle == 0 && $realtime - last_rise < PERIOD / 4)) @(cycle_zero);
    #(last_rise + PERIOD / 4 - $realtime);
    apply(centre(next_code));
    required[next_code] = 1'b1;
  endtask

  // Upset offset after the rising edge of cycle at_cycle, then the first full conversion after it
  task automatic upset(input int flop, input int at_cycle, input realtime offset, input realtime hold,
                       input int next_code);
    @(cycle_zero);
    #(PERIOD / 4);
    apply(centre(400));
    if (at_cycle != 0) wait_cycle(at_cycle);
    #(last_rise + offset - $realtime);
    disturb(flop, hold);
    recover($sformatf("upset of state flop %0d in cycle %0d", flop, at_cycle), next_code);
  endtask

  // Upset in the low phase of the first sample cycle after a reset in cycle 3
  task automatic reset_upset(input int flop, input int next_code);
    @(cycle_zero);
    #(PERIOD / 4);
    apply(centre(450));
    wait_cycle(3);
    #(PERIOD / 4);
    reset_pulse();
    @(cycle_zero);
    #(5 * PERIOD / 8);
    disturb(flop, PERIOD / 8);
    recover($sformatf("upset of state flop %0d after reset", flop), next_code);
  endtask

  task automatic reset_pulse;
    rst_n = 1'b0;
    #(PERIOD / 10);
    rst_n = 1'b1;
  endtask

  // Reset in cycle at_cycle of a conversion, then the first full conversion after it
  task automatic reset_during(input int at_cycle, input int next_code);
    @(cycle_zero);
    #(PERIOD / 4);
    apply(centre(450));
    wait_cycle(at_cycle);
    #(PERIOD / 4);
    reset_pulse();
    convert(centre(next_code));
  endtask

  // Power-down
  // Every pd edge falls in the middle of a clock phase. The wake input is applied half a
  // cycle before the edge that ends the sample cycle, so a sample taken one edge early reads
  // the input of the sleep instead.
  localparam realtime HIGH_PHASE = PERIOD / 4;
  localparam realtime LOW_PHASE = 3 * PERIOD / 4;

  task automatic wake_input(input int code);
    repeat (2) @(posedge clk);
    #(HIGH_PHASE);
    apply(centre(code));
    required[code] = 1'b1;
  endtask

  task automatic sleep_from(input int at_cycle, input logic low_phase, input int sleep_edges,
                            input int before_code, input int wake_code);
    @(cycle_zero);
    #(HIGH_PHASE);
    apply(centre(before_code));
    wait_cycle(at_cycle);
    #(low_phase ? LOW_PHASE : HIGH_PHASE);
    pd = 1'b1;
    repeat (sleep_edges) @(posedge clk);
    #(low_phase ? HIGH_PHASE : LOW_PHASE);
    pd = 1'b0;
    wake_input(wake_code);
  endtask

  // A pd pulse of one cycle that falls in cycle at_cycle, before the state parks
  task automatic pulse_into(input int at_cycle, input logic low_phase, input int before_code,
                            input int wake_code);
    @(cycle_zero);
    #(HIGH_PHASE);
    apply(centre(before_code));
    wait_cycle((at_cycle + 9) % 10);
    #(low_phase ? LOW_PHASE : HIGH_PHASE);
    pd = 1'b1;
    #(PERIOD);
    pd = 1'b0;
    wake_input(wake_code);
  endtask

  // An upset in sleep after pd parked the state from cycle at_cycle, then the wake. An upset of
  // a sample flop can drop the wake conversion, so that wake is not counted.
  task automatic sleep_upset(input int flop, input int at_cycle, input int wake_code);
    @(cycle_zero);
    #(HIGH_PHASE);
    apply(centre(450));
    wait_cycle(at_cycle);
    #(HIGH_PHASE);
    pd = 1'b1;
    repeat (6) @(posedge clk);
    #(LOW_PHASE);
    disturb(flop, PERIOD / 8);
    repeat (6) @(posedge clk);
    #(HIGH_PHASE);
    pd = 1'b0;
    #1;
    if (split_upset) wake_armed = 1'b0;
    recover($sformatf("upset of state flop %0d in sleep from cycle %0d", flop, at_cycle), wake_code);
  endtask

  // An upset in the one cycle that a pd pulse in cycle at_cycle parks the state for
  task automatic pulse_upset(input int flop, input int at_cycle, input int next_code);
    @(cycle_zero);
    #(HIGH_PHASE);
    apply(centre(450));
    wait_cycle(at_cycle);
    #(HIGH_PHASE);
    pd = 1'b1;
    #(PERIOD);
    pd = 1'b0;
    repeat (4) begin
      if (mode == SLEEP) break;
      @(posedge clk);
      #2;
    end
    if (mode != SLEEP) begin
      check(1'b0, $sformatf("pd pulse in cycle %0d never parked the state", at_cycle));
    end else begin
      #(LOW_PHASE - 2);
      disturb(flop, PERIOD / 8);
      wake_armed = 1'b0;
    end
    recover($sformatf("upset of state flop %0d parked by a pulse in cycle %0d", flop, at_cycle),
            next_code);
  endtask

  int upset_cycles[4] = '{0, 1, 4, 9};
  int codes[16] = '{0, 1, 255, 256, 510, 511, 2, 127, 128, 383, 384, 509, 100, 170, 300, 431};

  // Reset is asserted as an event, so that the clock gate's latch is cleared before the first edge.
  initial begin
    #1;
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;

    // Codes of both signs and both ends
    foreach (codes[index]) convert(centre(codes[index]));
    convert(-1.2);
    convert(1.2);
    convert(centre(254));
    convert(centre(257));

    // Every state flop upset early in cycles 0, 1, 4 and 9, sample raised late in every bit
    // cycle, and either sample flop dropped in the first sample cycle after a reset
    foreach (upset_cycles[index])
      for (int flop = 0; flop < 11; flop++)
        upset(flop, upset_cycles[index], upset_cycles[index] == 0 ? 3 * PERIOD / 8 : PERIOD / 8,
              PERIOD / 8, 300 + 11 * index + flop);
    for (int at_cycle = 1; at_cycle < 10; at_cycle++)
      upset(0, at_cycle, PERIOD - 400.0, 200.0, 350 + at_cycle);
    reset_upset(0, 360);
    reset_upset(10, 361);

    // Every state flop upset in sleep parked from every cycle, and in the one cycle that a pd
    // pulse parks the state for
    for (int at_cycle = 0; at_cycle < 10; at_cycle++)
      for (int flop = 0; flop < 11; flop++) begin
        sleep_upset(flop, at_cycle, 400 + 11 * at_cycle + flop);
        pulse_upset(flop, at_cycle, 100 + 11 * at_cycle + flop);
      end

    // Reset in mid-conversion and just before done
    reset_during(5, 30);
    reset_during(9, 31);

    // pd raised in every cycle, a few cycles of sleep
    for (int at_cycle = 0; at_cycle < 10; at_cycle++)
      sleep_from(at_cycle, at_cycle % 2, 6, 40 + at_cycle, 200 + 20 * at_cycle);

    // pd falling in every cycle
    for (int at_cycle = 0; at_cycle < 10; at_cycle++)
      pulse_into(at_cycle, (at_cycle + 1) % 2, 60 + at_cycle, 210 + 20 * at_cycle);

    // Duty cycling, pd raised half a phase after done rises
    convert(centre(80));
    for (int round = 0; round < 3; round++) begin
      @(cycle_zero);
      #(HIGH_PHASE);
      pd = 1'b1;
      repeat (20) @(posedge clk);
      #(LOW_PHASE);
      pd = 1'b0;
      wake_input(81 + round);
    end

    // Pulses shorter than a cycle: across a rising edge, across a falling edge, inside a phase
    @(cycle_zero);
    #(HIGH_PHASE);
    apply(centre(90));
    wait_cycle(3);
    #(LOW_PHASE);
    pd = 1'b1;
    #(PERIOD / 2);
    pd = 1'b0;
    wake_input(91);
    convert(centre(92));
    wait_cycle(5);
    #(HIGH_PHASE);
    pd = 1'b1;
    #(PERIOD / 2);
    pd = 1'b0;
    convert(centre(93));
    wait_cycle(6);
    #(PERIOD * 0.15);
    pd = 1'b1;
    #(PERIOD * 0.2);
    pd = 1'b0;

    // pd high through a reset and its release
    @(cycle_zero);
    #(HIGH_PHASE);
    apply(centre(94));
    wait_cycle(4);
    #(HIGH_PHASE);
    pd = 1'b1;
    #(PERIOD / 2);
    rst_n = 1'b0;
    #(PERIOD * 2);
    rst_n = 1'b1;
    repeat (6) @(posedge clk);
    #(HIGH_PHASE);
    pd = 1'b0;
    wake_input(95);

    // Reset pulse in sleep
    @(cycle_zero);
    #(HIGH_PHASE);
    pd = 1'b1;
    repeat (6) @(posedge clk);
    #(HIGH_PHASE);
    reset_pulse();
    repeat (6) @(posedge clk);
    #(LOW_PHASE);
    pd = 1'b0;
    wake_input(96);

    // pd falling during reset
    @(cycle_zero);
    #(HIGH_PHASE);
    pd = 1'b1;
    repeat (6) @(posedge clk);
    #(LOW_PHASE);
    rst_n = 1'b0;
    #(PERIOD);
    pd = 1'b0;
    #(PERIOD);
    rst_n = 1'b1;
    convert(centre(97));

    // rst_n released with pd high
    @(cycle_zero);
    #(HIGH_PHASE);
    apply(centre(450));
    wait_cycle(6);
    #(HIGH_PHASE);
    rst_n = 1'b0;
    #(PERIOD / 2);
    pd = 1'b1;
    #(PERIOD);
    rst_n = 1'b1;
    repeat (8) @(posedge clk);
    #(HIGH_PHASE);
    pd = 1'b0;
    wake_input(98);

    // Long sleep
    sleep_from(3, 1'b0, 60, 451, 99);

    // Last result
    @(cycle_zero);
    @(cycle_zero);
    #(PERIOD * 2);

    foreach (required[code])
      if (required[code])
        check(verified[code], $sformatf("code %0d was never read correctly", code));
    check(!wake_armed, "no done after the last wake");
    $display("wakes after 11 cycles: %0d, after 12 cycles: %0d", wakes[0], wakes[1]);
    $display("checks made: %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(PERIOD * 20000);
    $fatal(1, "sequencer_bench: stimulus did not finish");
  end

endmodule
