// Converter logic testbench
`timescale 1ns/1ps

module logic_tb #(
  parameter MODEL_PARAMETERS = "tests/cases/model_ideal.txt"
);

  localparam int LATENCY = 5;
  localparam int CYCLES = 16384;
  localparam int RUN = 40;
  localparam real VREFN = 0.3;
  localparam real VREFP = 1.5;
  localparam real LSB = (VREFP - VREFN) / 256.0;
  localparam bit RISING = 1'b0;
  localparam bit FALLING = 1'b1;

  real        vin = 0.9;
  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [7:0] dout;
  logic       valid;

  thrush_ring_model #(.PARAMETERS(MODEL_PARAMETERS), .SEED(1)) dut (.*);

  // Hold the release time far ahead until reset is first released
  realtime period = 200.0;
  realtime release_time = 1.0e15;
  realtime rise_time [CYCLES];
  real     sampled [CYCLES];
  int      cycle = -1;
  bit      reset_seen = 1'b0;
  real     levels [$];

  int seed = 7411;
  int failures = 0;
  int unknown_outputs = 0;
  int checked_codes = 0;
  int checked_reset = 0;

  function automatic int ideal_code(real level);
    real steps;
    steps = (level - VREFN) / LSB;
    if (steps < 0.0) return 0;
    if (steps >= 256.0) return 255;
    return $rtoi(steps);
  endfunction

  // Draw levels from 0.1 V to 1.7 V on a grid of 2^20 steps. The grid is offset by half a
  // step because code transitions fall on grid points, where rounding would pick the code.
  function automatic real random_level();
    int step;
    step = $random(seed) & 32'h000f_ffff;
    return VREFN - 0.2 + 1.6 * (step + 0.5) / 1048576.0;
  endfunction

  task automatic fail(string message);
    failures++;
    if (failures <= 10) $display("FAIL at %0.1f ns: %0s", $realtime, message);
  endtask

  // Count unknown outputs once reset has been asserted
  task automatic look_for_unknown(string where);
    if (reset_seen && (^{valid, dout}) === 1'bx) begin
      unknown_outputs++;
      fail($sformatf("unknown output %0s, valid %b dout %b", where, valid, dout));
    end
  endtask

  always @(valid, dout) look_for_unknown("on a change");

  // Queue the directed levels
  task automatic push_directed();
    for (int k = 0; k < 256; k++) levels.push_back(VREFN + (k + 0.5) * LSB);
    for (int k = 1; k < 256; k++) begin
      levels.push_back(VREFN + (k - 0.001) * LSB);
      levels.push_back(VREFN + (k + 0.001) * LSB);
    end

    // Ends of the range and beyond
    levels.push_back(VREFN - 0.001 * LSB);
    levels.push_back(VREFN);
    levels.push_back(VREFN + 0.001 * LSB);
    levels.push_back(VREFP - 0.001 * LSB);
    levels.push_back(VREFP);
    levels.push_back(VREFP + 0.001 * LSB);
    levels.push_back(0.29);
    levels.push_back(0.2);
    levels.push_back(0.1);
    levels.push_back(0.0);
    levels.push_back(1.51);
    levels.push_back(1.6);
    levels.push_back(1.7);
    levels.push_back(1.8);

    // Swing between the rails and the range ends
    for (int k = 0; k < 4; k++) begin
      levels.push_back(0.0);
      levels.push_back(1.8);
      levels.push_back(VREFN + 0.5 * LSB);
      levels.push_back(VREFP - 0.5 * LSB);
    end
  endtask

  // Set the next level in the high phase, away from the sampling edge
  task automatic apply_level(realtime delay);
    #(delay);
    if (levels.size() > 0) vin = levels.pop_front();
    else vin = random_level();
  endtask

  // Check the outputs against the ideal code and the reset history. Sample n is valid
  // when reset was last released before the rising edge that captured its stage 1.
  task automatic check(int m, realtime delay);
    int n, expected;
    bit expect_valid;
    n = m - LATENCY;
    #(delay);
    if (!reset_seen) return;
    if ((^{valid, dout}) === 1'bx) begin
      look_for_unknown($sformatf("at edge %0d", m));
      return;
    end

    if (!rst_n) begin
      checked_reset++;
      if (valid !== 1'b0 || dout !== 8'd0)
        fail($sformatf("edge %0d in reset, valid %b dout %0d", m, valid, dout));
      return;
    end

    expect_valid = n >= 0 && release_time < rise_time[n + 1];
    if (valid !== expect_valid) begin
      fail($sformatf("edge %0d sample %0d valid %b, expected %b", m, n, valid, expect_valid));
    end else if (expect_valid) begin
      checked_codes++;
      expected = ideal_code(sampled[n]);
      if (dout !== 8'(expected))
        fail($sformatf("edge %0d sample %0d at %0.6f V gives code %0d, expected %0d",
                       m, n, sampled[n], dout, expected));
    end
  endtask

  // Run the clock
  always begin
    #(period / 2) clk = 1'b1;
    #(period / 2) clk = 1'b0;
  end

  // Count rising edges, then set a level and check a quarter period later
  always @(posedge clk) begin
    cycle++;
    if (cycle >= CYCLES) $fatal(1, "logic_tb: more than %0d cycles", CYCLES);
    rise_time[cycle] = $realtime;
    fork
      apply_level(period / 4);
      check(cycle, period / 4);
    join_none
  end

  // Record the level that the model samples
  always @(negedge clk)
    if (cycle >= 0) sampled[cycle] = vin;

  task automatic after_edge(bit clock_edge, realtime offset);
    if (clock_edge == FALLING) @(negedge clk);
    else @(posedge clk);
    #(offset);
  endtask

  // Assert reset and check that it clears the outputs at once
  task automatic assert_reset();
    rst_n = 1'b0;
    reset_seen = 1'b1;
    #0.2;
    checked_reset++;
    if ((^{valid, dout}) === 1'bx) look_for_unknown("just after reset");
    else if (valid !== 1'b0 || dout !== 8'd0)
      fail($sformatf("reset did not clear at once, valid %b dout %0d", valid, dout));
  endtask

  task automatic release_reset();
    rst_n = 1'b1;
    release_time = $realtime;
  endtask

  // Reset across one or more rising edges, then run on
  task automatic reset_pulse(string name, bit assert_edge, realtime assert_offset, int edges,
                             bit release_edge, realtime release_offset);
    $display("logic_tb: %0.0f MHz, %0s", 1000.0 / period, name);
    after_edge(assert_edge, assert_offset);
    assert_reset();
    repeat (edges) @(posedge clk);
    after_edge(release_edge, release_offset);
    release_reset();
    repeat (RUN) @(posedge clk);
  endtask

  // Reset within one clock phase, then run on
  task automatic reset_glitch(string name, bit clock_edge, realtime offset, realtime width);
    $display("logic_tb: %0.0f MHz, %0s", 1000.0 / period, name);
    after_edge(clock_edge, offset);
    assert_reset();
    #(width - 0.2);
    release_reset();
    repeat (RUN) @(posedge clk);
  endtask

  // Releases stay 1 ns from a rising edge, as the correction logic requires
  task automatic reset_scenarios();
    realtime half, middle;
    half = period / 2;
    middle = 0.3 * period;
    reset_pulse("reset in the low phase, release in the high phase",
                FALLING, middle, 2, RISING, middle);
    reset_pulse("reset in the high phase, release in the low phase",
                RISING, middle, 1, FALLING, middle);
    reset_pulse("reset 1 ns after a rising edge, release 1 ns before one",
                RISING, 1.0, 3, FALLING, half - 1.0);
    reset_pulse("reset 1 ns before a falling edge, release 1 ns after one",
                RISING, half - 1.0, 1, FALLING, 1.0);
    reset_pulse("reset 1 ns after a falling edge, release 1 ns after a rising edge",
                FALLING, 1.0, 2, RISING, 1.0);
    reset_pulse("reset 1 ns before a rising edge, release 1 ns before a falling edge",
                FALLING, half - 1.0, 2, RISING, half - 1.0);
    reset_glitch("reset pulse within the high phase", RISING, 1.0, half - 2.0);
    reset_glitch("reset pulse within the low phase", FALLING, middle, 5.0);
  endtask

  // Run the directed levels and wait for their codes
  task automatic directed();
    $display("logic_tb: %0.0f MHz, directed levels", 1000.0 / period);
    push_directed();
    while (levels.size() > 0) @(posedge clk);
    repeat (LATENCY + 1) @(posedge clk);
  endtask

  // Run at 5 MHz from power-up
  initial begin
    $display("logic_tb: power-up at 5 MHz with reset released");
    repeat (3) @(posedge clk);
    reset_pulse("first reset", RISING, 0.3 * period, 2, FALLING, 0.3 * period);
    directed();
    $display("logic_tb: 5 MHz, random levels");
    repeat (1000) @(posedge clk);
    reset_scenarios();

    // Switch to 10 MHz without reset
    $display("logic_tb: 10 MHz without reset");
    @(negedge clk) period = 100.0;
    repeat (RUN) @(posedge clk);
    directed();
    $display("logic_tb: 10 MHz, random levels");
    repeat (1000) @(posedge clk);
    reset_scenarios();

    // Let the last check run, then report
    #(period);
    if (checked_codes < 3000 || checked_reset < 32)
      fail($sformatf("too few checks, %0d codes and %0d in reset", checked_codes, checked_reset));
    $display("logic_tb: %0d codes and %0d reset states checked", checked_codes, checked_reset);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    if (failures != 0 && !$test$plusargs("no_fatal"))
      $fatal(1, "logic_tb: %0d failures", failures);
    $display("logic_tb: end of run");
    $finish;
  end

endmodule
