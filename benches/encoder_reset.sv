`timescale 1ps/1ps

module encoder_reset;

  localparam int HALF_PERIOD = 1000;  // clk_half at 500 MHz
  localparam int STOPPED_CHECKS = 3;
  localparam int RESET_CYCLES = 8;
  localparam int RUN_CYCLES = 12;

  logic        clock = 1'b0;
  logic        clock_enable = 1'b1;
  logic        clk_half;
  logic        rst_n = 1'b1;
  logic [30:0] therm = 'x;
  logic [4:0]  code0;
  logic [4:0]  code1;
  int          unknown_outputs = 0;
  int          checks = 0;
  int          seed = 4099;

  assign clk_half = clock & clock_enable;

  encoder dut (
    .clk_half(clk_half),
    .rst_n   (rst_n),
    .therm   (therm),
    .code0   (code0),
    .code1   (code1)
  );

  task automatic count_unknown();
    for (int i = 0; i < 5; i++) begin
      if (code0[i] !== 1'b0 && code0[i] !== 1'b1) unknown_outputs++;
      if (code1[i] !== 1'b0 && code1[i] !== 1'b1) unknown_outputs++;
    end
    checks++;
  endtask

  // CLOCK
  initial begin
    #(HALF_PERIOD / 4);
    forever begin
      clock = !clock;
      #(HALF_PERIOD);
    end
  end

  // SEQUENCE
  initial begin
    // Unknown inputs fill the pipeline with x before reset
    repeat (6) @(posedge clock);

    // Reset with clk_half held low, as the divider holds it while rst_n is low
    @(negedge clock);
    clock_enable = 1'b0;
    #(HALF_PERIOD / 2) rst_n = 1'b0;
    repeat (STOPPED_CHECKS) begin
      @(posedge clock);
      #1 count_unknown();
    end

    // Reset with the clock running and unknown inputs
    @(negedge clock);
    clock_enable = 1'b1;
    repeat (2) @(posedge clock);
    repeat (RESET_CYCLES) begin
      @(posedge clock);
      #1 count_unknown();
    end

    // Release with random inputs
    @(negedge clock);
    #(HALF_PERIOD / 2) rst_n = 1'b1;
    repeat (RUN_CYCLES) begin
      @(posedge clock);
      #1 count_unknown();
    end

    if (checks != STOPPED_CHECKS + RESET_CYCLES + RUN_CYCLES) $fatal(1, "made %0d checks", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  // Random inputs from release on, changing midway between clk_half edges
  initial begin
    wait (rst_n === 1'b0);
    @(posedge rst_n);
    therm = $random(seed);
    forever begin
      #(HALF_PERIOD);
      therm = $random(seed);
    end
  end

endmodule
