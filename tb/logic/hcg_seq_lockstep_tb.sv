`timescale 1ps/1fs

// one sequencer with its own search, filter and lock detector, as hcg_ctrl
// connects them
module hcg_seq_harness #(
  parameter bit SHARED = 1'b1
) (
  input  logic               ref_clk,
  input  logic               rst_n,
  input  logic               restart,
  input  logic signed [5:0]  map_offset,
  input  logic [11:0]        fd_gain,
  input  logic [11:0]        band_gain,
  input  logic signed [10:0] fd_count,
  input  logic               fd_done,
  input  logic [15:0]        q,
  input  logic               in1,
  input  logic               in2,
  output logic               fd_start,
  output logic               fd_long,
  output logic               pi_adjust,
  output logic signed [15:0] pi_adjust_fine,
  output logic signed [7:0]  expected_band,
  output logic [3:0]         state,
  output logic [159:0]       observed
);

  logic sar_clear, sar_decide, sar_take_other, sar_picking, sar_finished, sar_early, other_valid;
  logic [3:0] sar_trial, sar_code, measured_code, other_code, ilfd_code;
  logic signed [10:0] measured_count;
  logic pi_run, pi_load, pi_stepping, pi_sat_hi, pi_sat_lo, pi_gear_enable;
  logic [4:0] pi_load_band, band;
  logic [7:0] pi_load_fine, fine;
  logic lock_enable, locked, dcc_start, dco_run, sync, cal_fail;
  logic [1:0] retries;
  logic signed [4:0] reading;
  logic gear;
  logic [5:0] lock_count;

  if (SHARED) begin : chosen
    hcg_seq seq (.*, .pi_saturated(pi_sat_hi || pi_sat_lo));
  end else begin : chosen
    hcg_seq_reference seq (.*, .pi_saturated(pi_sat_hi || pi_sat_lo));
  end

  hcg_sar sar (
    .ref_clk(ref_clk), .rst_n(rst_n), .clear(sar_clear), .decide(sar_decide),
    .take_other(sar_take_other), .count(fd_count), .trial(sar_trial), .code(sar_code),
    .picking(sar_picking), .finished(sar_finished), .early(sar_early), .measured_code(measured_code),
    .measured_count(measured_count), .other_valid(other_valid), .other_code(other_code)
  );

  hcg_pi pi (
    .ref_clk(ref_clk), .rst_n(rst_n), .run(pi_run), .load(pi_load), .load_band(pi_load_band),
    .load_fine(pi_load_fine), .adjust(pi_adjust), .adjust_fine(pi_adjust_fine), .kp(12'd179),
    .ki(12'd4), .gear_enable(pi_gear_enable), .kp_cancel(18'sd0), .ki_cancel(18'sd0), .q(q),
    .reading(reading), .fine(fine), .band(band),
    .stepping(pi_stepping), .sat_hi(pi_sat_hi), .sat_lo(pi_sat_lo), .gear(gear)
  );

  hcg_lock lock (
    .ref_clk(ref_clk), .rst_n(rst_n), .enable(lock_enable), .in1(in1), .in2(in2),
    .locked(locked), .count(lock_count)
  );

  // every output but the search register and the move, which are compared on
  // their own terms, and every register that both sequencers hold with the
  // same timing
  assign observed = {
    fd_start, fd_long, sar_clear, sar_decide, sar_take_other, pi_run, pi_gear_enable, pi_load, pi_load_band,
    pi_load_fine, pi_adjust, lock_enable, dcc_start, ilfd_code, dco_run, sync, cal_fail, retries,
    state, sar_trial, sar_code, sar_picking, sar_finished, sar_early, measured_code,
    measured_count, band, fine, locked, gear,
    chosen.seq.timer, chosen.seq.window_on, chosen.seq.decided, chosen.seq.final_relock,
    chosen.seq.to_sync, chosen.seq.freq_long, chosen.seq.freq_damped, chosen.seq.windows,
    chosen.seq.last_count, chosen.seq.warm, chosen.seq.warm_start, chosen.seq.failed_codes,
    chosen.seq.gain_first, chosen.seq.gain_clamped, 16'(chosen.seq.first_move), chosen.seq.first_offset
  };

endmodule

module hcg_seq_lockstep_tb;

  localparam int PERIOD = 4000;
  parameter int CYCLES = 4_000_000;
  parameter logic [31:0] SEED = 32'h05e9_2026;
  localparam int SHOWN = 10;
  // cycles the search register may trail a change of the measured count or of
  // the gain in use
  localparam int BAND_LAG = 8;
  localparam int DIVIDE_DELAY = 2;

  localparam logic [3:0] STATE_RESET = 4'd0;
  localparam logic [3:0] STATE_MEASURE = 4'd1;
  localparam logic [3:0] STATE_START = 4'd2;
  localparam logic [3:0] STATE_FREQ = 4'd3;
  localparam logic [3:0] STATE_SYNC = 4'd4;
  localparam logic [3:0] STATE_PHASE = 4'd5;
  localparam logic [3:0] STATE_CHECK = 4'd6;
  localparam logic [3:0] STATE_TRACK = 4'd7;
  localparam logic [3:0] STATE_FAIL = 4'd8;

  logic ref_clk = 1'b0;
  logic rst_n = 1'b0;
  logic restart = 1'b0;
  logic signed [5:0] map_offset = -6'sd1;
  logic [11:0] fd_gain = 12'd37;
  logic [11:0] band_gain = 12'd53;
  logic signed [10:0] fd_count = '0;
  logic fd_done = 1'b0;
  logic [15:0] q = 16'h00ff;
  logic in1 = 1'b0;
  logic in2 = 1'b0;

  logic fd_start_reference, fd_long_reference, fd_start_new, fd_long_new;
  logic pi_adjust_reference, pi_adjust_new;
  logic signed [15:0] pi_adjust_fine_reference, pi_adjust_fine_new;
  logic signed [7:0] expected_band_reference, expected_band_new;
  logic [3:0] state_reference, state_new;
  logic [159:0] observed_reference, observed_new;

  hcg_seq_harness #(.SHARED(1'b0)) reference (
    .ref_clk(ref_clk), .rst_n(rst_n), .restart(restart), .map_offset(map_offset),
    .fd_gain(fd_gain), .band_gain(band_gain), .fd_count(fd_count), .fd_done(fd_done), .q(q),
    .in1(in1), .in2(in2), .fd_start(fd_start_reference), .fd_long(fd_long_reference),
    .pi_adjust(pi_adjust_reference), .pi_adjust_fine(pi_adjust_fine_reference),
    .expected_band(expected_band_reference), .state(state_reference), .observed(observed_reference)
  );

  hcg_seq_harness #(.SHARED(1'b1)) dut (
    .ref_clk(ref_clk), .rst_n(rst_n), .restart(restart), .map_offset(map_offset),
    .fd_gain(fd_gain), .band_gain(band_gain), .fd_count(fd_count), .fd_done(fd_done), .q(q),
    .in1(in1), .in2(in2), .fd_start(fd_start_new), .fd_long(fd_long_new),
    .pi_adjust(pi_adjust_new), .pi_adjust_fine(pi_adjust_fine_new),
    .expected_band(expected_band_new), .state(state_new), .observed(observed_new)
  );

  always #(PERIOD / 2) ref_clk = ~ref_clk;

  int passed = 0;
  int failed = 0;
  int mismatches = 0;
  int band_mismatches = 0;
  int band_late = 0;
  int band_lag_longest = 0;
  int divide_mismatches = 0;

  // coverage of the stimulus, counted on the reference
  int windows, long_windows, moves, damped_moves, clamped_moves, saturated_moves, negative_moves;
  int gain_samples, gains_taken, gains_refused, checks, false_locks, good_locks, early_stops;
  int give_ups, skipped_relocks, fails, restarts, resets, losses, negative_bases, band_clamps;
  int warm_starts, gear_cycles, gain_changes, band_gain_changes, map_changes, offset_limits;
  int intermediate_false_locks, other_retries, same_retries, kept_gains;
  logic [3:0] state_before;
  logic gain_valid_before;

  // xorshift32 with a fixed seed, the same sequence in any simulator
  logic [31:0] random_state = SEED;

  function automatic logic [31:0] next_random();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    next_random = random_state;
  endfunction

  function automatic int draw(input int limit);
    draw = int'(next_random() % 32'(limit));
  endfunction

  function automatic int span(input int low, input int high);
    span = low + draw(high - low + 1);
  endfunction

  function automatic bit chance(input int per_million);
    chance = draw(1_000_000) < per_million;
  endfunction

  // counts small enough to end frequency mode, moderate ones, the whole
  // window and beyond the squarer's limit of 255
  function automatic logic signed [10:0] window_count();
    case (draw(10))
      0, 1, 2, 3: window_count = 11'(span(-2, 2));
      4, 5:       window_count = 11'(span(-24, 24));
      6, 7:       window_count = 11'(span(-130, 130));
      8:          window_count = 11'(span(-600, 600));
      default:    window_count = 11'(next_random());
    endcase
  endfunction

  function automatic logic [11:0] gain();
    gain = chance(100_000) ? 12'(next_random()) : 12'(span(8, 160));
  endfunction

  function automatic logic signed [23:0] offset_limited(input logic signed [23:0] offset);
    offset_limited = offset > 24'sd32767 ? 24'sd32767 : offset < -24'sd32768 ? -24'sd32768 : offset;
  endfunction

  task automatic compare();
    if (observed_new !== observed_reference) begin
      mismatches++;
      if (mismatches <= SHOWN)
        $display("mismatch at %0t ps: reference %h, new %h", $time, observed_reference, observed_new);
    end
    if (pi_adjust_reference && pi_adjust_fine_new !== pi_adjust_fine_reference) begin
      mismatches++;
      if (mismatches <= SHOWN)
        $display("mismatch at %0t ps: move, reference %0d, new %0d", $time, pi_adjust_fine_reference,
                 pi_adjust_fine_new);
    end
  endtask

  // the search register and the measured gain trail the reference by design
  int band_quiet, band_differs;
  logic signed [10:0] measured_count_before;
  logic [11:0] gain_in_use_before;
  logic [DIVIDE_DELAY:0] divided_line, cleared_line;
  logic [11:0] quotient_line [DIVIDE_DELAY + 1];

  task automatic compare_late();
    if (reference.sar.measured_count !== measured_count_before ||
        reference.chosen.seq.gain_in_use !== gain_in_use_before || !rst_n)
      band_quiet = 0;
    else
      band_quiet++;
    measured_count_before = reference.sar.measured_count;
    gain_in_use_before = reference.chosen.seq.gain_in_use;

    if (band_quiet >= BAND_LAG && 24'(dut.chosen.seq.offset_fine) !== offset_limited(reference.chosen.seq.offset_fine)) begin
      band_mismatches++;
      if (band_mismatches <= SHOWN)
        $display("search register at %0t ps: offset in fine codes, reference %0d, new %0d", $time,
                 reference.chosen.seq.offset_fine, dut.chosen.seq.offset_fine);
    end

    if (expected_band_new !== expected_band_reference) begin
      band_differs++;
      band_late++;
      if (band_differs > band_lag_longest) band_lag_longest = band_differs;
      if (band_quiet >= BAND_LAG) begin
        band_mismatches++;
        if (band_mismatches <= SHOWN)
          $display("search register at %0t ps: reference %0d, new %0d, inputs steady for %0d cycles",
                   $time, expected_band_reference, expected_band_new, band_quiet);
      end
    end else begin
      band_differs = 0;
    end

    // the division ends DIVIDE_DELAY cycles after the reference's, with the same quotient
    // a search reset inside the delay stops the later division only, and it
    // clears the gain in both
    divided_line = {divided_line[DIVIDE_DELAY-1:0], reference.chosen.seq.divided};
    cleared_line = {cleared_line[DIVIDE_DELAY-1:0], !rst_n || state_reference == STATE_RESET || restart};
    for (int k = DIVIDE_DELAY; k > 0; k--) quotient_line[k] = quotient_line[k - 1];
    quotient_line[0] = reference.chosen.seq.quotient;
    if (cleared_line == '0 && (dut.chosen.seq.divided !== divided_line[DIVIDE_DELAY] ||
        dut.chosen.seq.divided && dut.chosen.seq.quotient !== quotient_line[DIVIDE_DELAY])) begin
      divide_mismatches++;
      if (divide_mismatches <= SHOWN)
        $display("division at %0t ps: reference %0b %0d, new %0b %0d", $time, divided_line[DIVIDE_DELAY],
                 quotient_line[DIVIDE_DELAY], dut.chosen.seq.divided, dut.chosen.seq.quotient);
    end
  endtask

  task automatic count_coverage();
    if (reference.chosen.seq.freq_end) begin
      windows++;
      long_windows += fd_long_reference;
      if (pi_adjust_reference) begin
        moves++;
        damped_moves += reference.chosen.seq.damped_next;
        clamped_moves += pi_adjust_fine_reference == 16'sd4095 || pi_adjust_fine_reference == -16'sd4095;
        negative_moves += pi_adjust_fine_reference < 0;
        saturated_moves += fd_count > 11'sd255 || fd_count < -11'sd255;
      end
    end
    gain_samples += reference.chosen.seq.gain_sample;
    if (reference.chosen.seq.divided) begin
      if (reference.chosen.seq.quotient >= band_gain >> 1 &&
          13'(reference.chosen.seq.quotient) <= 13'(band_gain) << 1) gains_taken++;
      else gains_refused++;
    end
    if (state_reference == STATE_CHECK) begin
      // the new offset stops at 16 bits, far beyond any lock that passes
      if (dut.chosen.seq.false_lock !== reference.chosen.seq.false_lock ||
          offset_limited(reference.chosen.seq.offset_fine) == reference.chosen.seq.offset_fine &&
          24'(dut.chosen.seq.position_error) !== reference.chosen.seq.position_error) begin
        mismatches++;
        if (mismatches <= SHOWN)
          $display("mismatch at %0t ps: position error, reference %0d, new %0d", $time,
                   reference.chosen.seq.position_error, dut.chosen.seq.position_error);
      end
      offset_limits += offset_limited(reference.chosen.seq.offset_fine) != reference.chosen.seq.offset_fine;
      checks++;
      negative_bases += reference.chosen.seq.base_band < 0;
      if (reference.chosen.seq.false_lock) false_locks++;
      else good_locks++;
      intermediate_false_locks += reference.chosen.seq.false_lock && !reference.chosen.seq.final_relock;
      early_stops += reference.sar.early;
    end
    give_ups += reference.chosen.seq.give_up;
    skipped_relocks += reference.chosen.seq.skip_relock;
    if (reference.chosen.seq.retry && !reference.chosen.seq.cal_fail && state_reference != STATE_FAIL &&
        !(reference.chosen.seq.counted && reference.retries == 2'd3) && !restart) begin
      if (reference.sar_take_other) other_retries++;
      else same_retries++;
      kept_gains += reference.chosen.seq.gain_valid;
    end
    warm_starts += state_reference == STATE_START && state_before != STATE_START && reference.chosen.seq.warm_start;
    fails += state_reference == STATE_FAIL && state_before != STATE_FAIL;
    losses += state_reference == STATE_TRACK && reference.chosen.seq.track_locked && !reference.locked && !restart;
    band_clamps += expected_band_reference == 8'sd127 || expected_band_reference == -8'sd128;
    gear_cycles += reference.gear;
    state_before = state_reference;
  endtask

  // stimulus
  int window_left, segment_left, in1_share, in2_share;
  logic start_seen, long_seen;
  logic [3:0] state_seen;

  task automatic drive_inputs();
    restart = 1'b0;
    if (rst_n && chance(120)) begin
      restart = 1'b1;
      restarts++;
    end
    if (chance(400)) begin
      map_offset = chance(300_000) ? 6'(next_random()) : 6'(span(-4, 4));
      map_changes++;
    end
    if (chance(500)) begin
      fd_gain = gain();
      gain_changes++;
    end
    // the band gain is held while a relock runs, because the check and the
    // division read it a few cycles later than the reference does
    if (chance(500) && !(state_seen inside {STATE_FREQ, STATE_SYNC, STATE_PHASE, STATE_CHECK})) begin
      band_gain = gain();
      band_gain_changes++;
    end

    // frequency detector, windows of at least 16 cycles
    fd_done = 1'b0;
    if (start_seen) begin
      fd_count = '0;
      window_left = long_seen ? (chance(100_000) ? 512 : span(40, 160)) : (chance(100_000) ? 128 : span(16, 48));
    end else if (window_left > 0) begin
      window_left--;
      if (window_left == 0) begin
        fd_done = 1'b1;
        fd_count = window_count();
      end else begin
        fd_count = 11'(next_random());
      end
    end

    // lock window
    if (segment_left == 0) begin
      segment_left = span(1, 300);
      case (draw(6))
        0:       begin in1_share = 500_000; in2_share = 600_000; end
        1:       begin in1_share = 970_000; in2_share = 990_000; end
        default: begin in1_share = 1_000_000; in2_share = 1_000_000; end
      endcase
    end
    segment_left--;
    in1 = chance(in1_share);
    in2 = chance(in2_share);
    q = chance(200_000) ? 16'(next_random()) : 16'hffff >> draw(17);
  endtask

  initial begin
    state_before = STATE_RESET;
    measured_count_before = '0;
    gain_in_use_before = '0;
    divided_line = '0;
    cleared_line = '0;
    for (int k = 0; k <= DIVIDE_DELAY; k++) quotient_line[k] = '0;
    window_left = 0;
    segment_left = 0;
    start_seen = 1'b0;
    long_seen = 1'b0;
    state_seen = STATE_RESET;
    repeat (2) @(posedge ref_clk);
    #100 rst_n = 1'b1;

    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      @(posedge ref_clk);
      #50 compare();
      compare_late();
      #50 drive_inputs();
      if (!rst_n) rst_n = 1'b1;
      else if (chance(5)) begin
        rst_n = 1'b0;
        window_left = 0;
        resets++;
      end
      #1800 compare();
      // the frequency detector and the band gain act on what the reference
      // asked for before the next edge
      #1950 count_coverage();
      start_seen = fd_start_reference;
      long_seen = fd_long_reference;
      state_seen = state_reference;
    end

    check("every output and shared register in lockstep", mismatches == 0);
    check($sformatf("search register and offset within %0d cycles of their inputs", BAND_LAG), band_mismatches == 0);
    check("division two cycles later with the same quotient", divide_mismatches == 0);
    check("windows seen", windows > 1000);
    check("long windows seen", long_windows > 0);
    check("damped moves seen", damped_moves > 0);
    check("moves clamped at 4095", clamped_moves > 0);
    check("moves of both signs", negative_moves > 0 && negative_moves < moves);
    check("counts beyond the squarer's limit", saturated_moves > 0);
    check("gains sampled", gain_samples > 0);
    check("gains taken and refused", gains_taken > 0 && gains_refused > 0);
    check("false and good locks", false_locks > 0 && good_locks > 0);
    check("checks with a negative base band", negative_bases > 0);
    check("checks with the offset beyond 16 bits", offset_limits > 0);
    check("early stops", early_stops > 0);
    check("relocks given up and skipped", give_ups > 0 && skipped_relocks > 0);
    check("false locks at an intermediate relock", intermediate_false_locks > 0);
    check("retries on the other code and on the final code", other_retries > 0 && same_retries > 0);
    check("retries with a measured gain kept", kept_gains > 0);
    check("warm starts", warm_starts > 0);
    check("calibration failures", fails > 0);
    check("losses of lock", losses > 0);
    check("restarts and resets", restarts > 0 && resets > 0);
    check("search register clamped", band_clamps > 0);
    check("gear engaged", gear_cycles > 0);
    check("gains and map offset changed", gain_changes > 0 && band_gain_changes > 0 && map_changes > 0);

    $display("cycles = %0d", CYCLES);
    $display("mismatches = %0d", mismatches);
    $display("windows = %0d, long = %0d, moves = %0d, damped = %0d, clamped = %0d, beyond 255 = %0d",
             windows, long_windows, moves, damped_moves, clamped_moves, saturated_moves);
    $display("gain samples = %0d, taken = %0d, refused = %0d", gain_samples, gains_taken, gains_refused);
    $display("checks = %0d, false = %0d, good = %0d, negative base = %0d, offset beyond 16 bits = %0d, early stops = %0d",
             checks, false_locks, good_locks, negative_bases, offset_limits, early_stops);
    $display("give-ups = %0d, skipped = %0d, warm starts = %0d, fails = %0d, losses = %0d, restarts = %0d, resets = %0d",
             give_ups, skipped_relocks, warm_starts, fails, losses, restarts, resets);
    $display("false locks at an intermediate relock = %0d, retries on the other code = %0d, on the final code = %0d, with a gain kept = %0d",
             intermediate_false_locks, other_retries, same_retries, kept_gains);
    $display("search register: %0d cycles behind the reference, longest run %0d cycles",
             band_late, band_lag_longest);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  task automatic check(input string name, input bit ok);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s", name);
    end
  endtask

endmodule
