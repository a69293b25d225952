// Self-checking testbench of the quantizer logic against a model of its three blocks.
`timescale 1ps / 1ps

module tb_dhalo_logic;

  // The DUT keeps its defaults, so these are the product's values.
  localparam int SETTLE_CLOCKS = 2560;
  localparam int RUN_LENGTH = 24;
  localparam int PULSE_CLOCKS = 2;
  localparam int SYNC_CLOCKS = 2;
  localparam int TRIAL_CLOCKS = 12;
  localparam int START_EDGE = SYNC_CLOCKS + SETTLE_CLOCKS;
  localparam int DONE_EDGE = START_EDGE + 4 * TRIAL_CLOCKS;
  localparam int PERIOD = 3906;
  localparam int LATCH_DELAY = 400;     // comparator clock to d
  localparam int RANDOM_RUNS = 30;
  localparam int NOISE_SIGMA = 60;      // hundredths of a trim step
  localparam int RANDOM_CODES = 6000;

  localparam logic [6:0] ALL_HIGH = 7'h7f;
  localparam logic [6:0] ALL_LOW = 7'h00;
  localparam logic [6:0] MIDDLE = 7'h0f;

  // DUT

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [6:0]  d = 7'b0;
  logic        done;
  logic        hold;
  logic        cal;
  logic [27:0] trim;
  logic [2:0]  code;

  dhalo_logic dut (.clk, .rst_n, .d, .done, .hold, .cal, .trim, .code);

  always #(PERIOD / 2) clk = !clk;

  // COMPARATORS DURING THE SEARCH

  // Comparator k decides 1 while 100 * code - 750 + offset[k] + noise < 0, in
  // hundredths of a trim step, so a larger code raises its threshold.
  int         seed = 20514;
  int         offset [7];
  int         sigma [7];
  logic [6:0] decided;

  function automatic logic decide(int k, int trim_code);
    int noise;
    noise = sigma[k] > 0 ? $dist_normal(seed, 0, sigma[k]) : 0;
    return 100 * trim_code - 750 + offset[k] + noise < 0;
  endfunction

  function automatic int ideal_code(int k);
    int ones;
    ones = 0;
    for (int trim_code = 0; trim_code < 16; trim_code++)
      ones += 100 * trim_code - 750 + offset[k] < 0;
    return ones > 0 ? ones - 1 : 0;
  endfunction

  // COMPARATORS AFTER THE SEARCH

  // Queued codes come first. Then random stretches follow: random bits, runs of one extreme
  // code up to RUN_LENGTH + 4 long, alternating extremes, and extreme runs broken now and then.
  logic [6:0] pattern [$];
  int         stretch_left = 0;
  int         stretch_kind;
  logic       stretch_high;

  function automatic int pick(int count);
    return ($random(seed) & 32'h7fff_ffff) % count;
  endfunction

  function automatic logic [6:0] next_code();
    if (pattern.size() > 0) return pattern.pop_front();
    if (stretch_left == 0) begin
      stretch_kind = pick(4);
      stretch_left = 1 + pick(RUN_LENGTH + 4);
      stretch_high = pick(2);
    end
    stretch_left--;
    case (stretch_kind)
      0: return 7'($random(seed));
      1: return stretch_high ? ALL_HIGH : ALL_LOW;
      2: begin
        stretch_high = !stretch_high;
        return stretch_high ? ALL_HIGH : ALL_LOW;
      end
      default: return pick(6) == 0 ? MIDDLE : stretch_high ? ALL_HIGH : ALL_LOW;
    endcase
  endfunction

  task automatic queue_codes(logic [6:0] value, int count);
    repeat (count) pattern.push_back(value);
  endtask

  // MODEL

  int         edge_count;
  logic [3:0] model_trim_code [7];
  logic [2:0] samples [7];
  logic       model_done;
  int         dissenting;
  logic [6:0] model_sample;     // code held by the input register
  int         model_run;        // equal extreme codes counted
  logic [6:0] model_run_code;
  int         model_pulse_left;
  logic [2:0] model_code;

  function automatic logic majority(logic [2:0] votes);
    return (votes[0] & votes[1]) | (votes[0] & votes[2]) | (votes[1] & votes[2]);
  endfunction

  function automatic logic [2:0] count_ones(logic [6:0] value);
    count_ones = 3'd0;
    for (int k = 0; k < 7; k++) count_ones += 3'(value[k]);
  endfunction

  // One block makes the decisions and steps the model, which records them at
  // the same edge. d itself changes LATCH_DELAY after the edge, so the model
  // reads the code that the DUT registers at this edge.
  always @(posedge clk) begin
    int phase;
    logic [3:0] bit_mask;

    if (model_done)
      decided = next_code();
    else
      for (int k = 0; k < 7; k++) decided[k] = decide(k, trim[4*k +: 4]);
    d <= #(LATCH_DELAY) decided;

    if (!rst_n) begin
      edge_count       = 0;
      model_done       = 1'b0;
      model_sample     = 7'b0;
      model_run        = 0;
      model_pulse_left = 0;
      model_code       = 3'd0;
      for (int k = 0; k < 7; k++) model_trim_code[k] = 4'd0;
    end else begin
      // Overload: codes seen before done or during a pulse are not counted.
      if (!model_done || model_pulse_left > 0) begin
        model_run = 0;
        if (model_pulse_left > 0) model_pulse_left--;
      end else if (model_sample == ALL_HIGH || model_sample == ALL_LOW) begin
        model_run = model_run > 0 && model_sample == model_run_code ? model_run + 1 : 1;
        model_run_code = model_sample;
        if (model_run == RUN_LENGTH) begin
          model_run = 0;
          model_pulse_left = PULSE_CLOCKS;
        end
      end else begin
        model_run = 0;
      end
      model_sample = d;

      // Encoder
      model_code = model_done ? count_ones(d) : 3'd0;

      // Search
      edge_count++;
      phase = edge_count - START_EDGE;
      if (phase == 0)
        for (int k = 0; k < 7; k++) model_trim_code[k] = 4'b1000;
      if (phase > 0 && phase <= 4 * TRIAL_CLOCKS && phase % TRIAL_CLOCKS == 0) begin
        bit_mask = 4'b1000 >> (phase / TRIAL_CLOCKS - 1);
        for (int k = 0; k < 7; k++) begin
          if (samples[k] != 3'b000 && samples[k] != 3'b111) dissenting++;
          model_trim_code[k] = (model_trim_code[k] & ~bit_mask) | (majority(samples[k]) ? bit_mask : 4'b0000)
                               | (bit_mask >> 1);
        end
        model_done = phase == 4 * TRIAL_CLOCKS;
      end
      if (phase >= 0 && phase < 4 * TRIAL_CLOCKS && phase % TRIAL_CLOCKS >= 8
          && phase % TRIAL_CLOCKS <= 10)
        for (int k = 0; k < 7; k++) samples[k][phase % TRIAL_CLOCKS - 8] = decided[k];
    end
  end

  // CHECKER

  int failures = 0;

  task automatic fail(string message);
    failures++;
    if (failures <= 10) $display("FAIL at %0t ps: %s", $time, message);
  endtask

  function automatic logic [27:0] model_trim();
    logic [27:0] packed_codes;
    for (int k = 0; k < 7; k++) packed_codes[4*k +: 4] = model_trim_code[k];
    return packed_codes;
  endfunction

  task automatic check_reset_values(string when);
    if (done !== 1'b0 || hold !== 1'b1 || cal !== 1'b1 || trim !== 28'b0 || code !== 3'd0)
      fail($sformatf("%s: done %b hold %b cal %b trim %h code %0d", when, done, hold, cal, trim, code));
  endtask

  always @(negedge clk) begin
    logic model_hold;
    model_hold = !model_done || model_pulse_left > 0;
    if (!rst_n)
      check_reset_values("in reset");
    else if (done !== model_done || hold !== model_hold || cal !== !model_done
             || trim !== model_trim() || code !== model_code)
      fail($sformatf("edge %0d: done %b hold %b cal %b trim %h code %0d, model done %b hold %b trim %h code %0d",
                     edge_count, done, hold, cal, trim, code, model_done, model_hold, model_trim(),
                     model_code));
  end

  // Checks that do not lean on the model: the pulse width, the earliest pulse after done, the
  // trim across a pulse, and the encoder on clean thermometer codes and single bubbles.
  int          since_done;      // clocks with done high
  int          high_clocks;     // clocks of the pulse under way
  int          first_pulse;     // since_done when the run's first pulse was seen
  int          pulses;          // pulses of the run
  logic [27:0] trim_at_done;
  logic [6:0]  encoded;         // code that the encoder registered at the last edge
  logic [7:0]  clean_seen = 8'b0;
  logic [6:0]  bubble_seen [8];

  initial for (int c = 0; c < 8; c++) bubble_seen[c] = 7'b0;

  always @(posedge clk) encoded <= d;

  task automatic check_encoder(logic [6:0] value);
    logic [6:0] clean;
    int distance;
    for (int c = 0; c < 8; c++) begin
      clean = 7'((1 << c) - 1);
      distance = count_ones(value ^ clean);
      if (distance == 0) begin
        clean_seen[c] = 1'b1;
        if (code !== 3'(c)) fail($sformatf("clean code %b encoded as %0d", value, code));
      end else if (distance == 1) begin
        for (int k = 0; k < 7; k++) if (value[k] != clean[k]) bubble_seen[c][k] = 1'b1;
        if ($isunknown(code) || int'(code) > c + 1 || int'(code) < c - 1)
          fail($sformatf("code %b, one bubble from %0d, encoded as %0d", value, c, code));
      end
    end
  endtask

  always @(negedge clk)
    if (!rst_n || done !== 1'b1) begin
      since_done  = 0;
      high_clocks = 0;
    end else begin
      since_done++;
      if (since_done == 1) trim_at_done = trim;
      else if (trim !== trim_at_done) fail("the trim changed after the search");

      if (hold === 1'b1) begin
        if (high_clocks == 0 && first_pulse == 0) first_pulse = since_done;
        if (high_clocks == 0 && since_done <= RUN_LENGTH)
          fail($sformatf("hold pulse %0d clocks after done", since_done - 1));
        high_clocks++;
      end else if (high_clocks > 0) begin
        if (high_clocks != PULSE_CLOCKS) fail($sformatf("hold pulse of %0d clocks", high_clocks));
        pulses++;
        high_clocks = 0;
      end

      if (since_done > 1) check_encoder(encoded);
    end

  // RUNS

  function automatic void check_trim_codes();
    for (int k = 0; k < 7; k++)
      if (sigma[k] == 0 && trim[4*k +: 4] !== 4'(ideal_code(k)))
        fail($sformatf("comparator %0d: code %0d, ideal %0d", k + 1, trim[4*k +: 4], ideal_code(k)));
  endfunction

  // Release the reset mid-period and run to the given edge. There the codes
  // are taken, and the reset is asserted again between two edges, where the
  // outputs must follow it at once. Codes left in the queue are dropped.
  task automatic run(int stop_edge, output logic [27:0] codes);
    pulses = 0;
    first_pulse = 0;
    @(negedge clk) rst_n = 1'b1;
    wait (edge_count == stop_edge);
    #1 codes = trim;
    if (stop_edge > DONE_EDGE) check_trim_codes();
    #(pick(PERIOD - 200) + 100);
    rst_n = 1'b0;
    #1 check_reset_values("just after the reset was asserted");
    repeat (2) @(posedge clk);
    pattern.delete();
    stretch_left = 0;
  endtask

  // Every clean code, then each of its single bubbles, with a middle code after each.
  task automatic queue_encoder_sweep();
    logic [6:0] clean;
    for (int c = 0; c < 8; c++) begin
      clean = 7'((1 << c) - 1);
      queue_codes(clean, 1);
      for (int k = 0; k < 7; k++) begin
        queue_codes(clean ^ 7'(1 << k), 1);
        queue_codes(MIDDLE, 1);
      end
    end
  endtask

  task automatic expect_pulses(int count, string what);
    if (pulses != count) fail($sformatf("%s: %0d hold pulses, expected %0d", what, pulses, count));
  endtask

  initial begin
    int noisy;
    logic [27:0] codes;

    // Range ends and codes next to a threshold. After the search: runs one code short, mixed
    // extremes, runs broken by a single bubble, every clean code and single bubble, runs of
    // exactly RUN_LENGTH, and one long run that pulses every RUN_LENGTH + 2 clocks because the
    // codes during a pulse are not counted.
    offset[0] = -4000;
    offset[1] = 4000;
    offset[2] = 0;
    offset[3] = 49;
    offset[4] = 51;
    offset[5] = 749;
    offset[6] = -751;
    for (int k = 0; k < 7; k++) sigma[k] = 0;
    queue_codes(MIDDLE, 3);
    queue_codes(ALL_HIGH, RUN_LENGTH - 1);
    queue_codes(MIDDLE, 1);
    queue_codes(ALL_LOW, RUN_LENGTH - 1);
    queue_codes(MIDDLE, 1);
    queue_codes(ALL_HIGH, 2);
    queue_codes(ALL_LOW, 1);
    queue_codes(ALL_HIGH, RUN_LENGTH - 3);
    queue_codes(MIDDLE, 1);
    for (int k = 0; k < RUN_LENGTH; k++) queue_codes(k % 2 ? ALL_LOW : ALL_HIGH, 1);
    queue_codes(MIDDLE, 1);
    queue_codes(ALL_HIGH, RUN_LENGTH - 1);
    queue_codes(7'h7e, 1);
    queue_codes(ALL_HIGH, RUN_LENGTH - 1);
    queue_codes(MIDDLE, 1);
    queue_encoder_sweep();
    queue_codes(ALL_HIGH, RUN_LENGTH);
    queue_codes(MIDDLE, 4);
    queue_codes(ALL_LOW, RUN_LENGTH);
    queue_codes(MIDDLE, 4);
    queue_codes(ALL_HIGH, RUN_LENGTH - 1);
    queue_codes(ALL_LOW, RUN_LENGTH);
    queue_codes(MIDDLE, 4);
    queue_codes(ALL_HIGH, 3 * (RUN_LENGTH + PULSE_CLOCKS));
    queue_codes(MIDDLE, 4);
    repeat (3) @(posedge clk);
    run(DONE_EDGE + pattern.size() + 2, codes);
    if (codes !== {4'd15, 4'd0, 4'd6, 4'd7, 4'd7, 4'd0, 4'd15})
      fail($sformatf("directed codes %h", codes));
    expect_pulses(6, "directed runs");
    if (clean_seen !== 8'hff) fail($sformatf("clean codes seen %b", clean_seen));
    for (int c = 0; c < 8; c++)
      if (bubble_seen[c] !== 7'h7f) fail($sformatf("bubbles seen about code %0d: %b", c, bubble_seen[c]));

    // Every comparator high through the search and after it, so the first pulse shows where the
    // count starts
    queue_codes(ALL_HIGH, RUN_LENGTH + 4);
    for (int k = 0; k < 7; k++) offset[k] = -4000;
    run(DONE_EDGE + RUN_LENGTH + 4, codes);
    if (first_pulse != RUN_LENGTH + 1)
      fail($sformatf("first pulse %0d clocks after done, expected %0d", first_pulse - 1, RUN_LENGTH));

    // Random offsets, two noisy comparators, some runs cut short, one long run of random codes
    for (int r = 0; r < RANDOM_RUNS; r++) begin
      noisy = r % 7;
      for (int k = 0; k < 7; k++) begin
        offset[k] = $dist_normal(seed, 0, 300);
        sigma[k] = k == noisy || k == (noisy + 3) % 7 ? NOISE_SIGMA : 0;
      end
      if (r % 5 == 4)  run(START_EDGE + pick(4 * TRIAL_CLOCKS), codes);
      else if (r == 0) run(DONE_EDGE + RANDOM_CODES, codes);
      else             run(DONE_EDGE + 64, codes);
      if (r == 0) begin
        if (pulses == 0) fail("no hold pulse in the random codes");
        $display("hold pulses in %0d random codes: %0d", RANDOM_CODES, pulses);
      end
    end

    if (dissenting == 0) fail("no vote had a dissenting sample, so the majority went untested");
    $display("dissenting votes: %0d", dissenting);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
