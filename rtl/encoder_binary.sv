// Converts a 5-bit Gray code to binary.
module encoder_binary (
  input  logic       clk_half,
  input  logic       rst_n,
  input  logic [4:0] gray,
  output logic [4:0] code
);

  logic [4:0] code_next;

  assign code_next = gray ^ (gray >> 1) ^ (gray >> 2) ^ (gray >> 3) ^ (gray >> 4);

  always_ff @(posedge clk_half or negedge rst_n)
    if (!rst_n) code <= '0;
    else        code <= code_next;

endmodule
