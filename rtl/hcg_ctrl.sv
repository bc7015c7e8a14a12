`timescale 1ps/1fs

module hcg_ctrl #(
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
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic [15:0] q,
  input  logic        in1, in2,
  input  logic        divq_i, divq_q,
  input  logic        cmp_q,
  input  logic        reg_write,
  input  logic [3:0]  reg_address,
  input  logic [15:0] reg_write_data,
  output logic [15:0] reg_read_data,
  output logic [7:0]  fine,
  output logic [4:0]  band,
  output logic [3:0]  ilfd_code,
  output logic [3:0]  n,
  output logic        sync,
  output logic        dco_en,
  output logic [4:0]  dcc_code,
  output logic [9:0]  dtc_code,
  output logic        cmp_clk, det_rst, det_chop,
  output logic        locked,
  output logic        cal_fail,
  output logic [3:0]  state
);

  logic [1:0] rst_sync;
  logic rst_sync_n;

  logic [4:0] n2;
  logic signed [5:0] map_offset;
  logic [11:0] kp, ki, fd_gain, band_gain;
  logic restart;

  logic fd_start, fd_long, fd_done;
  logic signed [10:0] fd_count;

  logic sar_clear, sar_decide, sar_take_other, sar_picking, sar_finished, sar_early, other_valid;
  logic [3:0] sar_trial, sar_code, measured_code, other_code;
  logic signed [10:0] measured_count;

  logic pi_run, pi_load, pi_adjust, pi_stepping, pi_sat_hi, pi_sat_lo, pi_gear_enable;
  logic [4:0] pi_load_band;
  logic [7:0] pi_load_fine;
  logic signed [15:0] pi_adjust_fine;

  logic lock_enable, dcc_start, dcc_done, dco_run;
  logic [1:0] retries;
  logic signed [7:0] expected_band;

  logic dither_on, ratio_load;
  logic [15:0] ratio;
  logic signed [4:0] reading;
  logic signed [17:0] kp_cancel, ki_cancel;

  // reset release on ref
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};

  assign rst_sync_n = rst_sync[1];

  hcg_regs #(
    .N2_RESET(N2_RESET),
    .MAP_OFFSET_RESET(MAP_OFFSET_RESET),
    .KP_AT_16(KP_AT_16),
    .KI_AT_16(KI_AT_16),
    .FD_GAIN_AT_16(FD_GAIN_AT_16),
    .BAND_GAIN_AT_16(BAND_GAIN_AT_16)
  ) regs (
    .ref_clk(ref_clk),
    .rst_n(rst_sync_n),
    .reg_write(reg_write),
    .reg_address(reg_address),
    .reg_write_data(reg_write_data),
    .reg_read_data(reg_read_data),
    .status({3'd0, dcc_done, ilfd_code, state, retries, cal_fail, locked}),
    .codes({3'd0, band, fine}),
    .search({4'd0, measured_code, expected_band}),
    .count({{5{measured_count[10]}}, measured_count}),
    .duty({11'd0, dcc_code}),
    .ratio(ratio),
    .n2(n2),
    .map_offset(map_offset),
    .kp(kp),
    .ki(ki),
    .fd_gain(fd_gain),
    .band_gain(band_gain),
    .restart(restart),
    .dither_on(dither_on),
    .ratio_load(ratio_load)
  );

  hcg_seq #(
    .BAND_STEP(BAND_STEP),
    .FINE_PRESET(FINE_PRESET),
    .BAND_PRESET(BAND_PRESET),
    .ILFD_PRESET(ILFD_PRESET),
    .B_CHECK(B_CHECK),
    .TRACK_AT_RESET(TRACK_AT_RESET)
  ) seq (
    .ref_clk(ref_clk),
    .rst_n(rst_sync_n),
    .restart(restart),
    .map_offset(map_offset),
    .fd_gain(fd_gain),
    .band_gain(band_gain),
    .fd_start(fd_start),
    .fd_long(fd_long),
    .fd_count(fd_count),
    .fd_done(fd_done),
    .sar_clear(sar_clear),
    .sar_decide(sar_decide),
    .sar_take_other(sar_take_other),
    .sar_trial(sar_trial),
    .sar_code(sar_code),
    .sar_picking(sar_picking),
    .sar_finished(sar_finished),
    .sar_early(sar_early),
    .measured_code(measured_code),
    .measured_count(measured_count),
    .other_valid(other_valid),
    .other_code(other_code),
    .pi_run(pi_run),
    .pi_gear_enable(pi_gear_enable),
    .pi_load(pi_load),
    .pi_load_band(pi_load_band),
    .pi_load_fine(pi_load_fine),
    .pi_adjust(pi_adjust),
    .pi_adjust_fine(pi_adjust_fine),
    .band(band),
    .fine(fine),
    .pi_stepping(pi_stepping),
    .pi_saturated(pi_sat_hi || pi_sat_lo),
    .lock_enable(lock_enable),
    .locked(locked),
    .dcc_start(dcc_start),
    .ilfd_code(ilfd_code),
    .dco_run(dco_run),
    .sync(sync),
    .cal_fail(cal_fail),
    .retries(retries),
    .expected_band(expected_band),
    .state(state)
  );

  hcg_fd fd (
    .ref_clk(ref_clk),
    .rst_n(rst_sync_n),
    .divq_i(divq_i),
    .divq_q(divq_q),
    .start(fd_start),
    .long_window(fd_long),
    .count(fd_count),
    .done(fd_done)
  );

  hcg_sar #(
    .EARLY_STOP_COUNT(EARLY_STOP_COUNT)
  ) sar (
    .ref_clk(ref_clk),
    .rst_n(rst_sync_n),
    .clear(sar_clear),
    .decide(sar_decide),
    .take_other(sar_take_other),
    .count(fd_count),
    .trial(sar_trial),
    .code(sar_code),
    .picking(sar_picking),
    .finished(sar_finished),
    .early(sar_early),
    .measured_code(measured_code),
    .measured_count(measured_count),
    .other_valid(other_valid),
    .other_code(other_code)
  );

  hcg_dtc #(
    .DTC_BASE(DTC_BASE),
    .G_AT_16(G_AT_16),
    .N2_RESET(N2_RESET),
    .RATIO_RESET(RATIO_RESET),
    .RATIO_SHIFT(RATIO_SHIFT),
    .DITHER_STEP(DITHER_STEP)
  ) dtc (
    .ref_clk(ref_clk),
    .rst_n(rst_sync_n),
    .n2(n2),
    .dither_on(dither_on),
    .ratio_load(ratio_load),
    .ratio_load_value(reg_write_data),
    .run(pi_run),
    .reading(reading),
    .kp(kp),
    .ki(ki),
    .code(dtc_code),
    .kp_cancel(kp_cancel),
    .ki_cancel(ki_cancel),
    .ratio(ratio)
  );

  // the gear flag and the lock count are left open because nothing reads them
  // here
  /* verilator lint_off PINCONNECTEMPTY */
  hcg_pi #(
    .BAND_STEP(BAND_STEP),
    .BAND_PRESET(BAND_PRESET),
    .FINE_PRESET(FINE_PRESET),
    .GEAR_CYCLES(GEAR_CYCLES),
    .GEAR_SHIFT(GEAR_SHIFT)
  ) pi (
    .ref_clk(ref_clk),
    .rst_n(rst_sync_n),
    .run(pi_run),
    .load(pi_load),
    .load_band(pi_load_band),
    .load_fine(pi_load_fine),
    .adjust(pi_adjust),
    .adjust_fine(pi_adjust_fine),
    .kp(kp),
    .ki(ki),
    .gear_enable(pi_gear_enable),
    .kp_cancel(kp_cancel),
    .ki_cancel(ki_cancel),
    .q(q),
    .reading(reading),
    .fine(fine),
    .band(band),
    .stepping(pi_stepping),
    .sat_hi(pi_sat_hi),
    .sat_lo(pi_sat_lo),
    .gear()
  );

  hcg_lock lock (
    .ref_clk(ref_clk),
    .rst_n(rst_sync_n),
    .enable(lock_enable),
    .in1(in1),
    .in2(in2),
    .locked(locked),
    .count()
  );
  /* verilator lint_on PINCONNECTEMPTY */

  hcg_dcc #(
    .DCC_PRESET(DCC_PRESET)
  ) dcc (
    .ref_clk(ref_clk),
    .rst_n(rst_sync_n),
    .start(dcc_start),
    .cmp_q(cmp_q),
    .code(dcc_code),
    .cmp_clk(cmp_clk),
    .det_rst(det_rst),
    .det_chop(det_chop),
    .done(dcc_done)
  );

  always_ff @(posedge ref_clk or negedge rst_sync_n)
    if (!rst_sync_n) n <= 4'(N2_RESET - 1);
    else             n <= 4'(n2 - 5'd1);

  assign dco_en = rst_sync_n && dco_run;

endmodule
