`timescale 1ps/1fs

module hcg_lock (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       in1,
  input  logic       in2,
  output logic       locked,
  output logic [5:0] count
);

  localparam int LOCK_CYCLES = 32;
  localparam int LOSS_CYCLES = 4;

  logic in1_fall, in2_fall;
  logic [2:0] misses;
  logic lost;

  // window capture
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      in1_fall <= 1'b0;
      in2_fall <= 1'b1;
    end else begin
      in1_fall <= in1;
      in2_fall <= in2;
    end

  assign lost = locked && !in2_fall && misses == 3'(LOSS_CYCLES - 1);

  // run lengths
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      count <= '0;
      misses <= '0;
      locked <= 1'b0;
    end else if (!enable) begin
      count <= '0;
      misses <= '0;
      locked <= 1'b0;
    end else begin
      if (!in1_fall || lost)                  count <= '0;
      else if (count != 6'(LOCK_CYCLES))      count <= count + 6'd1;

      if (in2_fall)                           misses <= '0;
      else if (misses != 3'(LOSS_CYCLES - 1)) misses <= misses + 3'd1;

      if (lost)
        locked <= 1'b0;
      else if (in1_fall && count == 6'(LOCK_CYCLES - 1))
        locked <= 1'b1;
    end

endmodule
