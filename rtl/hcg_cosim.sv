`timescale 1ps/1fs

module hcg_cosim #(
  parameter int BAND_STEP = 180,
  parameter int N2_RESET = 16,
  parameter int BAND_PRESET = 16,
  parameter int FINE_PRESET = 128,
  parameter int ILFD_PRESET = 8,
  parameter int DCC_PRESET = 16,
  parameter int MAP_OFFSET_RESET = -1,
  parameter int KP_AT_16 = 179,
  parameter int KI_AT_16 = 4,
  parameter bit TRACK_AT_RESET = 1'b0,
  parameter int FD_GAIN_AT_16 = 37,
  parameter int BAND_GAIN_AT_16 = 53,
  parameter int EARLY_STOP_COUNT = 19,
  parameter int B_CHECK = 3,
  parameter int GEAR_CYCLES = 4,
  parameter int GEAR_SHIFT = 3,
  parameter int DTC_BASE = 32,
  parameter int G_AT_16 = 126233,
  parameter int RATIO_RESET = 5299,
  parameter int RATIO_SHIFT = 14,
  parameter int DITHER_STEP = 13
) (
  input  logic [22:0] din,
  output logic [31:0] dout,
  output logic [15:0] dtc_out
);

  // the register port is tied off, so every register keeps its reset value.
  // status, state and read data have no bit in the output vectors. bits 15:10
  // of dtc_out are held low for the fractional mode's carry and mode bits.
  assign dtc_out[15:10] = '0;

  /* verilator lint_off PINCONNECTEMPTY */
  hcg_ctrl #(
    .BAND_STEP(BAND_STEP),
    .N2_RESET(N2_RESET),
    .BAND_PRESET(BAND_PRESET),
    .FINE_PRESET(FINE_PRESET),
    .ILFD_PRESET(ILFD_PRESET),
    .DCC_PRESET(DCC_PRESET),
    .MAP_OFFSET_RESET(MAP_OFFSET_RESET),
    .KP_AT_16(KP_AT_16),
    .KI_AT_16(KI_AT_16),
    .TRACK_AT_RESET(TRACK_AT_RESET),
    .FD_GAIN_AT_16(FD_GAIN_AT_16),
    .BAND_GAIN_AT_16(BAND_GAIN_AT_16),
    .EARLY_STOP_COUNT(EARLY_STOP_COUNT),
    .B_CHECK(B_CHECK),
    .GEAR_CYCLES(GEAR_CYCLES),
    .GEAR_SHIFT(GEAR_SHIFT),
    .DTC_BASE(DTC_BASE),
    .G_AT_16(G_AT_16),
    .RATIO_RESET(RATIO_RESET),
    .RATIO_SHIFT(RATIO_SHIFT),
    .DITHER_STEP(DITHER_STEP)
  ) ctrl (
    .ref_clk(din[0]),
    .rst_n(din[1]),
    .q(din[17:2]),
    .in1(din[18]),
    .in2(din[19]),
    .cmp_q(din[20]),
    .divq_i(din[21]),
    .divq_q(din[22]),
    .reg_write(1'b0),
    .reg_address(4'd0),
    .reg_write_data(16'd0),
    .reg_read_data(),
    .fine(dout[7:0]),
    .band(dout[12:8]),
    .ilfd_code(dout[16:13]),
    .n(dout[20:17]),
    .sync(dout[21]),
    .dco_en(dout[22]),
    .dcc_code(dout[27:23]),
    .dtc_code(dtc_out[9:0]),
    .cmp_clk(dout[28]),
    .det_rst(dout[29]),
    .det_chop(dout[30]),
    .locked(dout[31]),
    .cal_fail(),
    .state()
  );
  /* verilator lint_on PINCONNECTEMPTY */

endmodule
