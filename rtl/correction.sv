// Pipeline digital correction
`timescale 1ns/1ps

module correction (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [5:0] hi,
  input  logic [5:0] lo,
  input  logic [2:0] flash,
  output logic [7:0] dout,
  output logic       valid
);

  // Encode a stage decision as b = D + 1. Both comparators high cannot occur
  // with ordered thresholds, and is read as the middle code.
  function automatic logic [1:0] stage_code(input logic high, input logic low);
    stage_code = {high & ~low, ~(high ^ low)};
  endfunction

  // Count flash ones so that a bubble is tolerated
  function automatic logic [1:0] ones(input logic [2:0] thermometer);
    ones = {1'b0, thermometer[0]} + {1'b0, thermometer[1]} + {1'b0, thermometer[2]};
  endfunction

  logic [1:0] stage2_fall, stage4_fall, stage6_fall;
  logic [7:0] stage1_delay;
  logic [5:0] stage2_delay, stage3_delay;
  logic [3:0] stage4_delay, stage5_delay;
  logic [1:0] stage6_delay, flash_count;
  logic [3:0] valid_delay;
  logic [8:0] sum;

  // Capture even stages
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      stage2_fall <= '0;
      stage4_fall <= '0;
      stage6_fall <= '0;
    end else begin
      stage2_fall <= stage_code(hi[1], lo[1]);
      stage4_fall <= stage_code(hi[3], lo[3]);
      stage6_fall <= stage_code(hi[5], lo[5]);
    end

  // Capture odd stages and flash, align to the flash
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      stage1_delay <= '0;
      stage2_delay <= '0;
      stage3_delay <= '0;
      stage4_delay <= '0;
      stage5_delay <= '0;
      stage6_delay <= '0;
      flash_count  <= '0;
    end else begin
      stage1_delay <= {stage1_delay[5:0], stage_code(hi[0], lo[0])};
      stage2_delay <= {stage2_delay[3:0], stage2_fall};
      stage3_delay <= {stage3_delay[3:0], stage_code(hi[2], lo[2])};
      stage4_delay <= {stage4_delay[1:0], stage4_fall};
      stage5_delay <= {stage5_delay[1:0], stage_code(hi[4], lo[4])};
      stage6_delay <= stage6_fall;
      flash_count  <= ones(flash);
    end

  // Add with stage weights
  assign sum = {stage1_delay[7:6], 6'b0} + {stage2_delay[5:4], 5'b0}
             + {stage3_delay[5:4], 4'b0} + {stage4_delay[3:2], 3'b0}
             + {stage5_delay[3:2], 2'b0} + {stage6_delay, 1'b0}
             + {7'b0, flash_count};

  // Register code and valid flag
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      valid_delay <= '0;
      valid       <= 1'b0;
      dout        <= '0;
    end else begin
      valid_delay <= {valid_delay[2:0], 1'b1};
      valid       <= valid_delay[3];
      dout        <= sum[8] ? 8'd255 : sum[7:0];
    end

endmodule
