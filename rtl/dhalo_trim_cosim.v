// Trim search with flat vectors for ngspice d_cosim.

module dhalo_trim_cosim (
    input  logic [8:0]  in,   // {rst_n, clk, d[6:0]}
    output logic [30:0] out   // {done, hold, cal, trim[27:0]}
);

  // The ngspice decks start with the bias already settled.
  dhalo_trim #(.SETTLE_CLOCKS(16)) search (
      .clk  (in[7]),
      .rst_n(in[8]),
      .d    (in[6:0]),
      .done (out[30]),
      .hold (out[29]),
      .cal  (out[28]),
      .trim (out[27:0])
  );

endmodule
