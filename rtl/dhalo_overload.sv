// Overload detector that pulses hold after a run of equal extreme quantizer codes.

module dhalo_overload #(
    parameter int RUN_LENGTH = 24  // equal extreme codes in a row that start a pulse
) (
    input  logic       clk,
    input  logic       reset_n,  // synchronized to clk
    input  logic       enable,   // trim search done
    input  logic [6:0] d,
    output logic       pulse
);

  localparam int RUN_BITS = $clog2(RUN_LENGTH + 1);

  // EXTREME CODES

  // Only the two flags pass the input register, which also takes a late decision off the
  // count logic.
  logic all_high;
  logic all_low;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      all_high <= 1'b0;
      all_low  <= 1'b0;
    end else begin
      all_high <= &d;
      all_low  <= ~|d;
    end

  // RUN COUNT

  logic [RUN_BITS-1:0] run;       // equal extreme codes so far
  logic                run_high;  // the run is of all-high codes
  logic [1:0]          pulse_left;  // 11, then 01 over the pulse

  wire                extreme = all_high | all_low;
  wire                same = run != '0 && run_high == all_high;
  wire [RUN_BITS-1:0] run_next = !extreme ? '0 : same ? run + 1'b1 : RUN_BITS'(1);
  wire                trigger = run_next == RUN_BITS'(RUN_LENGTH);

  // Codes sampled while the pulse is high are not counted, so the count starts again after the
  // pulse and a pulse is never stretched.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      run        <= '0;
      run_high   <= 1'b0;
      pulse_left <= 2'b00;
    end else if (!enable || pulse_left != 2'b00) begin
      run        <= '0;
      pulse_left <= pulse_left >> 1;
    end else begin
      run      <= run_next;
      run_high <= all_high;
      if (trigger) pulse_left <= 2'b11;
    end

  // The pulse is taken from a single flop because hold resets the integrators and must not glitch.
  assign pulse = pulse_left[0];

endmodule
