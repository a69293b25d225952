// Quantizer logic with the trim search, the overload detector and the output encoder.

module dhalo_logic #(
    parameter int SETTLE_CLOCKS = 2560,  // 10 us at 256 MHz in hold and cal, for the bias and the DAC gate filters
    parameter int WAIT_CLOCKS = 8,       // preamplifier and trim current settling after each trial bit
    parameter int RUN_LENGTH = 24        // equal extreme codes in a row that pulse hold; a -1 dBFS tone gives at most 15 in the model
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [6:0]  d,
    output logic        done,
    output logic        hold,
    output logic        cal,
    output logic [27:0] trim,
    output logic [2:0]  code
);

  // RESET SYNCHRONIZER

  logic [1:0] reset_pipe;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_n = reset_pipe[1];

  // BLOCKS

  logic search_hold;
  logic overload_pulse;

  dhalo_trim #(.SETTLE_CLOCKS(SETTLE_CLOCKS), .WAIT_CLOCKS(WAIT_CLOCKS)) search (
      .clk,
      .reset_n,
      .d,
      .done,
      .hold(search_hold),
      .cal,
      .trim
  );

  dhalo_overload #(.RUN_LENGTH(RUN_LENGTH)) overload (
      .clk,
      .reset_n,
      .enable(done),
      .d,
      .pulse (overload_pulse)
  );

  dhalo_encoder encoder (
      .clk,
      .reset_n,
      .enable(done),
      .d,
      .code
  );

  // The overload pulse can only rise once search_hold has fallen, so the OR does not glitch.
  assign hold = search_hold | overload_pulse;

endmodule
