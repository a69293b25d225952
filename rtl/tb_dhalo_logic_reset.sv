// Reset test of the quantizer logic in which no output may be unknown once reset is asserted.
`timescale 1ps / 1ps

module tb_dhalo_logic_reset;

  localparam int SETTLE_CLOCKS = 2560;
  localparam int RUN_LENGTH = 24;
  localparam int PERIOD = 3906;

  // DUT

  logic        clk = 1'bx;
  logic        rst_n = 1'bx;
  logic [6:0]  d = 7'bx;
  logic        done;
  logic        hold;
  logic        cal;
  logic [27:0] trim;
  logic [2:0]  code;
  logic        running = 1'b0;

  dhalo_logic dut (.clk, .rst_n, .d, .done, .hold, .cal, .trim, .code);

  always #(PERIOD / 2) if (running) clk = !clk;

  // CHECK

  int unknown = 0;
  int checks = 0;
  int pulses = 0;

  task automatic check();
    logic [33:0] outputs;
    outputs = {done, hold, cal, trim, code};
    checks++;
    for (int i = 0; i < 34; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
  endtask

  always @(posedge hold) if (done === 1'b1) pulses++;

  // SEQUENCE

  // Inputs start unknown, as at power-up. The comparators stay unknown through
  // the settle time and are random after it, until a run of all-high codes
  // that pulses hold. The reset then falls inside the run.
  initial begin
    #(3 * PERIOD);
    rst_n = 1'b0;
    #1 check();

    clk = 1'b0;
    running = 1'b1;
    repeat (4) @(negedge clk) check();

    rst_n = 1'b1;
    repeat (SETTLE_CLOCKS) @(negedge clk) check();

    repeat (100) begin
      d = $random;
      @(negedge clk) check();
    end

    d = 7'h7f;
    repeat (2 * RUN_LENGTH + 3) @(negedge clk) check();

    #(PERIOD / 4) rst_n = 1'b0;
    #1 check();
    d = 7'bx;
    repeat (3) @(negedge clk) check();
    rst_n = 1'b1;
    repeat (20) @(negedge clk) check();

    $display("checks: %0d, hold pulses: %0d", checks, pulses);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
