// Quantizer logic with flat vectors for ngspice d_cosim.

module dhalo_trim_cosim (
    input  logic [8:0]  in,   // {rst_n, clk, d[6:0]}
    output logic [30:0] out   // {done, hold_n, cal_n, trim[27:0]}
);

  logic hold;
  logic cal;

  // The ngspice decks start settled, so the bias wait and the trial waits are short. The code
  // output has no place in the vector, which every deck shares.
  dhalo_logic #(.SETTLE_CLOCKS(4), .WAIT_CLOCKS(2)) quantizer_logic (
      .clk  (in[7]),
      .rst_n(in[8]),
      .d    (in[6:0]),
      .done (out[30]),
      .hold (hold),
      .cal  (cal),
      .trim (out[27:0]),
      .code ()
  );

  // d_cosim holds every output low until its first event, so hold and cal leave inverted and the
  // operating point is solved with both asserted, as in reset.
  assign out[29] = !hold;
  assign out[28] = !cal;

endmodule
