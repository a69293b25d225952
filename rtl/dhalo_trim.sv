// Start-up offset trim search for the seven quantizer comparators.

module dhalo_trim #(
    parameter int SETTLE_CLOCKS = 2560,  // 10 us at 256 MHz in hold and cal, for the bias and the DAC gate filters
    parameter int WAIT_CLOCKS = 8        // preamplifier and trim current settling after each trial bit
) (
    input  logic        clk,
    input  logic        reset_n,  // synchronized to clk
    input  logic [6:0]  d,
    output logic        done,
    output logic        hold,
    output logic        cal,
    output logic [27:0] trim
);

  localparam int COUNT_BITS = $clog2(SETTLE_CLOCKS + 1);
  localparam int STEP_BITS = $clog2(WAIT_CLOCKS + 4);

  // SEQUENCE

  logic [COUNT_BITS-1:0] settle_count;
  logic [3:0]            trial;         // one-hot bit under test, zero when idle
  logic [STEP_BITS-1:0]  step;          // clocks since the trial bit was set

  wire settling = settle_count != COUNT_BITS'(SETTLE_CLOCKS);
  wire start = settle_count == COUNT_BITS'(SETTLE_CLOCKS - 1);
  wire decide = trial != 4'b0000 && step == STEP_BITS'(WAIT_CLOCKS + 3);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      settle_count <= '0;
      trial        <= 4'b0000;
      step         <= '0;
      done         <= 1'b0;
    end else begin
      if (settling)
        settle_count <= settle_count + 1'b1;

      if (start) begin
        trial <= 4'b1000;
        step  <= '0;
      end else if (decide) begin
        trial <= trial >> 1;
        step  <= '0;
        done  <= trial[0];
      end else if (trial != 4'b0000) begin
        step <= step + 1'b1;
      end
    end

  // SAMPLES AND VOTE

  // The comparators can resolve late at their trip point, so d passes one
  // register before it is used. Samples then see the decisions made 8, 9 and
  // 10 clocks after the trial bit was set.
  logic [6:0] d_sync;
  logic [6:0] first_sample;
  logic [6:0] second_sample;
  logic [6:0] keep;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      d_sync        <= 7'b0;
      first_sample  <= 7'b0;
      second_sample <= 7'b0;
    end else begin
      d_sync <= d;
      if (step == STEP_BITS'(WAIT_CLOCKS + 1)) first_sample <= d_sync;
      if (step == STEP_BITS'(WAIT_CLOCKS + 2)) second_sample <= d_sync;
    end

  assign keep = (first_sample & second_sample) | (first_sample & d_sync) | (second_sample & d_sync);

  // TRIM CODES

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      trim <= 28'b0;
    end else begin
      for (int k = 0; k < 7; k++) begin
        if (start)
          trim[4*k +: 4] <= 4'b1000;
        else if (decide)
          trim[4*k +: 4] <= (trim[4*k +: 4] & ~trial) | (keep[k] ? trial : 4'b0000) | (trial >> 1);
      end
    end

  assign hold = !done;
  assign cal = !done;

endmodule
