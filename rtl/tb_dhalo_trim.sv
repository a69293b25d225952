// Self-checking testbench of the trim search against a model of its sequence.
`timescale 1ps / 1ps

module tb_dhalo_trim;

  localparam int SETTLE_CLOCKS = 2560;
  localparam int SYNC_CLOCKS = 2;
  localparam int TRIAL_CLOCKS = 12;
  localparam int START_EDGE = SYNC_CLOCKS + SETTLE_CLOCKS;
  localparam int DONE_EDGE = START_EDGE + 4 * TRIAL_CLOCKS;
  localparam int PERIOD = 3906;
  localparam int LATCH_DELAY = 400;     // comparator clock to d
  localparam int RANDOM_RUNS = 30;
  localparam int NOISE_SIGMA = 60;      // hundredths of a trim step

  // DUT

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [6:0]  d = 7'b0;
  logic        done;
  logic        hold;
  logic        cal;
  logic [27:0] trim;

  dhalo_trim dut (.clk, .rst_n, .d, .done, .hold, .cal, .trim);

  always #(PERIOD / 2) clk = !clk;

  // COMPARATORS

  // Comparator k decides 1 while 100 * code - 750 + offset[k] + noise < 0, in
  // hundredths of a trim step, so a larger code raises its threshold.
  int   seed = 20514;
  int   offset [7];
  int   sigma [7];
  logic scramble = 1'b0;
  logic [6:0] decided;

  function automatic logic decide(int k, int code);
    int noise;
    noise = sigma[k] > 0 ? $dist_normal(seed, 0, sigma[k]) : 0;
    return 100 * code - 750 + offset[k] + noise < 0;
  endfunction

  function automatic int ideal_code(int k);
    int ones;
    ones = 0;
    for (int code = 0; code < 16; code++)
      ones += 100 * code - 750 + offset[k] < 0;
    return ones > 0 ? ones - 1 : 0;
  endfunction

  // MODEL OF THE SEQUENCE

  int         edge_count;
  logic [3:0] model_code [7];
  logic [2:0] samples [7];
  logic       model_done;
  int         dissenting;

  function automatic logic majority(logic [2:0] votes);
    return (votes[0] & votes[1]) | (votes[0] & votes[2]) | (votes[1] & votes[2]);
  endfunction

  // One block makes the decisions and steps the model, which records them at
  // the same edge.
  always @(posedge clk) begin
    int phase;
    logic [3:0] bit_mask;

    for (int k = 0; k < 7; k++)
      decided[k] = scramble ? $random(seed) : decide(k, trim[4*k +: 4]);
    d <= #(LATCH_DELAY) decided;

    if (!rst_n) begin
      edge_count = 0;
      model_done = 1'b0;
      for (int k = 0; k < 7; k++) model_code[k] = 4'd0;
    end else begin
      edge_count++;
      phase = edge_count - START_EDGE;
      if (phase == 0)
        for (int k = 0; k < 7; k++) model_code[k] = 4'b1000;
      if (phase > 0 && phase <= 4 * TRIAL_CLOCKS && phase % TRIAL_CLOCKS == 0) begin
        bit_mask = 4'b1000 >> (phase / TRIAL_CLOCKS - 1);
        for (int k = 0; k < 7; k++) begin
          if (samples[k] != 3'b000 && samples[k] != 3'b111) dissenting++;
          model_code[k] = (model_code[k] & ~bit_mask) | (majority(samples[k]) ? bit_mask : 4'b0000)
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
    for (int k = 0; k < 7; k++) packed_codes[4*k +: 4] = model_code[k];
    return packed_codes;
  endfunction

  task automatic check_reset_values(string when);
    if (done !== 1'b0 || hold !== 1'b1 || cal !== 1'b1 || trim !== 28'b0)
      fail($sformatf("%s: done %b hold %b cal %b trim %h", when, done, hold, cal, trim));
  endtask

  always @(negedge clk) begin
    if (!rst_n)
      check_reset_values("in reset");
    else if (done !== model_done || hold !== !model_done || cal !== !model_done
             || trim !== model_trim())
      fail($sformatf("edge %0d: done %b hold %b cal %b trim %h, model done %b trim %h",
                     edge_count, done, hold, cal, trim, model_done, model_trim()));
  end

  // RUNS

  function automatic int pick(int count);
    return ($random(seed) & 32'h7fff_ffff) % count;
  endfunction

  function automatic void check_codes();
    for (int k = 0; k < 7; k++)
      if (sigma[k] == 0 && trim[4*k +: 4] !== 4'(ideal_code(k)))
        fail($sformatf("comparator %0d: code %0d, ideal %0d", k + 1, trim[4*k +: 4], ideal_code(k)));
  endfunction

  // Release the reset mid-period and run to the given edge. There the codes
  // are taken, and the reset is asserted again between two edges, where the
  // outputs must follow it at once.
  task automatic run(int stop_edge, output logic [27:0] codes);
    @(negedge clk) rst_n = 1'b1;
    wait (edge_count == stop_edge);
    #1 codes = trim;
    if (stop_edge > DONE_EDGE) check_codes();
    #(pick(PERIOD - 200) + 100);
    rst_n = 1'b0;
    #1 check_reset_values("just after the reset was asserted");
    repeat (2) @(posedge clk);
  endtask

  // The comparators output random bits once the search is done.
  always @(posedge clk or negedge rst_n)
    if (!rst_n)                            scramble <= 1'b0;
    else if (edge_count >= DONE_EDGE + 1) scramble <= 1'b1;

  initial begin
    int noisy;
    logic [27:0] codes;

    // Range ends and codes next to a threshold
    offset[0] = -4000;
    offset[1] = 4000;
    offset[2] = 0;
    offset[3] = 49;
    offset[4] = 51;
    offset[5] = 749;
    offset[6] = -751;
    for (int k = 0; k < 7; k++) sigma[k] = 0;
    repeat (3) @(posedge clk);
    run(DONE_EDGE + 64, codes);
    if (codes !== {4'd15, 4'd0, 4'd6, 4'd7, 4'd7, 4'd0, 4'd15})
      fail($sformatf("directed codes %h", codes));

    // Random offsets, two noisy comparators, some runs cut short
    for (int r = 0; r < RANDOM_RUNS; r++) begin
      noisy = r % 7;
      for (int k = 0; k < 7; k++) begin
        offset[k] = $dist_normal(seed, 0, 300);
        sigma[k] = k == noisy || k == (noisy + 3) % 7 ? NOISE_SIGMA : 0;
      end
      if (r % 5 == 4) run(START_EDGE + pick(4 * TRIAL_CLOCKS), codes);
      else            run(DONE_EDGE + 64, codes);
    end

    if (dissenting == 0) fail("no vote had a dissenting sample, so the majority went untested");
    $display("dissenting votes: %0d", dissenting);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
