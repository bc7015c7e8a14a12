`timescale 1ps/1fs

module hcg_pi_tb;

  localparam int PERIOD = 4000;
  localparam int TAP = 6;
  localparam int LAUNCH = 100;

  logic ref_clk = 1'b0;
  logic rst_n = 1'b0;
  logic hold = 1'b0;
  logic gear_enable = 1'b0;
  logic load = 1'b0;
  logic [4:0] load_band = 5'd16;
  logic [7:0] load_fine = 8'd128;
  logic adjust = 1'b0;
  logic signed [15:0] adjust_fine = '0;
  logic signed [17:0] kp_cancel = '0;
  logic signed [17:0] ki_cancel = '0;
  logic [15:0] q = 16'h00ff;
  logic signed [4:0] reading;
  logic [7:0] fine;
  logic [4:0] band;
  logic stepping, sat_hi, sat_lo, gear;

  int passed = 0;
  int failed = 0;

  hcg_pi #(.BAND_STEP(180), .BAND_PRESET(16), .FINE_PRESET(128), .GEAR_CYCLES(4), .GEAR_SHIFT(3)) dut (
    .ref_clk(ref_clk),
    .rst_n(rst_n),
    .run(!hold),
    .load(load),
    .load_band(load_band),
    .load_fine(load_fine),
    .adjust(adjust),
    .adjust_fine(adjust_fine),
    .kp(12'd512),
    .ki(12'd64),
    .gear_enable(gear_enable),
    .kp_cancel(kp_cancel),
    .ki_cancel(ki_cancel),
    .q(q),
    .reading(reading),
    .fine(fine),
    .band(band),
    .stepping(stepping),
    .sat_hi(sat_hi),
    .sat_lo(sat_lo),
    .gear(gear)
  );

  always #(PERIOD / 2) ref_clk = ~ref_clk;

  task automatic check(input string name, input bit ok);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s (reading %0d, band %0d, fine %0d, sat %b%b)", name, reading, band, fine, sat_hi, sat_lo);
    end
  endtask

  task automatic restart();
    rst_n = 1'b0;
    q = 16'h00ff;
    hold = 1'b0;
    repeat (2) @(posedge ref_clk);
    #LAUNCH rst_n = 1'b1;
  endtask

  task automatic load_codes(input int new_band, input int new_fine);
    @(posedge ref_clk);
    #LAUNCH;
    load = 1'b1;
    load_band = 5'(new_band);
    load_fine = 8'(new_fine);
    @(posedge ref_clk);
    #LAUNCH load = 1'b0;
  endtask

  task automatic add_fine(input int amount);
    @(posedge ref_clk);
    #LAUNCH;
    adjust = 1'b1;
    adjust_fine = 16'(amount);
    @(posedge ref_clk);
    #LAUNCH adjust = 1'b0;
  endtask

  // q launched just after a rising edge, as the TDC flops are clocked by ref
  task automatic launch(input logic [15:0] pattern);
    @(posedge ref_clk);
    #LAUNCH q = pattern;
  endtask

  task automatic decode(input string name, input logic [15:0] pattern, input int expected);
    launch(pattern);
    @(negedge ref_clk);
    #LAUNCH check(name, reading == expected);
  endtask

  // one TDC sample of a 50% div whose rising edge went by `since` ps before ref
  function automatic logic [15:0] tdc(input int since);
    for (int k = 0; k < 16; k++)
      tdc[k] = ((since - (k + 1) * TAP) % PERIOD + PERIOD) % PERIOD < PERIOD / 2;
  endfunction

  int sum, held, misses, gears;
  logic [4:0] gear_trace;

  // clipped readings in a row, counting the samples that ran in gear
  task automatic clip_run(input int count, input logic [15:0] pattern);
    repeat (count) begin
      launch(pattern);
      @(negedge ref_clk);
      #LAUNCH gears += gear;
    end
  endtask

  initial begin
    restart();

    // reading decode
    decode("8 ones reads 0", 16'h00ff, 0);
    decode("all ones reads +8", 16'hffff, 8);
    decode("all zeros reads -8", 16'h0000, -8);
    decode("falling edge reads -8", 16'hfff0, -8);
    decode("falling edge near the end reads -8", 16'h8000, -8);
    decode("rising edge at tap 11 reads +3", 16'h07ff, 3);
    decode("bubble counts ones", 16'h007b, -2);

    // sign over the reference period
    // the expected sign flips at the set point (tap 8) and where div falls, one
    // tap either side of each left out.
    misses = 0;
    for (int since = 0; since < PERIOD; since += 10) begin
      launch(tdc(since));
      @(negedge ref_clk);
      #LAUNCH;
      if (since > 9 * TAP && since < PERIOD / 2 - TAP && reading <= 0) misses++;
      if ((since < 7 * TAP || since > PERIOD / 2 + TAP) && reading >= 0) misses++;
    end
    check("sign over the period", misses == 0);
    if (misses != 0) $display("  %0d sample points with the wrong sign", misses);

    // sign and one cycle of latency
    restart();
    repeat (3) launch(16'h00ff);
    check("preset fine code", fine == 128);
    launch(16'h03ff);
    @(negedge ref_clk);
    #(PERIOD / 2 - 50);
    check("no change before the next rising edge", fine == 128);
    @(posedge ref_clk);
    #LAUNCH q = 16'h00ff;
    check("early reading lowers fine by (KP + KI) r", fine == 123);

    restart();
    launch(16'h003f);
    @(posedge ref_clk);
    #LAUNCH q = 16'h00ff;
    check("late reading raises fine", fine == 132);

    // dither average over 256 cycles
    restart();
    launch(16'h007f);
    launch(16'h00ff);
    @(posedge ref_clk);
    sum = 0;
    repeat (256) begin
      @(posedge ref_clk);
      #LAUNCH sum += fine;
    end
    check("dither averages 128.25", sum == 256 * 128 + 64);
    if (sum != 256 * 128 + 64) $display("  sum %0d", sum);

    // hold
    launch(16'hffff);
    hold = 1'b1;
    launch(16'hffff);
    held = fine;
    repeat (8) launch(16'hffff);
    check("hold freezes fine", fine == held);
    hold = 1'b0;

    // band steps on saturation
    restart();
    load_codes(16, 254);
    launch(16'h0000);
    repeat (2) launch(16'h00ff);
    check("integrator past 255 steps the band up by 180 codes", band == 17 && fine == 76);
    load_codes(16, 1);
    launch(16'hffff);
    repeat (2) launch(16'h00ff);
    check("integrator below 0 steps the band down by 180 codes", band == 15 && fine == 179);

    // frequency-mode adjustment over several bands
    hold = 1'b1;
    load_codes(10, 100);
    add_fine(500);
    check("adjustment past the range sets stepping", stepping);
    repeat (4) launch(16'h00ff);
    check("500 codes up steps 2 bands", band == 12 && fine == 240 && !stepping);
    add_fine(-700);
    repeat (4) launch(16'h00ff);
    check("700 codes down steps 3 bands", band == 9 && fine == 80 && !stepping);
    hold = 1'b0;

    // clamp at the ends of the band bank
    load_codes(0, 128);
    repeat (80) launch(16'hffff);
    launch(16'hffff);
    check("clamps at 0 in band 0", fine == 0 && band == 0 && sat_lo && !sat_hi);
    load_codes(31, 128);
    repeat (150) launch(16'h0000);
    launch(16'h0000);
    check("clamps at 255 in band 31", fine == 255 && band == 31 && sat_hi && !sat_lo);
    launch(16'h00ff);
    launch(16'h00ff);
    check("stays at 255 on a zero reading", fine == 255 && sat_hi);

    // gear shift on clipped readings
    // at kp 512 and ki 64 a reading of -8 moves the integrator by 2 codes and the
    // proportional term by 16. in gear both are 8 times larger.
    restart();
    gear_enable = 1'b1;
    load_codes(16, 20);
    gear_trace = '0;
    for (int k = 0; k < 5; k++) begin
      launch(16'h0000);
      @(negedge ref_clk);
      #LAUNCH gear_trace = {gear_trace[3:0], gear};
    end
    launch(16'h007f);
    check("gear from the 4th clipped reading in a row", gear_trace == 5'b00011);
    check("gear raises both gains by 8", fine == 186);
    @(negedge ref_clk);
    #LAUNCH check("no gear on the first reading inside the line", !gear);
    launch(16'h00ff);
    check("normal gains inside the line", fine == 60);

    gears = 0;
    clip_run(3, 16'h0000);
    clip_run(1, 16'h00ff);
    clip_run(3, 16'hffff);
    check("a reading inside the line restarts the count", gears == 0);
    gears = 0;
    gear_enable = 1'b0;
    clip_run(8, 16'h0000);
    check("no gear without gear_enable", gears == 0);
    gear_enable = 1'b1;
    hold = 1'b1;
    clip_run(8, 16'h0000);
    check("no gear while held", gears == 0);
    hold = 1'b0;
    clip_run(1, 16'h00ff);
    clip_run(4, 16'h0000);
    check("gear again after the hold", gears == 1);
    gear_enable = 1'b0;

    // subtracted dither term
    // at the set point a cancel of 3 codes on the integrator and 10 on the
    // proportional path moves fine by 13 on the next edge, then the integrator
    // by 3 a cycle. a cancel equal to the gains times a reading of +2 leaves
    // fine where it was.
    restart();
    repeat (2) launch(16'h00ff);
    ki_cancel = 18'sd768;
    kp_cancel = 18'sd2560;
    check("cancel waits for the next rising edge", fine == 128);
    launch(16'h00ff);
    check("cancel moves fine by both terms", fine == 141);
    launch(16'h00ff);
    check("integrator takes the ki term every cycle", fine == 144);
    ki_cancel = '0;
    kp_cancel = '0;
    launch(16'h00ff);
    check("proportional term gone with its cancel", fine == 134);
    launch(16'h03ff);
    ki_cancel = 18'sd128;
    kp_cancel = 18'sd1024;
    repeat (4) launch(16'h03ff);
    check("a cancel equal to the gains times the reading holds fine", fine == 134);
    hold = 1'b1;
    ki_cancel = 18'sd768;
    kp_cancel = 18'sd2560;
    repeat (3) launch(16'h00ff);
    check("no cancel while held", fine == 134);
    hold = 1'b0;
    ki_cancel = 18'sd0;
    kp_cancel = 18'sd0;

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
