// Splits the thermometer stream into an even and an odd word aligned to the rising edge of clk_half.
module encoder_demux (
  input  logic        clk_half,
  input  logic        rst_n,
  input  logic [30:0] therm,
  output logic [30:0] even_word,
  output logic [30:0] odd_word
);

  logic [30:0] even_sample;
  logic [30:0] odd_sample;

  // CAPTURE
  always_ff @(posedge clk_half or negedge rst_n)
    if (!rst_n) even_sample <= '0;
    else        even_sample <= therm;

  always_ff @(negedge clk_half or negedge rst_n)
    if (!rst_n) odd_sample <= '0;
    else        odd_sample <= therm;

  // RETIMING
  // The odd word has half a period from the falling edge, so it goes flop to flop with no logic between.
  always_ff @(posedge clk_half or negedge rst_n)
    if (!rst_n) begin
      even_word <= '0;
      odd_word  <= '0;
    end else begin
      even_word <= even_sample;
      odd_word  <= odd_sample;
    end

endmodule
