`timescale 1ps/1ps

module encoder_bench;

  localparam int HALF_PERIOD = 1000;  // clk_half at 500 MHz
  localparam int LATENCY = 4;         // clk_half cycles from even capture to code0
  localparam int RANDOM_WORDS = 1000;
  localparam int NOISY_CODES = 1000;
  localparam int MAX_VECTORS = 8192;
  localparam int FIRST_SAMPLE = 4;    // first edge after reset release

  logic        clk_half = 1'b0;
  logic        rst_n = 1'b0;
  logic [30:0] therm = '0;
  logic [4:0]  code0;
  logic [4:0]  code1;

  logic [30:0] vectors [MAX_VECTORS];
  logic [30:0] stream [2 * MAX_VECTORS + 1];
  int          vector_count = 0;
  int          stream_length = 0;
  int          failures = 0;
  int          checked = 0;
  int          seed = 1859;

  encoder dut (
    .clk_half(clk_half),
    .rst_n   (rst_n),
    .therm   (therm),
    .code0   (code0),
    .code1   (code1)
  );

  // REFERENCE MODEL
  function automatic logic [30:0] thermometer(input int ones);
    thermometer = '0;
    for (int k = 0; k < ones; k++) thermometer[k] = 1'b1;
  endfunction

  function automatic logic [30:0] majority_vote(input logic [30:0] raw);
    int below, above, votes;
    for (int k = 0; k < 31; k++) begin
      below = (k == 0) ? 1 : raw[k-1];
      above = (k == 30) ? 0 : raw[k+1];
      votes = below + raw[k] + above;
      majority_vote[k] = (votes >= 2);
    end
  endfunction

  function automatic bit is_thermometer(input logic [30:0] word);
    return word == thermometer($countones(word));
  endfunction

  // A word that is no thermometer after the vote has no count of ones to compare with. The
  // expected code then follows the Gray windows taken from the Gray code table itself.
  function automatic logic [4:0] window_code(input logic [30:0] word);
    logic [4:0] gray;
    logic [4:0] gray_of_code;
    logic       tap_low, tap_high;
    int         low;
    gray = '0;
    for (int i = 0; i < 5; i++) begin
      low = -1;
      for (int v = 0; v <= 32; v++) begin
        gray_of_code = v[4:0] ^ (v[4:0] >> 1);
        if (v < 32 && gray_of_code[i] && low < 0) low = v;
        if ((v == 32 || !gray_of_code[i]) && low >= 0) begin
          tap_low = word[low-1];
          tap_high = (v > 31) ? 1'b0 : word[v-1];
          if (tap_low && !tap_high) gray[i] = 1'b1;
          low = -1;
        end
      end
    end
    window_code[4] = gray[4];
    for (int i = 3; i >= 0; i--) window_code[i] = window_code[i+1] ^ gray[i];
  endfunction

  function automatic logic [4:0] expected_code(input logic [30:0] raw);
    logic [30:0] corrected;
    corrected = majority_vote(raw);
    if (is_thermometer(corrected)) return $countones(corrected);
    return window_code(corrected);
  endfunction

  // VECTORS
  task automatic add_vector(input logic [30:0] word);
    if (vector_count >= MAX_VECTORS) $fatal(1, "vector table full");
    vectors[vector_count] = word;
    vector_count++;
  endtask

  task automatic build_vectors();
    logic [30:0] word;
    int ones;

    for (int n = 0; n <= 31; n++) begin
      add_vector(thermometer(n));
      for (int k = 0; k < 31; k++) begin
        word = thermometer(n);
        word[k] = !word[k];
        add_vector(word);
      end
    end

    for (int j = 0; j < RANDOM_WORDS; j++)
      add_vector($random(seed));

    // Bubbles within three taps of the transition, as a slow comparator makes them
    for (int j = 0; j < NOISY_CODES; j++) begin
      ones = {$random(seed)} % 32;
      word = thermometer(ones);
      for (int k = ones - 3; k < ones + 3; k++)
        if (k >= 0 && k < 31 && ({$random(seed)} % 4 == 0)) word[k] = !word[k];
      add_vector(word);
    end
  endtask

  // Every vector is sent twice, once as an even and once as an odd sample
  task automatic build_stream();
    for (int j = 0; j < vector_count; j++) stream[stream_length++] = vectors[j];
    if (vector_count % 2 == 0) stream[stream_length++] = '0;
    for (int j = 0; j < vector_count; j++) stream[stream_length++] = vectors[j];
  endtask

  // CLOCK AND RESET
  initial begin
    #(HALF_PERIOD / 4);
    forever begin
      clk_half = !clk_half;
      #(HALF_PERIOD);
    end
  end

  initial #4000 rst_n = 1'b1;

  // STIMULUS
  // Clock edge e is at HALF_PERIOD * (e + 1/4), rising for even e. Stream word j changes half
  // a period before edge FIRST_SAMPLE + j, which captures it.
  initial begin
    build_vectors();
    build_stream();
    #(HALF_PERIOD * FIRST_SAMPLE - HALF_PERIOD / 4);
    for (int j = 0; j < stream_length + 2 * LATENCY + 4; j++) begin
      therm = (j < stream_length) ? stream[j] : '0;
      #(HALF_PERIOD);
    end
  end

  // CHECK
  // Codes are read just before rising edge e. They were registered on edge e - 2 from the samples
  // of edges e - 2 - 2 * LATENCY and the falling edge after it.
  initial begin
    int edge_index;
    int sample;
    logic [4:0] expected0, expected1;
    wait (vector_count > 0 && stream_length > 0);
    @(posedge rst_n);
    edge_index = FIRST_SAMPLE;
    forever begin
      @(posedge clk_half);
      #(2 * HALF_PERIOD - 50);
      edge_index += 2;
      sample = edge_index - FIRST_SAMPLE - 2 * LATENCY - 2;
      if (sample >= 0 && sample + 1 < stream_length) begin
        expected0 = expected_code(stream[sample]);
        expected1 = expected_code(stream[sample + 1]);
        if (code0 !== expected0 || code1 !== expected1) begin
          failures++;
          if (failures <= 10)
            $display("mismatch at sample %0d: therm %b then %b, codes %0d %0d, expected %0d %0d",
                     sample, stream[sample], stream[sample + 1], code0, code1, expected0, expected1);
        end
        checked++;
      end
      if (sample + 1 >= stream_length) begin
        if (checked != stream_length / 2) $fatal(1, "checked %0d pairs of %0d", checked, stream_length / 2);
        $display("failures = %0d", failures);
        $finish;
      end
    end
  end

endmodule
