`timescale 1ps/1fs

module hcg_dtc_reference #(
  parameter int DTC_BASE = 32,
  parameter int G_AT_16 = 91429,
  parameter int N2_RESET = 16,
  parameter int RATIO_RESET = 7316,
  parameter int RATIO_SHIFT = 14,
  parameter int DITHER_STEP = 9
) (
  input  logic               ref_clk,
  input  logic               rst_n,
  input  logic [4:0]         n2,
  input  logic               dither_on,
  input  logic               ratio_load,
  input  logic [15:0]        ratio_load_value,
  input  logic               run,
  input  logic signed [4:0]  reading,
  input  logic [11:0]        kp,
  input  logic [11:0]        ki,
  output logic [9:0]         code,
  output logic signed [17:0] kp_cancel,
  output logic signed [17:0] ki_cancel,
  output logic [15:0]        ratio
);

  // r is held with RATIO_FRAC fractional bits so that the smallest update, one
  // 2^-8 step of the reading, still moves it
  localparam int RATIO_FRAC = RATIO_SHIFT + 8;
  localparam logic [RATIO_FRAC-1:0] RATIO_MAX = '1;

  logic [30:0] lfsr;
  logic [10:0] fresh;
  logic [4:0] step_part;
  logic signed [5:0] dither_ahead, dither_next;
  logic half_ahead, half_next, half_now;
  logic [17:0] period, period_at;
  logic [9:0] half_code;
  logic signed [9:0] rounding;
  logic signed [14:0] offset_ahead;
  logic signed [31:0] subtract_product;
  logic signed [13:0] subtract_next, subtract_now;
  logic signed [25:0] kp_product, ki_product;
  logic signed [11:0] code_sum;
  logic [RATIO_FRAC-1:0] ratio_acc;
  logic signed [4:0] sample_reading;
  logic signed [13:0] sample_subtract;
  logic sample_half;
  logic sample_valid;
  logic signed [14:0] subtracted;
  logic signed [18:0] step;
  logic signed [RATIO_FRAC+1:0] ratio_sum;

  // lfsr
  // x^31 + x^28 + 1 stepped eleven times a cycle. 2^31 - 1 is prime, so the
  // steps keep the full period, and the feedback lag of 28 leaves the eleven
  // new bits independent of one another.
  always_comb
    for (int j = 0; j < 11; j++) fresh[10 - j] = lfsr[30 - j] ^ lfsr[27 - j];

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) lfsr <= 31'h2a5f_0c3d;
    else        lfsr <= {lfsr[19:0], fresh};

  // dither
  // the dither is uniform over two tdc steps of DITHER_STEP codes each, drawn
  // as a half (one bit) and a place inside the half (uniform over one step).
  // averaged over the place, the tdc reading is a straight line in the half
  // with the ratio as its slope whatever the phase error, so r learns from the
  // half alone. learned from the whole dither, r settled 9 % high, because
  // the loop holds the phase error inside a fraction of a step. ten bits scaled
  // to the step give each place 113 or 114 chances in 1024.
  assign step_part = 5'((15'(fresh[9:0]) * 15'(DITHER_STEP)) >> 10);

  // ilfd period in dtc codes, 2^-8
  function automatic logic [8:0] scale_of(input logic [4:0] ratio_n2);
    case (ratio_n2)
      5'd10:   scale_of = 9'd410;
      5'd11:   scale_of = 9'd372;
      5'd12:   scale_of = 9'd341;
      5'd13:   scale_of = 9'd315;
      5'd14:   scale_of = 9'd293;
      5'd15:   scale_of = 9'd273;
      default: scale_of = 9'd256;
    endcase
  endfunction

  function automatic logic [17:0] period_of(input logic [4:0] ratio_n2);
    period_of = 18'((28'(G_AT_16) * 28'(scale_of(ratio_n2)) + 28'd128) >> 8);
  endfunction

  assign period_at = period_of(n2);

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) period <= period_of(5'(N2_RESET));
    else        period <= period_at;

  // integer mode holds the residue at one half, so the code is the base plus
  // g / 2 rounded, and the rounding error e is a constant in 2^-9 codes
  assign half_code = 10'((period + 18'd256) >> 9);
  assign rounding = 10'((19'(half_code) << 9) - 19'(period));

  // dither pipeline
  // the dither of edge k + 2 is drawn on rising edge k, so its subtracted term
  // and the gain products are registered from rising-edge state a cycle each
  // and never add to the filter's half cycle
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      dither_ahead <= '0;
      dither_next <= '0;
      half_ahead <= 1'b0;
      half_next <= 1'b0;
      half_now <= 1'b0;
    end else begin
      dither_ahead <= dither_on ? (fresh[10] ? 6'(step_part) : 6'(step_part) - 6'(DITHER_STEP)) : 6'sd0;
      dither_next <= dither_ahead;
      half_ahead <= fresh[10];
      half_next <= half_ahead;
      half_now <= half_next;
    end

  // r (d + e) in 2^-8 tdc steps
  assign offset_ahead = (15'(dither_ahead) <<< 9) + 15'(rounding);
  assign subtract_product = $signed({1'b0, ratio_acc[RATIO_FRAC-1 -: 16]}) * 32'(offset_ahead);

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      subtract_next <= '0;
      subtract_now <= '0;
    end else begin
      subtract_next <= 14'((subtract_product + 32'sd65536) >>> 17);
      subtract_now <= subtract_next;
    end

  // gains times the subtracted term, in 2^-8 fine codes, for the reading of
  // this edge
  assign kp_product = $signed({1'b0, kp}) * 26'(subtract_next);
  assign ki_product = $signed({1'b0, ki}) * 26'(subtract_next);

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      kp_cancel <= '0;
      ki_cancel <= '0;
    end else begin
      kp_cancel <= 18'((kp_product + 26'sd128) >>> 8);
      ki_cancel <= 18'((ki_product + 26'sd128) >>> 8);
    end

  // dtc code
  // registered on the falling edge, after this edge has left the dtc, for the
  // next edge
  assign code_sum = 12'(DTC_BASE) + 12'(half_code) + 12'(dither_next);

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n)                code <= 10'(DTC_BASE) + 10'((period_of(5'(N2_RESET)) + 18'd256) >> 9);
    else if (code_sum < 0)     code <= '0;
    else if (code_sum > 1023)  code <= 10'd1023;
    else                       code <= code_sum[9:0];

  // ratio update
  // the reading of edge k arrives on the falling edge and is paired here with
  // that edge's half and subtracted term. r moves by 2^-RATIO_SHIFT of the
  // subtracted reading, up in the upper half and down in the lower. clipped
  // readings and cycles without the filter running leave r alone.
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      sample_reading <= '0;
      sample_subtract <= '0;
      sample_half <= 1'b0;
      sample_valid <= 1'b0;
    end else begin
      sample_reading <= reading;
      sample_subtract <= subtract_now;
      sample_half <= half_now;
      sample_valid <= run && dither_on && reading != 5'sd8 && reading != -5'sd8;
    end

  assign subtracted = (15'(sample_reading) <<< 8) - 15'(sample_subtract);
  assign step = sample_half ? 19'(subtracted) : -19'(subtracted);
  assign ratio_sum = $signed({2'b00, ratio_acc}) + (RATIO_FRAC+2)'(step);

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n)                      ratio_acc <= RATIO_FRAC'(RATIO_RESET) << (RATIO_FRAC - 16);
    else if (ratio_load)             ratio_acc <= RATIO_FRAC'(ratio_load_value) << (RATIO_FRAC - 16);
    else if (!sample_valid)          ratio_acc <= ratio_acc;
    else if (ratio_sum < 0)          ratio_acc <= '0;
    else if (ratio_sum[RATIO_FRAC])  ratio_acc <= RATIO_MAX;
    else                             ratio_acc <= ratio_sum[RATIO_FRAC-1:0];

  assign ratio = ratio_acc[RATIO_FRAC-1 -: 16];

endmodule
