`timescale 1ps/1fs

module hcg_dtc #(
  parameter int DTC_BASE = 32,
  parameter int G_AT_16 = 126233,
  parameter int N2_RESET = 16,
  parameter int RATIO_RESET = 5299,
  parameter int RATIO_SHIFT = 14,
  parameter int DITHER_STEP = 13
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
  localparam int PLACE_WIDTH = $clog2(DITHER_STEP);
  localparam int DITHER_WIDTH = PLACE_WIDTH + 1;

  logic [30:0] lfsr;
  logic [10:0] fresh;
  logic [PLACE_WIDTH-1:0] step_part;
  logic signed [DITHER_WIDTH-1:0] dither_ahead, dither_next;
  logic half_ahead, half_next, half_now;
  logic [17:0] period, period_at;
  logic [9:0] half_code;
  logic signed [9:0] rounding;
  logic [2:0] product, position;
  logic [16:0] multiplicand;
  logic [13:0] multiplier;
  logic signed [29:0] partial, partial_next, addend_high, addend_low;
  logic [16:0] kp_ratio, ki_ratio, multiplicand_next;
  logic signed [25:0] rounding_ratio;
  logic signed [16:0] kp_rounding, ki_rounding;
  logic signed [13:0] multiplier_next;
  logic signed [DITHER_WIDTH+15:0] ratio_dither;
  logic signed [30:0] subtract_sum;
  logic signed [13:0] subtract_next, subtract_now;
  logic signed [DITHER_WIDTH+17:0] kp_sum, ki_sum;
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
  // to the step give each place 78 or 79 chances in 1024.
  assign step_part = PLACE_WIDTH'((15'(fresh[9:0]) * 15'(DITHER_STEP)) >> 10);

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

  // the period is read from a table of constants, because a product with the
  // factor in the loop would be a multiplier of its own
  always_comb
    case (n2)
      5'd10:   period_at = period_of(5'd10);
      5'd11:   period_at = period_of(5'd11);
      5'd12:   period_at = period_of(5'd12);
      5'd13:   period_at = period_of(5'd13);
      5'd14:   period_at = period_of(5'd14);
      5'd15:   period_at = period_of(5'd15);
      default: period_at = period_of(5'd16);
    endcase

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
      dither_ahead <= dither_on ? (fresh[10] ? DITHER_WIDTH'(step_part) : DITHER_WIDTH'(step_part) - DITHER_WIDTH'(DITHER_STEP))
                                : '0;
      dither_next <= dither_ahead;
      half_ahead <= fresh[10];
      half_next <= half_ahead;
      half_now <= half_next;
    end

  // products of r
  // one multiplier, two bits of the multiplier a cycle from the top, forms in
  // turn kp r, ki r, r e, (kp r) e and (ki r) e, 7 cycles each. r moves by at
  // most 2^-RATIO_SHIFT of a reading a cycle, so these may trail it by a round
  // of 35 cycles, and only the products with the small d are formed every cycle.
  // kp r and ki r are held in 2^-5 of the cancel's unit per dtc code, their e
  // products in 2^-5 of the cancel's unit and r e in 2^-25 tdc steps.
  always_comb
    case (product)
      3'd4:    begin multiplicand_next = 17'(ratio);  multiplier_next = 14'(kp); end
      3'd0:    begin multiplicand_next = 17'(ratio);  multiplier_next = 14'(ki); end
      3'd1:    begin multiplicand_next = 17'(ratio);  multiplier_next = 14'(rounding); end
      3'd2:    begin multiplicand_next = kp_ratio;    multiplier_next = 14'(rounding); end
      default: begin multiplicand_next = ki_ratio;    multiplier_next = 14'(rounding); end
    endcase

  // the top bit of the multiplier weighs -2^13
  assign addend_high = !multiplier[13] ? '0 : position == 3'd6 ? -(30'(multiplicand) << 1) : 30'(multiplicand) << 1;
  assign addend_low = multiplier[12] ? 30'(multiplicand) : '0;
  assign partial_next = (partial <<< 2) + addend_high + addend_low;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      product <= 3'd4;
      position <= '0;
      multiplicand <= '0;
      multiplier <= '0;
      partial <= '0;
      kp_ratio <= '0;
      ki_ratio <= '0;
      rounding_ratio <= '0;
      kp_rounding <= '0;
      ki_rounding <= '0;
    end else if (position == 3'd0) begin
      case (product)
        3'd0:    kp_ratio <= 17'((partial_next + 30'sd1024) >>> 11);
        3'd1:    ki_ratio <= 17'((partial_next + 30'sd1024) >>> 11);
        3'd2:    rounding_ratio <= 26'(partial_next);
        3'd3:    kp_rounding <= 17'((partial_next + 30'sd256) >>> 9);
        default: ki_rounding <= 17'((partial_next + 30'sd256) >>> 9);
      endcase
      product <= product == 3'd4 ? 3'd0 : product + 3'd1;
      position <= 3'd6;
      multiplicand <= multiplicand_next;
      multiplier <= multiplier_next;
      partial <= '0;
    end else begin
      position <= position - 3'd1;
      multiplier <= multiplier << 2;
      partial <= partial_next;
    end

  // r (d + e) in 2^-8 tdc steps, with r d of this cycle's r
  assign ratio_dither = $signed({1'b0, ratio}) * (DITHER_WIDTH+16)'(dither_ahead);
  assign subtract_sum = (31'(ratio_dither) <<< 9) + 31'(rounding_ratio) + 31'sd65536;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      subtract_next <= '0;
      subtract_now <= '0;
    end else begin
      subtract_next <= 14'(subtract_sum >>> 17);
      subtract_now <= subtract_next;
    end

  // gains times the subtracted term, in 2^-8 fine codes, for the reading of
  // this edge
  assign kp_sum = $signed({1'b0, kp_ratio}) * (DITHER_WIDTH+18)'(dither_next) + (DITHER_WIDTH+18)'(kp_rounding)
                  + (DITHER_WIDTH+18)'(16);
  assign ki_sum = $signed({1'b0, ki_ratio}) * (DITHER_WIDTH+18)'(dither_next) + (DITHER_WIDTH+18)'(ki_rounding)
                  + (DITHER_WIDTH+18)'(16);

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      kp_cancel <= '0;
      ki_cancel <= '0;
    end else begin
      kp_cancel <= 18'(kp_sum >>> 5);
      ki_cancel <= 18'(ki_sum >>> 5);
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
