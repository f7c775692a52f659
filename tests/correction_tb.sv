// Correction logic pattern check
`timescale 1ns/1ps

module correction_tb;

  localparam int PLAN = 4096;
  localparam int LATENCY = 5;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [5:0] hi, lo;
  logic [2:0] flash;
  logic [7:0] dout;
  logic       valid;

  correction dut (.*);

  realtime period = 200.0;
  int      cycle = -1;
  bit      driving = 1'b0;
  bit      idle_random = 1'b1;

  logic [5:0] plan_hi [PLAN];
  logic [5:0] plan_lo [PLAN];
  logic [2:0] plan_flash [PLAN];

  int seed = 20240611;
  int failures = 0;
  int checked_codes = 0;

  function automatic int expected_code(int n);
    int code = 0;
    for (int i = 0; i < 6; i++) begin
      int b = 1;
      if (plan_hi[n][i] && !plan_lo[n][i]) b = 2;
      else if (plan_lo[n][i] && !plan_hi[n][i]) b = 0;
      code += b * (64 >> i);
    end
    code += int'(plan_flash[n][0]) + int'(plan_flash[n][1]) + int'(plan_flash[n][2]);
    return code > 255 ? 255 : code;
  endfunction

  task automatic fail(string message);
    failures++;
    if (failures <= 20) $display("FAIL at %0.1f ns: %s", $realtime, message);
  endtask

  // Set one sample's decisions
  task automatic plan(int n, logic [5:0] high, logic [5:0] low, logic [2:0] thermometer);
    plan_hi[n] = high;
    plan_lo[n] = low;
    plan_flash[n] = thermometer;
  endtask

  // Fill random plan, then directed samples
  initial begin
    void'($urandom(seed));
    for (int n = 0; n < PLAN; n++)
      plan(n, 6'($urandom), 6'($urandom), 3'($urandom));
    for (int f = 0; f < 8; f++) plan(10 + f, 6'h00, 6'h00, 3'(f));
    plan(18, 6'h3f, 6'h00, 3'b111);
    plan(19, 6'h00, 6'h3f, 3'b000);
    plan(20, 6'h3f, 6'h3f, 3'b011);
    for (int i = 0; i < 6; i++) begin
      plan(21 + 3 * i, 6'(1 << i), 6'h00, 3'b000);
      plan(22 + 3 * i, 6'h00, 6'(1 << i), 3'b000);
      plan(23 + 3 * i, 6'(1 << i), 6'h3f, 3'b001);
    end
  end

  // Run the clock
  always begin
    #(period / 2) clk = 1'b1;
    #(period / 2) clk = 1'b0;
  end

  // Drive comparator lines after each edge. Stage i (flash as 7) holds the
  // decision of sample n from half edge 2n+i until just after half edge
  // 2n+i+1, where it is captured. In the other half period the line carries
  // random values, so that a capture on the wrong edge cannot pass.
  task automatic drive(int half_edge);
    int n;
    realtime delay;
    logic [1:0] pair;
    logic [2:0] thermometer;
    if (!driving) return;
    for (int i = 1; i <= 7; i++) begin
      delay = 0.1 + 1.4 * real'($urandom % 1001) / 1000.0;
      if (half_edge >= i && (half_edge - i) % 2 == 0) begin
        n = (half_edge - i) / 2;
        pair = i <= 6 ? {plan_hi[n][i - 1], plan_lo[n][i - 1]} : 2'b00;
        thermometer = plan_flash[n];
      end else if (idle_random) begin
        pair = 2'($urandom);
        thermometer = 3'($urandom);
      end else begin
        pair = 2'b00;
        thermometer = 3'b000;
      end
      if (i <= 6) begin
        hi[i - 1] <= #(delay) pair[1];
        lo[i - 1] <= #(delay) pair[0];
      end else begin
        flash <= #(delay) thermometer;
      end
    end
  endtask

  // Check the code a quarter period after a rising edge whenever valid is high. The
  // model bench owns the checks of valid, reset and unknown outputs.
  task automatic check(int m);
    int n = m - LATENCY;
    #(period / 4);
    if (valid !== 1'b1) return;
    checked_codes++;
    if (n < 0)
      fail($sformatf("edge %0d valid before any sample reached the output", m));
    else if (dout !== 8'(expected_code(n)))
      fail($sformatf("edge %0d sample %0d code %0d, expected %0d",
                     m, n, dout, expected_code(n)));
  endtask

  always @(posedge clk) begin
    cycle++;
    drive(2 * cycle);
    fork
      check(cycle);
    join_none
  end

  always @(negedge clk) drive(2 * cycle + 1);

  // Run phases
  initial begin
    $display("correction_tb: power-up with unknown inputs under reset");
    repeat (2) @(posedge clk);
    driving = 1'b1;
    repeat (2) @(posedge clk);

    // Release in the high phase
    #37.0 rst_n = 1'b1;

    $display("correction_tb: 5 MHz, directed and random samples");
    repeat (700) @(posedge clk);

    $display("correction_tb: comparators reset to low between decisions");
    idle_random = 1'b0;
    repeat (300) @(posedge clk);
    idle_random = 1'b1;

    $display("correction_tb: 10 MHz, random samples");
    @(negedge clk) period = 100.0;
    repeat (700) @(posedge clk);
    #(period / 2);

    if (checked_codes < 1600)
      fail($sformatf("too few checks, %0d codes", checked_codes));
    $display("correction_tb: %0d codes checked", checked_codes);
    $display("failures = %0d", failures);
    if (failures != 0 && !$test$plusargs("no_fatal"))
      $fatal(1, "correction_tb: %0d failures", failures);
    $display("correction_tb: end of run");
    $finish;
  end

endmodule
