`timescale 1ps/1fs

module hcg_pi_lockstep_tb;

  localparam int PERIOD = 4000;
  localparam int TAP = 6;
  parameter int SEGMENTS = 1000;
  localparam int SEGMENT_CYCLES = 1000;
  localparam int SHOWN = 10;

  logic ref_clk = 1'b0;
  logic rst_n = 1'b0;
  logic run = 1'b0;
  logic load = 1'b0;
  logic [4:0] load_band = 5'd16;
  logic [7:0] load_fine = 8'd128;
  logic adjust = 1'b0;
  logic signed [15:0] adjust_fine = '0;
  logic [11:0] kp = 12'd179;
  logic [11:0] ki = 12'd4;
  logic gear_enable = 1'b0;
  logic [15:0] q = 16'h00ff;

  logic signed [4:0] reading_reference, reading_new;
  logic [7:0] fine_reference, fine_new;
  logic [4:0] band_reference, band_new;
  logic stepping_reference, stepping_new;
  logic sat_hi_reference, sat_hi_new;
  logic sat_lo_reference, sat_lo_new;
  logic gear_reference, gear_new;

  hcg_pi_reference reference (
    .ref_clk(ref_clk), .rst_n(rst_n), .run(run), .load(load), .load_band(load_band),
    .load_fine(load_fine), .adjust(adjust), .adjust_fine(adjust_fine), .kp(kp), .ki(ki),
    .gear_enable(gear_enable), .q(q), .reading(reading_reference), .fine(fine_reference),
    .band(band_reference), .stepping(stepping_reference), .sat_hi(sat_hi_reference),
    .sat_lo(sat_lo_reference), .gear(gear_reference)
  );

  // the reference has no subtracted dither term, so both cancel inputs are held
  // at zero and the comparison covers the filter as it was. the PI testbench
  // covers the cancel inputs.
  hcg_pi dut (
    .ref_clk(ref_clk), .rst_n(rst_n), .run(run), .load(load), .load_band(load_band),
    .load_fine(load_fine), .adjust(adjust), .adjust_fine(adjust_fine), .kp(kp), .ki(ki),
    .gear_enable(gear_enable), .kp_cancel(18'sd0), .ki_cancel(18'sd0), .q(q), .reading(reading_new), .fine(fine_new),
    .band(band_new), .stepping(stepping_new), .sat_hi(sat_hi_new),
    .sat_lo(sat_lo_new), .gear(gear_new)
  );

  always #(PERIOD / 2) ref_clk = ~ref_clk;

  int passed = 0;
  int failed = 0;
  int mismatches = 0;
  int segment_mismatches;

  // coverage of the stimulus, counted on the reference
  int readings_seen [17];
  int gear_cycles, steps_up, steps_down, sat_hi_cycles, sat_lo_cycles, stepping_cycles;
  int fine_low, fine_high, loads, adjusts, resets, kp_changes, ki_changes, run_changes;
  logic [4:0] band_before;

  // xorshift32 with a fixed seed, the same sequence in any simulator
  logic [31:0] random_state = 32'h2026_1221;

  function automatic logic [31:0] next_random();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    next_random = random_state;
  endfunction

  // one draw in 0 .. limit - 1
  function automatic int draw(input int limit);
    draw = int'(next_random() % 32'(limit));
  endfunction

  function automatic bit chance(input int per_thousand);
    chance = draw(1000) < per_thousand;
  endfunction

  // one TDC sample of a 50% div whose rising edge went by `since` ps before ref
  function automatic logic [15:0] tdc(input int since);
    for (int k = 0; k < 16; k++)
      tdc[k] = ((since - (k + 1) * TAP) % PERIOD + PERIOD) % PERIOD < PERIOD / 2;
  endfunction

  // every port and every register the reference holds but q_fall, which is
  // seen through reading
  logic [58:0] state_reference, state_new;
  assign state_reference = {reading_reference, fine_reference, band_reference, stepping_reference,
                            sat_hi_reference, sat_lo_reference, gear_reference, reference.acc,
                            reference.residue, reference.clip_run};
  assign state_new = {reading_new, fine_new, band_new, stepping_new, sat_hi_new, sat_lo_new, gear_new,
                      dut.acc, dut.residue, dut.clip_run};

  task automatic compare(input string where);
    if (state_new !== state_reference) begin
      segment_mismatches++;
      mismatches++;
      if (mismatches <= SHOWN)
        $display("mismatch at %0t ps %s: reference %h, new %h", $time, where, state_reference, state_new);
    end
  endtask

  task automatic check(input string name, input bit ok);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s", name);
    end
  endtask

  // stimulus of one segment
  int since, kp_range, ki_range, adjust_range, clip_share, random_share, bubble_share, hold_cycles;
  int q_time, glitch_time, bubble;
  logic [15:0] pattern;

  task automatic new_pattern();
    if (hold_cycles > 0) begin
      hold_cycles--;
      return;
    end
    since = (since + draw(61) - 30 + PERIOD) % PERIOD;
    pattern = tdc(since);
    if (chance(clip_share)) begin
      case (draw(5))
        0: pattern = 16'hffff;
        1: pattern = 16'h0000;
        2: pattern = 16'hfff0;
        3: pattern = 16'h8000;
        default: pattern = tdc(PERIOD / 2 + draw(PERIOD / 2));
      endcase
      hold_cycles = draw(12);
    end
    if (chance(random_share)) pattern = 16'(next_random());
    repeat (2) begin
      bubble = draw(16);
      if (chance(bubble_share)) pattern[bubble] = ~pattern[bubble];
    end
  endtask

  task automatic drive_inputs();
    load = 1'b0;
    adjust = 1'b0;
    if (chance(20)) begin
      run = ~run;
      run_changes++;
    end
    if (chance(10)) gear_enable = ~gear_enable;
    if (chance(5)) begin
      kp = 12'(draw(kp_range));
      kp_changes++;
    end
    if (chance(5)) begin
      ki = 12'(draw(ki_range));
      ki_changes++;
    end
    if (chance(4)) begin
      load = 1'b1;
      load_band = draw(4) == 0 ? 5'(draw(2) * 31) : 5'(draw(32));
      load_fine = 8'(draw(256));
      loads++;
    end
    if (chance(50)) begin
      adjust = 1'b1;
      adjust_fine = 16'(draw(2 * adjust_range + 1) - adjust_range);
      adjusts++;
    end else if (chance(100)) begin
      adjust_fine = 16'(next_random());
    end
  endtask

  task automatic count_coverage();
    if (rst_n) begin
      readings_seen[reading_reference + 8]++;
      gear_cycles += gear_reference;
      sat_hi_cycles += sat_hi_reference;
      sat_lo_cycles += sat_lo_reference;
      stepping_cycles += stepping_reference;
      fine_low += fine_reference == 8'd0;
      fine_high += fine_reference == 8'd255;
    end
  endtask

  initial begin
    since = 48;
    hold_cycles = 0;
    pattern = 16'h00ff;
    repeat (2) @(posedge ref_clk);
    #100 rst_n = 1'b1;
    band_before = band_reference;

    for (int segment = 0; segment < SEGMENTS; segment++) begin
      segment_mismatches = 0;
      case (draw(4))
        0: begin kp_range = 512; ki_range = 16; end
        1: begin kp_range = 4096; ki_range = 256; end
        2: begin kp_range = 4096; ki_range = 4096; end
        default: begin kp_range = 1024; ki_range = 64; end
      endcase
      adjust_range = draw(3) == 0 ? 32767 : 2048;
      clip_share = draw(3) * 100;
      random_share = draw(2) * 50;
      bubble_share = draw(3) * 100;

      for (int cycle = 0; cycle < SEGMENT_CYCLES; cycle++) begin
        @(posedge ref_clk);
        #50 compare("after the rising edge");
        count_coverage();
        if (rst_n && !load) begin
          steps_up += band_reference == band_before + 5'd1;
          steps_down += band_reference == band_before - 5'd1;
        end

        // the other inputs launch from the rising edge and hold for the cycle
        #50;
        if (!rst_n && chance(500)) rst_n = 1'b1;
        drive_inputs();
        new_pattern();
        compare("after the inputs changed");

        // q settles anywhere in the first half and may move again after the falling edge
        q_time = 100 + draw(1700);
        #(q_time) q = pattern;
        compare("after q changed");
        #(1850 - q_time) compare("before the falling edge");
        #100 compare("after the falling edge");
        glitch_time = 1 + draw(1698);
        if (chance(300)) begin
          #(glitch_time) q = 16'(next_random());
          compare("after q moved in the second half");
          #(1700 - glitch_time);
        end else begin
          #1700;
        end
        if (rst_n && chance(1)) begin
          rst_n = 1'b0;
          resets++;
        end
        #100 compare("before the rising edge");
        band_before = band_reference;
      end
      check($sformatf("segment %0d bit-exact", segment), segment_mismatches == 0);
    end

    // the sequence must reach every behaviour it claims to compare
    for (int k = 0; k < 17; k++) check($sformatf("reading %0d seen", k - 8), readings_seen[k] > 0);
    check("gear engaged", gear_cycles > 0);
    check("band stepped up", steps_up > 0);
    check("band stepped down", steps_down > 0);
    check("stepping flagged", stepping_cycles > 0);
    check("saturated high", sat_hi_cycles > 0);
    check("saturated low", sat_lo_cycles > 0);
    check("fine clamped at 0", fine_low > 0);
    check("fine clamped at 255", fine_high > 0);
    check("loads applied", loads > 0);
    check("adjustments applied", adjusts > 0);
    check("resets applied", resets > 0);
    check("gains changed", kp_changes > 0 && ki_changes > 0);
    check("run toggled", run_changes > 0);

    $display("cycles = %0d", SEGMENTS * SEGMENT_CYCLES);
    $display("mismatches = %0d", mismatches);
    $display("gear_cycles = %0d, steps_up = %0d, steps_down = %0d, sat_hi = %0d, sat_lo = %0d, resets = %0d",
             gear_cycles, steps_up, steps_down, sat_hi_cycles, sat_lo_cycles, resets);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
