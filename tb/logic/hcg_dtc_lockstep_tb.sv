`timescale 1ps/1fs

module hcg_dtc_lockstep_tb;

  localparam int PERIOD = 4000;
  parameter int SEGMENTS = 1000;
  localparam int SEGMENT_CYCLES = 2000;
  localparam int SETTLE_CYCLES = 64;
  localparam int HISTORY = 64;
  localparam int RATIO_TOLERANCE = 32;
  localparam int SHOWN = 10;

  logic ref_clk = 1'b0;
  logic rst_n = 1'b0;
  logic [4:0] n2 = 5'd16;
  logic dither_on = 1'b1;
  logic ratio_load = 1'b0;
  logic [15:0] ratio_load_value = '0;
  logic run = 1'b0;
  logic signed [4:0] reading = '0;
  logic [11:0] kp = 12'd179;
  logic [11:0] ki = 12'd4;

  logic [9:0] code_reference, code_new;
  logic signed [17:0] kp_cancel_reference, kp_cancel_new, ki_cancel_reference, ki_cancel_new;
  logic [15:0] ratio_reference, ratio_new;

  hcg_dtc_reference #(.G_AT_16(126233), .RATIO_RESET(5299), .DITHER_STEP(13)) reference (
    .ref_clk(ref_clk), .rst_n(rst_n), .n2(n2), .dither_on(dither_on), .ratio_load(ratio_load),
    .ratio_load_value(ratio_load_value), .run(run), .reading(reading), .kp(kp), .ki(ki),
    .code(code_reference), .kp_cancel(kp_cancel_reference), .ki_cancel(ki_cancel_reference),
    .ratio(ratio_reference)
  );

  hcg_dtc dut (
    .ref_clk(ref_clk), .rst_n(rst_n), .n2(n2), .dither_on(dither_on), .ratio_load(ratio_load),
    .ratio_load_value(ratio_load_value), .run(run), .reading(reading), .kp(kp), .ki(ki),
    .code(code_new), .kp_cancel(kp_cancel_new), .ki_cancel(ki_cancel_new), .ratio(ratio_new)
  );

  always #(PERIOD / 2) ref_clk = ~ref_clk;

  int passed = 0;
  int failed = 0;
  int mismatches = 0;
  int segment_mismatches;
  int compared, settling;
  int code_changes, loads, resets, gain_changes, n2_changes, clipped;
  real ratio_worst, kp_worst, ki_worst, subtract_worst, kp_margin_worst, ki_margin_worst;
  real kp_over_one, ki_over_one;

  // xorshift32 with a fixed seed
  logic [31:0] random_state = 32'h0dc0_2026;

  function automatic logic [31:0] next_random();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    next_random = random_state;
  endfunction

  function automatic int draw(input int limit);
    draw = int'(next_random() % 32'(limit));
  endfunction

  function automatic bit chance(input int per_thousand);
    chance = draw(1000) < per_thousand;
  endfunction

  function automatic real magnitude(input real value);
    magnitude = value < 0.0 ? -value : value;
  endfunction

  // r of the new design over the last HISTORY cycles
  int ratio_history [HISTORY];
  int history_fill;

  function automatic real ratio_spread();
    int low, high;
    low = int'(ratio_new);
    high = low;
    for (int k = 0; k < history_fill; k++) begin
      if (ratio_history[k] < low) low = ratio_history[k];
      if (ratio_history[k] > high) high = ratio_history[k];
    end
    ratio_spread = real'(high - low);
  endfunction

  task automatic mismatch(input string what, input real difference, input real bound);
    mismatches++;
    segment_mismatches++;
    if (mismatches <= SHOWN)
      $display("mismatch at %0t: %s differs by %.2f, bound %.2f (kp %0d, ki %0d, n2 %0d, r %0d and %0d)", $time, what,
               difference, bound, kp, ki, n2, ratio_reference, ratio_new);
  endtask

  // checks, a quarter period after the rising edge, once both have settled.
  // kp r, ki r and the e products trail r, so their bound grows with r's
  // spread over the last HISTORY cycles and with the two ratios' difference.
  task automatic compare();
    real ratio_gap, spread, kp_difference, ki_difference, kp_bound, ki_bound, subtract_difference, subtract_bound;
    if (code_new != code_reference) mismatch("code", real'(code_new) - real'(code_reference), 0.0);
    ratio_gap = magnitude(real'(ratio_new) - real'(ratio_reference));
    if (ratio_gap > ratio_worst) ratio_worst = ratio_gap;
    if (ratio_gap > RATIO_TOLERANCE) mismatch("ratio", ratio_gap, RATIO_TOLERANCE);
    if (settling > 0) begin
      settling--;
      return;
    end
    compared++;
    spread = ratio_spread() + ratio_gap;
    kp_difference = magnitude(real'(kp_cancel_new) - real'(kp_cancel_reference));
    ki_difference = magnitude(real'(ki_cancel_new) - real'(ki_cancel_reference));
    kp_bound = 1.5 + kp / 512.0 + kp * spread * 13.5 / 65536.0;
    ki_bound = 1.5 + ki / 512.0 + ki * spread * 13.5 / 65536.0;
    subtract_difference = magnitude(real'(dut.subtract_now) - real'(reference.subtract_now));
    subtract_bound = 1.0 + spread * 6912.0 / 131072.0;
    if (kp_difference > kp_worst) kp_worst = kp_difference;
    if (ki_difference > ki_worst) ki_worst = ki_difference;
    if (kp_difference > 1.0) kp_over_one++;
    if (ki_difference > 1.0) ki_over_one++;
    if (kp_bound - kp_difference < kp_margin_worst) kp_margin_worst = kp_bound - kp_difference;
    if (ki_bound - ki_difference < ki_margin_worst) ki_margin_worst = ki_bound - ki_difference;
    if (subtract_difference > subtract_worst) subtract_worst = subtract_difference;
    if (kp_difference > kp_bound) mismatch("kp_cancel", kp_difference, kp_bound);
    if (ki_difference > ki_bound) mismatch("ki_cancel", ki_difference, ki_bound);
    if (subtract_difference > subtract_bound) mismatch("subtracted term", subtract_difference, subtract_bound);
  endtask

  always @(posedge ref_clk) begin
    #(PERIOD / 4);
    if (rst_n) compare();
    for (int k = HISTORY - 1; k > 0; k--) ratio_history[k] = ratio_history[k - 1];
    ratio_history[0] = int'(ratio_new);
    if (history_fill < HISTORY) history_fill++;
  end

  // reading of the edge whose code is in place now, from a true ratio, a phase
  // that wanders inside a step and a jitter of a quarter step, given on the
  // falling edge as the PI filter gives it
  real true_ratio, phase, jitter;
  int edge_offset;

  always @(negedge ref_clk) begin
    real x;
    edge_offset = int'(code_reference) - 32 - int'(reference.half_code);
    phase += (draw(2001) - 1000) / 20000.0;
    if (phase > 0.6) phase = 0.6;
    if (phase < -0.6) phase = -0.6;
    jitter = (draw(2001) - 1000) / 4000.0;
    x = phase + true_ratio * edge_offset + jitter;
    if (draw(1000) < 20) x = (draw(2) == 0) ? 9.0 : -9.0;
    #1;
    if (x >= 8.0 || x <= -8.0) clipped++;
    reading <= x >= 8.0 ? 5'sd8 : x <= -8.0 ? -5'sd8 : 5'($rtoi(x + 8.5) - 8);
  end

  task automatic restart();
    settling = SETTLE_CYCLES;
  endtask

  initial begin
    true_ratio = 0.0809;
    phase = 0.0;
    restart();
    repeat (3) @(posedge ref_clk);
    #(PERIOD / 8) rst_n = 1'b1;
    run = 1'b1;

    for (int segment = 0; segment < SEGMENTS; segment++) begin
      segment_mismatches = 0;
      true_ratio = 0.04 + draw(1000) / 1000.0 * 0.08;
      @(posedge ref_clk);
      #(PERIOD / 8);
      if (chance(500)) begin
        kp = 12'(draw(460));
        ki = 12'(draw(16));
      end else begin
        kp = 12'(draw(4096));
        ki = 12'(draw(4096));
      end
      gain_changes++;
      restart();
      if (chance(300)) begin
        n2 = 5'(10 + draw(7));
        n2_changes++;
      end
      if (chance(200)) begin
        ratio_load = 1'b1;
        ratio_load_value = chance(500) ? 16'($rtoi(true_ratio * 65536.0 * (0.7 + draw(600) / 1000.0)))
                                       : 16'(next_random());
        loads++;
      end
      @(posedge ref_clk);
      #(PERIOD / 8);
      ratio_load = 1'b0;

      for (int k = 0; k < SEGMENT_CYCLES; k++) begin
        @(posedge ref_clk);
        #(PERIOD / 8);
        if (chance(2)) begin
          dither_on = ~dither_on;
          code_changes++;
        end else if (!dither_on && chance(20)) begin
          dither_on = 1'b1;
          code_changes++;
        end
        if (chance(2)) run = ~run;
        else if (!run && chance(20)) run = 1'b1;
        if (chance(1)) begin
          ratio_load = 1'b1;
          ratio_load_value = 16'($rtoi(true_ratio * 65536.0 * (0.7 + draw(600) / 1000.0)));
          loads++;
          restart();
        end else ratio_load = 1'b0;
      end

      if (segment % 100 == 99) begin
        rst_n = 1'b0;
        resets++;
        restart();
        #(PERIOD / 4) rst_n = 1'b1;
      end

      if (segment_mismatches == 0) passed++;
      else failed++;
    end

    // the stimulus must reach what the comparison is for
    if (compared > SEGMENTS * SEGMENT_CYCLES / 2) passed++;
    else begin
      failed++;
      $display("FAIL compared only %0d cycles", compared);
    end
    if (loads > 0 && resets > 0 && n2_changes > 0 && code_changes > 0 && clipped > 0) passed++;
    else begin
      failed++;
      $display("FAIL stimulus: %0d loads, %0d resets, %0d n2 changes, %0d dither changes, %0d clipped", loads, resets,
               n2_changes, code_changes, clipped);
    end

    $display("%0d cycles compared after settling, %0d ratio writes, %0d resets, %0d n2 writes, %0d gain changes",
             compared, loads, resets, n2_changes, gain_changes);
    $display("largest difference: r %.0f (2^-16), kp_cancel %.2f, ki_cancel %.2f (2^-8 fine codes), subtracted term %.0f (2^-8 steps)",
             ratio_worst, kp_worst, ki_worst, subtract_worst);
    $display("cycles with kp_cancel off by more than 1: %.0f, ki_cancel: %.0f; least margin to the bound %.2f and %.2f",
             kp_over_one, ki_over_one, kp_margin_worst, ki_margin_worst);
    $display("%0d mismatches", mismatches);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    kp_margin_worst = 1.0e9;
    ki_margin_worst = 1.0e9;
  end

endmodule
