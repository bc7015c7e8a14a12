`timescale 1ps/1fs

module hcg_dcc_tb;

  logic ref_clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic cmp_q = 1'b0;
  logic [4:0] code;
  logic cmp_clk, det_rst, det_chop, done;

  int passed = 0;
  int failed = 0;

  // spine duty in millipercent: duty_at_zero + step * code, detector offset in the same unit
  int duty_at_zero, step, offset;

  hcg_dcc dut (.*);

  always #2000 ref_clk = ~ref_clk;

  function automatic int duty(input int value);
    return duty_at_zero + step * value;
  endfunction

  // comparator: outp above outn when the chopped signal plus its offset is positive
  always @(posedge cmp_clk) begin
    int signal;
    signal = det_chop ? 50000 - duty(int'(code)) : duty(int'(code)) - 50000;
    #50 cmp_q = (signal + offset) > 0;
  end

  task automatic check(input string name, input logic condition);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL %s", name);
    end
  endtask

  // flip code of one chop state: the last code that reads low
  function automatic int flip(input logic chopped);
    int found = 0;
    for (int c = 0; c < 32; c++) begin
      int signal = chopped ? 50000 - duty(c) : duty(c) - 50000;
      logic reads_high = chopped ? !((signal + offset) > 0) : (signal + offset) > 0;
      if (!reads_high) found = c;
    end
    return found;
  endfunction

  task automatic search(input string name, input int at_zero, input int code_step, input int detector_offset);
    int expected, cycles;
    real ideal;
    duty_at_zero = at_zero;
    step = code_step;
    offset = detector_offset;
    @(posedge ref_clk);
    start <= 1'b1;
    @(posedge ref_clk);
    start <= 1'b0;
    cycles = 0;
    while (!done && cycles < 100) begin
      @(posedge ref_clk);
      check({name, ": comparator clocked only with ref high"}, !cmp_clk || ref_clk);
      cycles++;
    end
    check({name, ": search ends within 12 cycles"}, done && cycles <= 12);
    expected = (flip(1'b0) + flip(1'b1) + 2) / 2;
    if (expected > 31) expected = 31;
    check({name, ": code is the rounded midpoint of the flip codes"}, int'(code) == expected);
    ideal = real'(50000 - at_zero) / real'(code_step);
    // a flip at either end of the range leaves the centre out of reach
    if (flip(1'b0) > 0 && flip(1'b0) < 31 && flip(1'b1) > 0 && flip(1'b1) < 31)
      check({name, ": code within one step of the centre"}, (real'(code) - ideal) <= 1.0 && (ideal - real'(code)) <= 1.0);
    check({name, ": detector held in reset after the search"}, det_rst && !det_chop && !cmp_clk);
  endtask

  initial begin
    // reset across two rising edges
    repeat (3) @(posedge ref_clk);
    check("reset: preset code", code == 5'd16);
    check("reset: detector in reset", det_rst === 1'b1 && det_chop === 1'b0);
    check("reset: comparator idle", cmp_clk === 1'b0);
    check("reset: not done", done === 1'b0);
    rst_n <= 1'b1;

    search("centred, no offset", 40400, 600, 0);
    search("low input, positive offset", 44000, 600, 2500);
    search("low input, negative offset", 44000, 600, -2500);
    search("high input, positive offset", 55000, 580, 3000);
    search("offset beyond the range", 44000, 600, 20000);
    search("flip between codes", 40700, 600, 1100);
    search("step larger than usual", 41000, 650, -700);
    search("duty below the range", 20000, 600, 0);
    search("duty above the range", 70000, 600, 0);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
