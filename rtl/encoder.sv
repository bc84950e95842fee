// Encodes the 31-bit thermometer of the flash ADC into two 5-bit codes per clk_half period.
module encoder (
  input  logic        clk_half,
  input  logic        rst_n,
  input  logic [30:0] therm,
  output logic [4:0]  code0,
  output logic [4:0]  code1
);

  logic [30:0] even_word;
  logic [30:0] odd_word;
  logic [30:0] even_corrected;
  logic [30:0] odd_corrected;
  logic [4:0]  even_gray;
  logic [4:0]  odd_gray;

  // DEMUX AND RETIMING
  encoder_demux demux (
    .clk_half (clk_half),
    .rst_n    (rst_n),
    .therm    (therm),
    .even_word(even_word),
    .odd_word (odd_word)
  );

  // BUBBLE CORRECTION
  encoder_bubble even_bubble (
    .clk_half      (clk_half),
    .rst_n         (rst_n),
    .raw_word      (even_word),
    .corrected_word(even_corrected)
  );

  encoder_bubble odd_bubble (
    .clk_half      (clk_half),
    .rst_n         (rst_n),
    .raw_word      (odd_word),
    .corrected_word(odd_corrected)
  );

  // GRAY ENCODING
  encoder_gray even_encoder (
    .clk_half(clk_half),
    .rst_n   (rst_n),
    .level   (even_corrected),
    .gray    (even_gray)
  );

  encoder_gray odd_encoder (
    .clk_half(clk_half),
    .rst_n   (rst_n),
    .level   (odd_corrected),
    .gray    (odd_gray)
  );

  // BINARY OUTPUT
  encoder_binary even_binary (
    .clk_half(clk_half),
    .rst_n   (rst_n),
    .gray    (even_gray),
    .code    (code0)
  );

  encoder_binary odd_binary (
    .clk_half(clk_half),
    .rst_n   (rst_n),
    .gray    (odd_gray),
    .code    (code1)
  );

endmodule
