`timescale 1ps/1fs

module hcg_pi_tb;

  localparam int PERIOD = 4000;
  localparam int TAP = 6;
  localparam int LAUNCH = 100;

  logic ref_clk = 1'b0;
  logic rst_n = 1'b0;
  logic hold = 1'b0;
  logic [15:0] q = 16'h00ff;
  logic signed [4:0] reading;
  logic [7:0] fine;
  logic sat_hi, sat_lo;

  int passed = 0;
  int failed = 0;

  hcg_pi #(.KP(512), .KI(64), .FINE_PRESET(128)) dut (
    .ref_clk(ref_clk),
    .rst_n(rst_n),
    .hold(hold),
    .q(q),
    .reading(reading),
    .fine(fine),
    .sat_hi(sat_hi),
    .sat_lo(sat_lo)
  );

  always #(PERIOD / 2) ref_clk = ~ref_clk;

  task automatic check(input string name, input bit ok);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s (reading %0d, fine %0d, sat %b%b)", name, reading, fine, sat_hi, sat_lo);
    end
  endtask

  task automatic restart();
    rst_n = 1'b0;
    q = 16'h00ff;
    hold = 1'b0;
    repeat (2) @(posedge ref_clk);
    #LAUNCH rst_n = 1'b1;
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

  int sum, held, misses;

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
    held = fine;
    repeat (8) launch(16'hffff);
    check("hold freezes fine", fine == held);
    hold = 1'b0;

    // clamp
    restart();
    repeat (80) launch(16'hffff);
    launch(16'hffff);
    check("clamps at 0", fine == 0 && sat_lo && !sat_hi);
    repeat (150) launch(16'h0000);
    launch(16'h0000);
    check("clamps at 255", fine == 255 && sat_hi && !sat_lo);
    launch(16'h00ff);
    launch(16'h00ff);
    check("stays at 255 on a zero reading", fine == 255 && sat_hi);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
