// Thermometer to binary encoder for the quantizer output code.

module dhalo_encoder (
    input  logic       clk,
    input  logic       reset_n,  // synchronized to clk
    input  logic       enable,   // trim search done
    input  logic [6:0] d,
    output logic [2:0] code
);

  // Bubble correction by a ones count, so a single bubble moves the code by exactly one LSB.
  logic [2:0] ones;

  always_comb begin
    ones = 3'd0;
    for (int k = 0; k < 7; k++) ones += 3'(d[k]);
  end

  // The code reads zero until the trim search is done, because d means nothing while hold is
  // asserted for the search.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)     code <= 3'd0;
    else if (!enable) code <= 3'd0;
    else              code <= ones;

endmodule
