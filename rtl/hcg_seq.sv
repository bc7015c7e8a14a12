`timescale 1ps/1fs

module hcg_seq #(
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
  input  logic [3:0]         sar_trial,
  input  logic [3:0]         sar_code,
  input  logic               sar_picking,
  input  logic               sar_finished,
  input  logic               sar_early,
  input  logic [3:0]         measured_code,
  input  logic signed [10:0] measured_count,

  // filter
  output logic               pi_run,
  output logic               pi_load,
  output logic [4:0]         pi_load_band,
  output logic [7:0]         pi_load_fine,
  output logic               pi_adjust,
  output logic signed [15:0] pi_adjust_fine,
  input  logic [4:0]         band,
  input  logic               pi_stepping,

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
  localparam int LOCK_TIMEOUT = 512;
  localparam int FREQ_WINDOWS = 12;
  localparam int RETRIES = 3;

  logic [9:0] timer;
  logic window_on, decided, final_relock, to_sync, track_locked, dcc_started, freq_long, freq_damped, warm, warm_start;
  logic [3:0] warm_code;
  logic [3:0] windows;
  logic signed [10:0] last_count;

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

  logic signed [11:0] offset_counts, target_counts;
  logic [7:0] offset_magnitude;
  logic [15:0] offset_square;
  logic signed [23:0] offset_scaled;
  logic signed [9:0] expected_wide, start_band_wide, band_error;

  assign offset_counts = -12'(measured_count);
  assign offset_magnitude = measured_count < -11'sd255 || measured_count > 11'sd255 ? 8'd255 :
                            measured_count < 0 ? 8'(-measured_count) : 8'(measured_count);
  assign offset_square = offset_magnitude * offset_magnitude;
  assign target_counts = offset_counts + 12'(offset_square >> 7);
  assign offset_scaled = times_gain(target_counts, band_gain) + 24'sd128;
  assign expected_wide = 10'({measured_code, 1'b0}) + 10'(map_offset) + 10'(offset_scaled >>> 8);
  assign band_error = 10'(band) - expected_wide;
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


  // outputs decoded from the state
  assign fd_long = state == FREQ && freq_long;
  assign pi_run = state == PHASE || state == CHECK || state == TRACK;
  assign lock_enable = pi_run;
  assign pi_load_fine = 8'(FINE_PRESET);

  logic [3:0] ilfd_next;
  assign ilfd_next = TRACK_AT_RESET || state == RESET ? 4'(ILFD_PRESET) :
                     state == MEASURE                  ? sar_trial : sar_code;

  // analog controls from flops
  // the ILFD code follows the state one cycle late, inside the settling time.
  // sync is set and cleared with the state, so it holds the divider for exactly
  // the SYNC cycles.
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) ilfd_code <= 4'(ILFD_PRESET);
    else        ilfd_code <= ilfd_next;

  // ends of a relock
  // a code that was never measured has no count of its own to set the expected
  // band, so a lock on it is not checked. such a lock cannot end the search.
  logic settled, window_end, freq_end, freq_last, lock_timeout, false_lock, give_up, retry, next_bit;

  assign settled = timer == 10'(SETTLE_CYCLES - 1);
  assign window_end = window_on && fd_done;
  assign freq_end = state == FREQ && window_end;
  assign freq_last = windows == 4'(FREQ_WINDOWS - 1);
  assign lock_timeout = state == PHASE && !locked && timer == 10'(LOCK_TIMEOUT - 1);
  assign false_lock = state == CHECK && measured_code == sar_code &&
                      (band_error > $signed(10'(B_CHECK)) || band_error < -$signed(10'(B_CHECK)));
  assign give_up = lock_timeout || freq_end && (count_stalled || freq_last && !(count_small && fd_long));
  assign retry = false_lock || give_up && final_relock;
  assign next_bit = give_up && !final_relock || state == CHECK && !false_lock && !final_relock && !sar_early;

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
    end else if (retry) begin
      sync <= 1'b0;
      timer <= '0;
      dco_run <= 1'b0;
      if (retries == 2'(RETRIES)) begin
        state <= FAIL;
        cal_fail <= 1'b1;
      end else begin
        state <= RESET;
        retries <= retries + 2'd1;
      end
    end else if (next_bit) begin
      sync <= 1'b0;
      state <= MEASURE;
      dco_run <= 1'b0;
      timer <= '0;
      window_on <= 1'b0;
      decided <= 1'b0;
      if (state == CHECK) begin
        warm <= 1'b1;
        warm_code <= sar_code;
      end
    end else begin
      case (state)

        // search reset pulse
        RESET: begin
          warm <= 1'b0;
          timer <= timer + 10'd1;
          if (timer == 10'(RESET_CYCLES - 1)) begin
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
          timer <= timer + 10'd1;
          if (timer == 10'(PRESET_CYCLES - 1)) begin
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
            if (!sar_picking) begin
              state <= START;
              warm_start <= warm && warm_code == sar_code;
              final_relock <= sar_finished;
              dco_run <= 1'b1;
            end
          end else if (!window_on) begin
            timer <= timer + 10'd1;
            if (settled) window_on <= 1'b1;
          end else if (fd_done) begin
            window_on <= 1'b0;
            decided <= 1'b1;
          end
        end

        // DCO started at the mapped band
        START: begin
          timer <= timer + 10'd1;
          if (settled) begin
            state <= FREQ;
            timer <= '0;
            windows <= '0;
            last_count <= '0;
            freq_long <= warm_start;
            freq_damped <= 1'b0;
            to_sync <= 1'b0;
          end
        end

        // frequency mode
        FREQ: begin
          if (!window_on) begin
            timer <= pi_stepping ? '0 : timer + 10'd1;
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
              last_count <= '0;
            end else begin
              last_count <= fd_count;
            end
          end
        end

        // divider re-phased on a ref edge
        SYNC: begin
          timer <= timer + 10'd1;
          if (timer == 10'(SYNC_CYCLES - 1)) begin
            state <= PHASE;
            sync <= 1'b0;
            timer <= '0;
          end
        end

        // PI on the TDC until lock
        PHASE: begin
          timer <= timer + 10'd1;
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
