// Removes single bubbles from a thermometer word with three-input majority votes.
module encoder_bubble (
  input  logic        clk_half,
  input  logic        rst_n,
  input  logic [30:0] raw_word,
  output logic [30:0] corrected_word
);

  logic [32:0] padded;  // one below tap 1, zero above tap 31
  logic [30:0] vote;

  assign padded = {1'b0, raw_word, 1'b1};

  always_comb
    for (int k = 0; k < 31; k++)
      vote[k] = (padded[k] & padded[k+1]) | (padded[k+1] & padded[k+2]) | (padded[k] & padded[k+2]);

  always_ff @(posedge clk_half or negedge rst_n)
    if (!rst_n) corrected_word <= '0;
    else        corrected_word <= vote;

endmodule
