// Reset test of the trim search in which no output may be unknown once reset is asserted.
`timescale 1ps / 1ps

module tb_dhalo_trim_reset;

  localparam int SETTLE_CLOCKS = 2560;
  localparam int PERIOD = 3906;

  // DUT

  logic        clk = 1'bx;
  logic        rst_n = 1'bx;
  logic [6:0]  d = 7'bx;
  logic        done;
  logic        hold;
  logic        cal;
  logic [27:0] trim;
  logic        running = 1'b0;

  dhalo_trim dut (.clk, .rst_n, .d, .done, .hold, .cal, .trim);

  always #(PERIOD / 2) if (running) clk = !clk;

  // CHECK

  int unknown = 0;
  int checks = 0;

  task automatic check();
    logic [30:0] outputs;
    outputs = {done, hold, cal, trim};
    checks++;
    for (int i = 0; i < 31; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
  endtask

  // SEQUENCE

  // Inputs start unknown, as at power-up. The comparators stay unknown through
  // the settle time and are random after it.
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

    #(PERIOD / 4) rst_n = 1'b0;
    #1 check();
    d = 7'bx;
    repeat (3) @(negedge clk) check();
    rst_n = 1'b1;
    repeat (20) @(negedge clk) check();

    $display("checks: %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
