// hcg_seq as committed before its products shared one multiplier (git show a069901:rtl/hcg_seq.sv), with the module renamed to hcg_seq_reference and with the later retry rule applied to its control as in rtl/hcg_seq.sv; the lockstep testbench runs it beside rtl/hcg_seq.sv
`timescale 1ps/1fs

module hcg_seq_reference #(
  parameter int BAND_STEP = 180,
  parameter int FINE_PRESET = 128,
  parameter int BAND_PRESET = 16,
  parameter int ILFD_PRESET = 8,
  parameter int B_CHECK = 3,
  parameter bit TRACK_AT_RESET = 1'b0
) (
  input  logic               ref_clk,
  input  logic               rst_n,

  // registers
  input  logic               restart,
  input  logic signed [5:0]  map_offset,
  input  logic [11:0]        fd_gain,
  input  logic [11:0]        band_gain,

  // frequency detector
  output logic               fd_start,
  output logic               fd_long,
  input  logic signed [10:0] fd_count,
  input  logic               fd_done,

  // search
  output logic               sar_clear,
  output logic               sar_decide,
  output logic               sar_take_other,
  input  logic [3:0]         sar_trial,
  input  logic [3:0]         sar_code,
  input  logic               sar_picking,
  input  logic               sar_finished,
  input  logic               sar_early,
  input  logic [3:0]         measured_code,
  input  logic signed [10:0] measured_count,
  input  logic               other_valid,
  input  logic [3:0]         other_code,

  // filter
  output logic               pi_run,
  output logic               pi_gear_enable,
  output logic               pi_load,
  output logic [4:0]         pi_load_band,
  output logic [7:0]         pi_load_fine,
  output logic               pi_adjust,
  output logic signed [15:0] pi_adjust_fine,
  input  logic [4:0]         band,
  input  logic [7:0]         fine,
  input  logic               pi_stepping,
  input  logic               pi_saturated,

  // lock and duty
  output logic               lock_enable,
  input  logic               locked,
  output logic               dcc_start,

  output logic [3:0]         ilfd_code,
  output logic               dco_run,
  output logic               sync,
  output logic               cal_fail,
  output logic [1:0]         retries,
  output logic signed [7:0]  expected_band,
  output logic [3:0]         state
);

  localparam logic [3:0] RESET = 4'd0;
  localparam logic [3:0] MEASURE = 4'd1;
  localparam logic [3:0] START = 4'd2;
  localparam logic [3:0] FREQ = 4'd3;
  localparam logic [3:0] SYNC = 4'd4;
  localparam logic [3:0] PHASE = 4'd5;
  localparam logic [3:0] CHECK = 4'd6;
  localparam logic [3:0] TRACK = 4'd7;
  localparam logic [3:0] FAIL = 4'd8;
  localparam logic [3:0] PRESET = 4'd9;

  localparam int RESET_CYCLES = 4;
  localparam int PRESET_CYCLES = 2;
  localparam int SETTLE_CYCLES = 8;
  localparam int SYNC_CYCLES = 2;
  // with the gear shift, phase mode pulls in from half a divided period in
  // under 250 cycles at the default gains, and the timeout allows four times that
  localparam int LOCK_TIMEOUT = 1024;
  localparam int FREQ_WINDOWS = 12;
  localparam int RETRIES = 3;
  localparam int JUMP_COUNT = 16;
  localparam int GAIN_MIN_SPAN = 32;
  localparam int DIVIDE_STEPS = 12;
  localparam int TRACK_STEP_AT = BAND_STEP + BAND_STEP / 8;

  // wide enough for LOCK_TIMEOUT - 1
  logic [10:0] timer;
  logic window_on, decided, final_relock, to_sync, track_locked, dcc_started, freq_long, freq_damped, warm, warm_start;
  logic long_from_short, skip_relock, other_ready, counted;
  logic [3:0] warm_code;
  logic [15:0] failed_codes;
  logic [3:0] windows;
  logic signed [10:0] last_count;
  logic settled, window_end, freq_end, freq_last, lock_timeout, false_lock, give_up, retry, next_bit;

  // expected band
  // the target's offset from the measured code, in bands, is -r / (1 + r) times
  // the bands per unit of frequency, with r = count / 128. the second-order
  // term m^2 / 128 keeps a 20 % offset within half a band of the exact value.
  function automatic logic signed [23:0] times_gain(input logic signed [11:0] value, input logic [11:0] gain);
    logic [10:0] value_magnitude;
    logic [22:0] product;
    value_magnitude = value < 0 ? 11'(-value) : 11'(value);
    product = value_magnitude * gain;
    times_gain = value < 0 ? -24'(product) : 24'(product);
  endfunction

  logic [11:0] gain_in_use;
  logic signed [11:0] offset_counts, target_counts;
  logic [7:0] offset_magnitude;
  logic [15:0] offset_square;
  logic signed [23:0] offset_product, offset_scaled;
  logic signed [23:0] offset_fine, lock_position, expected_position, position_error;
  logic signed [9:0] base_band, expected_wide, start_band_wide;

  assign offset_counts = -12'(measured_count);
  assign offset_magnitude = measured_count < -11'sd255 || measured_count > 11'sd255 ? 8'd255 :
                            measured_count < 0 ? 8'(-measured_count) : 8'(measured_count);
  assign offset_square = offset_magnitude * offset_magnitude;
  assign target_counts = offset_counts + 12'(offset_square >> 7);
  assign offset_product = times_gain(target_counts, gain_in_use);
  assign offset_scaled = offset_product + 24'sd128;
  assign base_band = 10'({measured_code, 1'b0}) + 10'(map_offset);
  assign expected_wide = base_band + 10'(offset_scaled >>> 8);

  // the check compares positions in fine codes, so neither the lock's fine code
  // nor the fraction of the expected band is rounded away. a lock is false when
  // it lies more than B_CHECK whole bands from the expected band, that is, more
  // than B_CHECK + 0.5 bands from its position.
  localparam int CHECK_SPAN = B_CHECK * BAND_STEP + BAND_STEP / 2;

  assign offset_fine = 24'((32'(offset_product) * 32'(BAND_STEP)) >>> 8);
  assign lock_position = $signed(24'(band) * 24'(BAND_STEP) + 24'(fine));
  assign expected_position = 24'(base_band) * 24'(BAND_STEP) + 24'(FINE_PRESET) + offset_fine;
  assign position_error = lock_position - expected_position;
  assign expected_band = expected_wide > 10'sd127 ? 8'sd127 : expected_wide < -10'sd128 ? -8'sd128 : 8'(expected_wide);

  // relock band, clamped
  // a relock on the code that locked last keeps that lock's band and fine code,
  // which the filter holds through the measure, and starts on the long window
  assign start_band_wide = 10'({sar_code, 1'b0}) + 10'(map_offset);
  assign pi_load_band = state == RESET           ? 5'(BAND_PRESET) :
                        start_band_wide > 10'sd31 ? 5'd31 :
                        start_band_wide < 0       ? 5'd0 : 5'(start_band_wide);

  function automatic logic [10:0] magnitude(input logic signed [10:0] value);
    magnitude = value < 0 ? -value : value;
  endfunction

  logic count_small, count_stalled, sign_change, damped_next;
  assign count_small = fd_long ? magnitude(fd_count) <= 11'd1 : magnitude(fd_count) <= 11'd2;
  assign count_stalled = last_count != 0 && (fd_count < 0) == (last_count < 0) &&
                         magnitude(fd_count) >= magnitude(last_count) && magnitude(fd_count) > 11'd2;
  assign sign_change = last_count != 0 && fd_count != 0 && (fd_count < 0) != (last_count < 0);
  assign damped_next = freq_damped || sign_change;

  // frequency-mode correction
  // one count in a 128-cycle window is fd_gain fine codes, a quarter of that in a
  // 512-cycle window. a short window takes the same second-order term as the
  // expected band, because the DCO's code scale goes as 1/f. once the count has
  // changed sign in a relock the corrections are halved, so a gain up to twice
  // too high still settles instead of hunting. the result is limited to about
  // 22 bands a window.
  logic signed [11:0] step_counts;
  logic [7:0] count_magnitude;
  logic [15:0] count_square;
  logic signed [23:0] correction, correction_window;

  assign count_magnitude = fd_count < -11'sd255 || fd_count > 11'sd255 ? 8'd255 :
                           fd_count < 0 ? 8'(-fd_count) : 8'(fd_count);
  assign count_square = count_magnitude * count_magnitude;
  assign step_counts = fd_long ? -12'(fd_count) : -12'(fd_count) + 12'(count_square >> 7);
  assign correction = times_gain(step_counts, fd_gain);
  assign correction_window = fd_long && damped_next ? (correction + 24'sd4) >>> 3 :
                             fd_long                ? (correction + 24'sd2) >>> 2 :
                             damped_next            ? (correction + 24'sd1) >>> 1 : correction;
  assign pi_adjust_fine = correction_window > 24'sd4095  ? 16'sd4095 :
                          correction_window < -24'sd4095 ? -16'sd4095 : 16'(correction_window);

  // band gain seen in the relock
  // the corner scales the DCO's gain per fine code, and the register tables
  // hold the typical one. the first move of a cold relock and the change of
  // count it causes give the gain in 2^-8 bands per count, 1024 F / (W dv),
  // with counts linearised as 4 (-c + c^2 / 128). a move that ends clamped at
  // band 0 or 31, a change of under 8 counts or a gain outside half to twice
  // the table's is not used.
  logic gain_valid, gain_first, gain_clamped, dividing, divided, gain_sample;
  logic signed [15:0] first_move;
  logic signed [13:0] first_offset, window_offset;
  logic signed [14:0] offset_change;
  logic [14:0] change_magnitude;
  logic [15:0] move_magnitude;
  logic [33:0] remainder, divisor;
  logic [3:0] divide_count;
  logic [11:0] quotient, measured_gain;

  assign window_offset = -14'(fd_count) * 14'sd4 + 14'(count_square >> 5);
  assign offset_change = 15'(first_offset) - 15'(window_offset);
  assign change_magnitude = offset_change < 0 ? 15'(-offset_change) : 15'(offset_change);
  assign move_magnitude = first_move < 0 ? 16'(-first_move) : 16'(first_move);
  assign gain_sample = gain_first && freq_end && !give_up && !gain_clamped && !pi_saturated &&
                       (first_move < 0) == (offset_change < 0) && change_magnitude >= 15'(GAIN_MIN_SPAN);
  assign gain_in_use = gain_valid ? measured_gain : band_gain;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      gain_valid <= 1'b0;
      gain_first <= 1'b0;
      gain_clamped <= 1'b0;
      dividing <= 1'b0;
      divided <= 1'b0;
      first_move <= '0;
      first_offset <= '0;
      remainder <= '0;
      divisor <= '0;
      divide_count <= '0;
      quotient <= '0;
      measured_gain <= '0;
    end else if (restart || state == RESET) begin
      gain_valid <= 1'b0;
      gain_first <= 1'b0;
      dividing <= 1'b0;
      divided <= 1'b0;
    end else begin
      divided <= 1'b0;

      // first window of a cold relock
      if (state == START) begin
        gain_first <= 1'b0;
      end else if (freq_end && windows == '0 && !fd_long && !count_small && !give_up) begin
        gain_first <= 1'b1;
        gain_clamped <= 1'b0;
        first_move <= pi_adjust_fine;
        first_offset <= window_offset;
      end else if (freq_end) begin
        gain_first <= 1'b0;
      end else if (gain_first && pi_saturated) begin
        gain_clamped <= 1'b1;
      end

      // restoring division, rounded
      if (gain_sample) begin
        dividing <= 1'b1;
        divide_count <= 4'(DIVIDE_STEPS - 1);
        quotient <= '0;
        divisor <= 34'(change_magnitude) * 34'(BAND_STEP) << (DIVIDE_STEPS - 1);
        remainder <= (34'(move_magnitude) << 10) + (34'(change_magnitude) * 34'(BAND_STEP) >> 1);
      end else if (dividing) begin
        if (remainder >= divisor) begin
          remainder <= remainder - divisor;
          quotient <= {quotient[10:0], 1'b1};
        end else begin
          quotient <= {quotient[10:0], 1'b0};
        end
        divisor <= divisor >> 1;
        divide_count <= divide_count - 4'd1;
        if (divide_count == '0) begin
          dividing <= 1'b0;
          divided <= 1'b1;
        end
      end

      if (divided && quotient >= band_gain >> 1 && 13'(quotient) <= 13'(band_gain) << 1) begin
        gain_valid <= 1'b1;
        measured_gain <= quotient;
      end
    end


  // outputs decoded from the state
  assign fd_long = state == FREQ && freq_long;
  assign pi_run = state == PHASE || state == CHECK || state == TRACK;
  assign pi_gear_enable = state == PHASE && !locked;
  assign lock_enable = pi_run;
  assign pi_load_fine = 8'(FINE_PRESET);

  logic [3:0] ilfd_next, track_code;
  assign ilfd_next = TRACK_AT_RESET || state == RESET ? 4'(ILFD_PRESET) :
                     state == MEASURE                  ? sar_trial :
                     state == TRACK                    ? track_code : sar_code;

  // analog controls from flops
  // the ILFD code follows the state one cycle late, inside the settling time.
  // sync is set and cleared with the state, so it holds the divider for exactly
  // the SYNC cycles.
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) ilfd_code <= 4'(ILFD_PRESET);
    else        ilfd_code <= ilfd_next;

  // ILFD code in tracking
  // the ILFD is built from the ring's stage, so it drifts with the DCO. its
  // code moves two bands, and it is stepped when the DCO has moved 1.125 bands
  // from where the code was set, which leaves 0.25 band of hysteresis.
  logic signed [13:0] position, track_anchor, track_error;

  assign position = 14'(band) * 14'(BAND_STEP) + 14'(fine);
  assign track_error = position - track_anchor;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      track_code <= 4'(ILFD_PRESET);
      track_anchor <= '0;
    end else if (state == CHECK) begin
      track_code <= sar_code;
      track_anchor <= position;
    end else if (state == TRACK) begin
      if (track_error >= 14'(TRACK_STEP_AT) && track_code != 4'd15) begin
        track_code <= track_code + 4'd1;
        track_anchor <= track_anchor + 14'(2 * BAND_STEP);
      end else if (track_error <= -14'(TRACK_STEP_AT) && track_code != 4'd0) begin
        track_code <= track_code - 4'd1;
        track_anchor <= track_anchor - 14'(2 * BAND_STEP);
      end
    end

  // codes whose relock was abandoned or locked falsely in this search
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n)                           failed_codes <= '0;
    else if (restart || state == RESET)   failed_codes <= '0;
    else if (give_up || false_lock)       failed_codes[sar_code] <= 1'b1;

  // ends of a relock
  // a code that was never measured has no count of its own to set the expected
  // band, so a lock on it is not checked. such a lock cannot end the search.

  assign settled = timer == 11'(SETTLE_CYCLES - 1);
  assign window_end = window_on && fd_done;
  assign freq_end = state == FREQ && window_end;
  assign freq_last = windows == 4'(FREQ_WINDOWS - 1);
  assign lock_timeout = state == PHASE && !locked && timer == 11'(LOCK_TIMEOUT - 1);
  assign false_lock = state == CHECK && measured_code == sar_code &&
                      (position_error > 24'(CHECK_SPAN) || position_error < -24'(CHECK_SPAN));
  // a long window that reads more than JUMP_COUNT after a short one read 2 or
  // less means the DCO has left the ILFD's range, and a relock on a code that
  // failed earlier in the same search is not run again
  logic count_jumped;
  assign count_jumped = fd_long && long_from_short && magnitude(fd_count) > 11'(JUMP_COUNT);
  assign give_up = lock_timeout || freq_end && (count_stalled || count_jumped || freq_last && !(count_small && fd_long));
  assign skip_relock = state == MEASURE && decided && !sar_picking && failed_codes[sar_code];

  // retry
  // a retry keeps the search's result and its measured gain and relocks at
  // once, on the other code of the final pair when that code has a measure
  // and has not failed, else on the final code again. a skipped relock moves
  // to the other code without a count, because its own code was counted or
  // abandoned when it failed.
  assign retry = final_relock && (false_lock || give_up) || skip_relock && sar_finished;
  assign other_ready = other_valid && !failed_codes[other_code];
  assign counted = false_lock || give_up && final_relock || skip_relock && sar_finished && !other_ready;
  assign sar_take_other = retry && other_ready && !(counted && retries == 2'(RETRIES));
  assign next_bit = state == CHECK && !final_relock && (false_lock || !sar_early) || give_up && !final_relock;

  // strobes
  assign fd_start = !window_on && settled &&
                    (state == MEASURE && !decided || state == FREQ && !to_sync && !pi_stepping);
  assign sar_decide = state == MEASURE && window_end;
  assign sar_clear = state == RESET;
  assign pi_load = state == RESET || state == START && timer == '0 && !warm_start;
  assign pi_adjust = freq_end && !give_up;
  assign dcc_start = state == TRACK && locked && !dcc_started;

  // sequencer
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      state <= TRACK_AT_RESET ? PRESET : RESET;
      dco_run <= TRACK_AT_RESET;
      timer <= '0;
      window_on <= 1'b0;
      decided <= 1'b0;
      final_relock <= 1'b0;
      to_sync <= 1'b0;
      sync <= 1'b0;
      track_locked <= 1'b0;
      dcc_started <= 1'b0;
      windows <= '0;
      last_count <= '0;
      freq_long <= 1'b0;
      long_from_short <= 1'b0;
      freq_damped <= 1'b0;
      warm <= 1'b0;
      warm_start <= 1'b0;
      warm_code <= '0;
      cal_fail <= 1'b0;
      retries <= '0;
    end else if (restart) begin
      sync <= 1'b0;
      state <= RESET;
      dco_run <= 1'b0;
      timer <= '0;
      cal_fail <= 1'b0;
      retries <= '0;
    end else if (counted && retries == 2'(RETRIES)) begin
      sync <= 1'b0;
      timer <= '0;
      dco_run <= 1'b0;
      state <= FAIL;
      cal_fail <= 1'b1;
    end else if (retry) begin
      // the filter loads the code's band in START
      sync <= 1'b0;
      state <= START;
      dco_run <= 1'b1;
      timer <= '0;
      window_on <= 1'b0;
      decided <= 1'b0;
      warm <= 1'b0;
      warm_start <= 1'b0;
      final_relock <= 1'b1;
      if (counted) retries <= retries + 2'd1;
    end else if (next_bit) begin
      sync <= 1'b0;
      state <= MEASURE;
      dco_run <= 1'b0;
      timer <= '0;
      window_on <= 1'b0;
      decided <= 1'b0;
      // the filter holds the codes of a good lock only
      warm <= state == CHECK && !false_lock;
      warm_code <= sar_code;
      if (counted) retries <= retries + 2'd1;
    end else begin
      case (state)

        // search reset pulse
        RESET: begin
          warm <= 1'b0;
          timer <= timer + 11'd1;
          if (timer == 11'(RESET_CYCLES - 1)) begin
            timer <= '0;
            window_on <= 1'b0;
            decided <= 1'b0;
            if (TRACK_AT_RESET) begin
              state <= PRESET;
              dco_run <= 1'b1;
            end else begin
              state <= MEASURE;
            end
          end
        end

        // start-up hold without calibration
        PRESET: begin
          timer <= timer + 11'd1;
          if (timer == 11'(PRESET_CYCLES - 1)) begin
            state <= TRACK;
            track_locked <= 1'b0;
            dcc_started <= 1'b0;
          end
        end

        // free-running ILFD measured with the DCO stopped
        MEASURE: begin
          if (decided) begin
            decided <= 1'b0;
            timer <= '0;
            if (!sar_picking && !skip_relock) begin
              state <= START;
              warm_start <= warm && warm_code == sar_code;
              final_relock <= sar_finished;
              dco_run <= 1'b1;
            end
          end else if (!window_on) begin
            timer <= timer + 11'd1;
            if (settled) window_on <= 1'b1;
          end else if (fd_done) begin
            window_on <= 1'b0;
            decided <= 1'b1;
          end
        end

        // DCO started at the mapped band
        START: begin
          timer <= timer + 11'd1;
          if (settled) begin
            state <= FREQ;
            timer <= '0;
            windows <= '0;
            last_count <= '0;
            freq_long <= warm_start;
            long_from_short <= 1'b0;
            freq_damped <= 1'b0;
            to_sync <= 1'b0;
          end
        end

        // frequency mode
        FREQ: begin
          if (!window_on) begin
            timer <= pi_stepping ? '0 : timer + 11'd1;
            if (!pi_stepping && settled) begin
              timer <= '0;
              if (to_sync) begin
                state <= SYNC;
                sync <= 1'b1;
              end else begin
                window_on <= 1'b1;
              end
            end
          end else if (fd_done) begin
            window_on <= 1'b0;
            windows <= windows + 4'd1;
            freq_damped <= damped_next;
            if (count_small && fd_long) begin
              to_sync <= 1'b1;
            end else if (count_small) begin
              freq_long <= 1'b1;
              long_from_short <= 1'b1;
              last_count <= '0;
            end else begin
              last_count <= fd_count;
            end
          end
        end

        // divider re-phased on a ref edge
        SYNC: begin
          timer <= timer + 11'd1;
          if (timer == 11'(SYNC_CYCLES - 1)) begin
            state <= PHASE;
            sync <= 1'b0;
            timer <= '0;
          end
        end

        // PI on the TDC until lock
        PHASE: begin
          timer <= timer + 11'd1;
          if (locked) state <= CHECK;
        end

        // band check, once a lock
        CHECK: begin
          warm <= 1'b1;
          warm_code <= sar_code;
          state <= TRACK;
          track_locked <= 1'b1;
          dcc_started <= 1'b0;
        end

        TRACK: begin
          if (locked) track_locked <= 1'b1;
          if (dcc_start) dcc_started <= 1'b1;
          if (track_locked && !locked) begin
            state <= RESET;
            dco_run <= 1'b0;
            timer <= '0;
            retries <= '0;
          end
        end

        FAIL: ;

        default: begin
          state <= RESET;
          dco_run <= 1'b0;
          timer <= '0;
        end

      endcase
    end

endmodule
