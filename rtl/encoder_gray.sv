// Encodes a thermometer word directly in 5-bit Gray code.
module encoder_gray (
  input  logic        clk_half,
  input  logic        rst_n,
  input  logic [30:0] level,
  output logic [4:0]  gray
);

  logic [63:1] threshold;  // threshold[k] is tap k, zero above tap 31
  logic [4:0]  gray_next;

  assign threshold = {32'b0, level};

  // Gray bit i is high for codes (4m+1)*2^i to (4m+3)*2^i - 1, so each window needs its lower
  // tap set and its upper tap clear. Every tap then feeds exactly one Gray bit.
  always_comb begin
    gray_next = '0;
    for (int i = 0; i < 5; i++)
      for (int m = 0; m < 8; m++)
        if (((4 * m + 1) << i) < 32)
          gray_next[i] = gray_next[i] | (threshold[(4 * m + 1) << i] & !threshold[(4 * m + 3) << i]);
  end

  always_ff @(posedge clk_half or negedge rst_n)
    if (!rst_n) gray <= '0;
    else        gray <= gray_next;

endmodule
