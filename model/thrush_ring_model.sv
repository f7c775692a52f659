// Converter real-number model
`timescale 1ns/1ps

module thrush_ring_model #(
  parameter PARAMETERS = "thrush_ring_model.txt",
  parameter int    SEED = 1
) (
  input  real        vin,
  input  logic       clk,
  input  logic       rst_n,
  output logic [7:0] dout,
  output logic       valid
);

  localparam int STAGES = 6;

  // Cs equals Cf, so an error at the summing node reaches the residue doubled
  localparam real NOISE_GAIN = 2.0;

  // Comparator lines rise this long after the edge that makes them decide, and fall this
  // long after the next edge, when the comparator clock resets them
  localparam realtime DECISION = 3.0;
  localparam realtime RESET = 2.0;

  real vdd, vrefp, vcm, vrefn, noise_rms;
  real gain_error [1:STAGES];
  real cap_mismatch [1:STAGES];
  real rest [1:STAGES];
  real injection [1:STAGES];
  real deadzone [1:STAGES];
  real hi_offset [1:STAGES];
  real lo_offset [1:STAGES];
  real flash_offset [1:3];

  // Read the parameters, every one exactly once
  localparam int COUNT = 5 + 7 * STAGES + 3;

  initial begin : read_parameters
    int file, count, index;
    string line, name;
    real value;
    bit given [COUNT];

    file = $fopen(PARAMETERS, "r");
    if (file == 0) $fatal(1, "thrush_ring_model: cannot open %0s", PARAMETERS);
    while ($fgets(line, file) != 0) begin
      count = $sscanf(line, "%s %g", name, value);
      if (count <= 0 || name.substr(0, 0) == "#") continue;
      if (count != 2) $fatal(1, "thrush_ring_model: %0s: no value in '%0s'", PARAMETERS, line);

      index = -1;
      if (name == "vdd") begin vdd = value; index = 0; end
      if (name == "vrefp") begin vrefp = value; index = 1; end
      if (name == "vcm") begin vcm = value; index = 2; end
      if (name == "vrefn") begin vrefn = value; index = 3; end
      if (name == "noise_rms") begin noise_rms = value; index = 4; end
      for (int stage = 1; stage <= STAGES; stage++) begin
        if (name == $sformatf("stage%0d_gain_error", stage)) begin
          gain_error[stage] = value;
          index = 5 + 7 * (stage - 1);
        end
        if (name == $sformatf("stage%0d_cap_mismatch", stage)) begin
          cap_mismatch[stage] = value;
          index = 6 + 7 * (stage - 1);
        end
        if (name == $sformatf("stage%0d_rest", stage)) begin
          rest[stage] = value;
          index = 7 + 7 * (stage - 1);
        end
        if (name == $sformatf("stage%0d_injection", stage)) begin
          injection[stage] = value;
          index = 8 + 7 * (stage - 1);
        end
        if (name == $sformatf("stage%0d_deadzone", stage)) begin
          deadzone[stage] = value;
          index = 9 + 7 * (stage - 1);
        end
        if (name == $sformatf("stage%0d_hi_offset", stage)) begin
          hi_offset[stage] = value;
          index = 10 + 7 * (stage - 1);
        end
        if (name == $sformatf("stage%0d_lo_offset", stage)) begin
          lo_offset[stage] = value;
          index = 11 + 7 * (stage - 1);
        end
      end
      for (int comparator = 1; comparator <= 3; comparator++)
        if (name == $sformatf("flash%0d_offset", comparator)) begin
          flash_offset[comparator] = value;
          index = 5 + 7 * STAGES + comparator - 1;
        end

      if (index < 0) $fatal(1, "thrush_ring_model: %0s: unknown parameter %0s", PARAMETERS, name);
      if (given[index]) $fatal(1, "thrush_ring_model: %0s: %0s given twice", PARAMETERS, name);
      given[index] = 1'b1;
    end
    $fclose(file);

    for (int index = 0; index < COUNT; index++)
      if (!given[index])
        $fatal(1, "thrush_ring_model: %0s lacks parameter %0d of %0d", PARAMETERS, index + 1, COUNT);
  end

  // Ladder tap k of eight
  function automatic real tap(int k);
    return vrefn + k * (vrefp - vrefn) / 8.0;
  endfunction

  // Stage decision, -1, 0 or +1, from its upper and lower comparator
  function automatic int decide(int stage, real held);
    if (held > tap(5) + hi_offset[stage]) return 1;
    if (held < tap(3) + lo_offset[stage]) return -1;
    return 0;
  endfunction

  // Stage residue. The flip-around MDAC gives (1 + gain error)((2 + m) x - (1 + m) dac) about
  // VCM for a capacitor ratio Cs/Cf of 1 + m. The amplifier rests off its auto-zero level and
  // the switches inject charge. The ring amplifier stops at the near edge of its dead zone,
  // coming from its reset level VCM, and the output cannot leave the rails.
  function automatic real residue(int stage, real held, int decision);
    real x, dac, target, band, stopped;
    x = held - vcm;
    dac = decision > 0 ? vrefp - vcm : decision < 0 ? vrefn - vcm : 0.0;
    target = vcm + (1.0 + gain_error[stage])
                   * ((2.0 + cap_mismatch[stage]) * x - (1.0 + cap_mismatch[stage]) * dac)
           + NOISE_GAIN * rest[stage] + injection[stage];
    band = NOISE_GAIN * deadzone[stage] / 2.0;
    stopped = target > vcm ? target - band : target < vcm ? target + band : target;
    return stopped < 0.0 ? 0.0 : stopped > vdd ? vdd : stopped;
  endfunction

  real        residue_of [1:STAGES];
  // Sampling noise is drawn in nanovolts
  int         state = SEED;
  logic [5:0] hi = '0, lo = '0;
  logic [2:0] flash = '0;

  // Convert a stage and drive its comparator lines
  task automatic convert(int stage, real held);
    int decision;
    decision = decide(stage, held);
    residue_of[stage] = residue(stage, held, decision);
    hi[stage - 1] <= #(DECISION) decision > 0;
    lo[stage - 1] <= #(DECISION) decision < 0;
  endtask

  // Reset a stage's comparator lines
  task automatic clear(int stage);
    hi[stage - 1] <= #(RESET) 1'b0;
    lo[stage - 1] <= #(RESET) 1'b0;
  endtask

  // Sample the input and run the odd stages and the flash on the falling edge
  always @(negedge clk) begin
    for (int stage = 2; stage <= STAGES; stage += 2) clear(stage);
    for (int comparator = 1; comparator <= 3; comparator++)
      flash[comparator - 1] <= #(DECISION)
        residue_of[6] > tap(2 * comparator) + flash_offset[comparator];
    convert(1, vin + 1e-9 * $dist_normal(state, 0, $rtoi(noise_rms * 1e9)));
    convert(3, residue_of[2]);
    convert(5, residue_of[4]);
  end

  // Run the even stages on the rising edge
  always @(posedge clk) begin
    for (int stage = 1; stage <= STAGES; stage += 2) clear(stage);
    flash <= #(RESET) '0;
    convert(2, residue_of[1]);
    convert(4, residue_of[3]);
    convert(6, residue_of[5]);
  end

  correction correction (
    .clk   (clk),
    .rst_n (rst_n),
    .hi    (hi),
    .lo    (lo),
    .flash (flash),
    .dout  (dout),
    .valid (valid)
  );

endmodule
