// Model conversions from a list of input levels
`timescale 1ns/1ps

module model_tb #(
  parameter MODEL_PARAMETERS = "thrush_ring_model.txt",
  parameter int    MODEL_SEED = 1
);

  // Conversion n is sampled on falling edge FIRST + n, as in the staircase deck, and its
  // code is read a quarter period after the LATENCY-th rising edge that follows
  localparam int FIRST = 3;
  localparam int LATENCY = 5;

  real        vin = 0.9;
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [7:0] dout;
  logic       valid;
  realtime    period = 200.0;

  thrush_ring_model #(.PARAMETERS(MODEL_PARAMETERS), .SEED(MODEL_SEED)) dut (.*);

  real   levels [$];
  string levels_file, codes_file;
  int    codes;

  // Read the levels
  initial begin : read_levels
    int file;
    real level;
    if (!$value$plusargs("levels=%s", levels_file)) $fatal(1, "model_tb: no +levels=FILE");
    if (!$value$plusargs("codes=%s", codes_file)) $fatal(1, "model_tb: no +codes=FILE");
    if ($value$plusargs("period_ns=%f", period) && period <= 0.0)
      $fatal(1, "model_tb: period_ns must be positive");
    file = $fopen(levels_file, "r");
    if (file == 0) $fatal(1, "model_tb: cannot open %s", levels_file);
    while ($fscanf(file, "%f", level) == 1) levels.push_back(level);
    if (!$feof(file)) $fatal(1, "model_tb: %s holds a line that is not a number", levels_file);
    $fclose(file);
    if (levels.size() == 0) $fatal(1, "model_tb: %s holds no levels", levels_file);
    $display("model_tb: %0d levels from %s, clock period %0.1f ns", levels.size(), levels_file,
             period);
  end

  // Run the clock and release reset between edges
  initial begin
    #(period / 2);
    forever begin
      clk = 1'b1;
      #(period / 2) clk = 1'b0;
      #(period / 2);
    end
  end

  initial #(0.75 * period) rst_n = 1'b1;

  // Set each level a quarter period after the edge that sampled the one before
  initial begin
    #(1);
    for (int n = 0; n < levels.size(); n++) begin
      #((FIRST - 0.75 + n) * period - $realtime);
      vin = levels[n];
    end
  end

  // Read each code at its latency
  initial begin
    #(1);
    codes = $fopen(codes_file, "w");
    if (codes == 0) $fatal(1, "model_tb: cannot write %s", codes_file);
    for (int n = 0; n < levels.size(); n++) begin
      #((FIRST + n + LATENCY - 0.25) * period - $realtime);
      if ((^{valid, dout}) === 1'bx) $fatal(1, "model_tb: unknown output for conversion %0d", n);
      $fdisplay(codes, "%0d %.9f %0d %0d", n, levels[n], valid, dout);
      if (n % 16384 == 16383) $display("model_tb: %0d conversions", n + 1);
    end
    $fclose(codes);
    $display("model_tb: %0d codes written to %s", levels.size(), codes_file);
    $finish;
  end

endmodule
