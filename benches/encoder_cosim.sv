`timescale 1ps/1ps

// The Icarus bridge of d_cosim misplaces bits in ports wider than 32, so the clock and reset
// take a port of their own ahead of the taps.
module encoder_cosim (
  input  wire [1:0]  control,   // clk_half, rst_n
  input  wire [30:0] taps,      // therm[30:0]
  output wire [9:0]  codes      // code1, code0
);

  encoder core (
    .clk_half(control[1]),
    .rst_n   (control[0]),
    .therm   (taps),
    .code0   (codes[4:0]),
    .code1   (codes[9:5])
  );

endmodule
