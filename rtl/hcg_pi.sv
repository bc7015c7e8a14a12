`timescale 1ps/1fs

module hcg_pi #(
  parameter int FRAC = 8,
  parameter int KP = 576,
  parameter int KI = 16,
  parameter int FINE_PRESET = 128
) (
  input  logic              ref_clk,
  input  logic              rst_n,
  input  logic              hold,
  input  logic [15:0]       q,
  output logic signed [4:0] reading,
  output logic [7:0]        fine,
  output logic              sat_hi,
  output logic              sat_lo
);

  localparam int WIDTH = FRAC + 16;
  localparam logic signed [WIDTH-1:0] ACC_MAX = WIDTH'(255) <<< FRAC;
  localparam logic signed [WIDTH-1:0] ACC_PRESET = WIDTH'(FINE_PRESET) <<< FRAC;
  localparam logic signed [WIDTH-1:0] KP_FIXED = WIDTH'(KP);
  localparam logic signed [WIDTH-1:0] KI_FIXED = WIDTH'(KI);

  logic [15:0] q_fall;
  logic [4:0] ones;
  logic signed [WIDTH-1:0] acc, acc_sum, acc_next, level, dithered, code;
  logic [FRAC-1:0] residue;

  // tdc capture
  // reset to the set point pattern, so the first cycle after release reads zero.
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) q_fall <= 16'h00ff;
    else        q_fall <= q;

  // reading decode
  // q[15] high means div was already high a whole line before ref. with q[0]
  // high as well the rising edge has left the line and the reading is +8. with
  // q[0] low the falling edge is in the line, so the rising edge went by more
  // than half a period ago and the next one is less than half a period away.
  // that is late (-8), the same as all zeros, so the sign holds over the whole
  // period. otherwise the rising edge is in the line and a count of ones
  // tolerates bubbles.
  function automatic logic [4:0] count_ones(input logic [14:0] bits);
    count_ones = '0;
    for (int k = 0; k < 15; k++) count_ones = count_ones + 5'(bits[k]);
  endfunction

  assign ones = count_ones(q_fall[14:0]);
  assign reading = q_fall[15] ? (q_fall[0] ? 5'sd8 : -5'sd8) : $signed(ones) - 5'sd8;

  // integrator
  always_comb begin
    acc_sum = acc - KI_FIXED * WIDTH'(reading);
    if (acc_sum > ACC_MAX)  acc_next = ACC_MAX;
    else if (acc_sum < 0)   acc_next = '0;
    else                    acc_next = acc_sum;
  end

  // proportional path and error-feedback dither
  always_comb begin
    level = acc_next - KP_FIXED * WIDTH'(reading);
    dithered = level + WIDTH'({1'b0, residue});
    code = dithered >>> FRAC;
  end

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      acc <= ACC_PRESET;
      residue <= '0;
      fine <= 8'(FINE_PRESET);
    end else if (!hold) begin
      acc <= acc_next;
      residue <= dithered[FRAC-1:0];
      if (code > 255)    fine <= 8'd255;
      else if (code < 0) fine <= 8'd0;
      else               fine <= code[7:0];
    end

  assign sat_hi = (acc == ACC_MAX);
  assign sat_lo = (acc == 0);

endmodule
