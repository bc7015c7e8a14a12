`timescale 1ps/1fs

module hcg_lock_tb;

  localparam int PERIOD = 4000;
  localparam int LAUNCH = 100;

  logic ref_clk = 1'b0;
  logic rst_n = 1'b0;
  logic in1 = 1'b0;
  logic in2 = 1'b1;
  logic locked;
  logic [5:0] count;

  logic [22:0] din;
  logic [31:0] dout;
  logic [15:0] dtc_out;

  int passed = 0;
  int failed = 0;

  hcg_lock dut (
    .ref_clk(ref_clk),
    .rst_n(rst_n),
    .enable(1'b1),
    .in1(in1),
    .in2(in2),
    .locked(locked),
    .count(count)
  );

  hcg_cosim #(.TRACK_AT_RESET(1'b1)) wrapper (.din(din), .dout(dout), .dtc_out(dtc_out));

  always #(PERIOD / 2) ref_clk = ~ref_clk;

  // the wrapper sees the same reference, reset and window, with the TDC at the set point
  assign din = {3'b000, in2, in1, 16'h00ff, rst_n, ref_clk};

  task automatic check(input string name, input bit ok);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s (locked %b, count %0d)", name, locked, count);
    end
  endtask

  task automatic restart();
    rst_n = 1'b0;
    in1 = 1'b0;
    in2 = 1'b1;
    repeat (2) @(posedge ref_clk);
    #LAUNCH rst_n = 1'b1;
  endtask

  // window outputs change just after a rising edge and are sampled on the falling one
  task automatic cycles(input int n, input logic window1, input logic window2);
    repeat (n) begin
      @(posedge ref_clk);
      #LAUNCH;
      in1 = window1;
      in2 = window2;
    end
  endtask

  task automatic settle();
    @(posedge ref_clk);
    #LAUNCH;
  endtask

  initial begin
    // lock after exactly 32 cycles, counted from reset release
    rst_n = 1'b0;
    in1 = 1'b1;
    repeat (4) @(posedge ref_clk);
    check("wrapper outputs known in the power-up reset", !$isunknown(dout));
    #LAUNCH rst_n = 1'b1;
    repeat (31) settle();
    check("no lock after 31 cycles", !locked && count == 31);
    settle();
    check("lock after 32 cycles", locked && count == 32);

    // loss after 4 cycles of in2 low
    cycles(3, 1'b0, 1'b0);
    cycles(1, 1'b0, 1'b1);
    check("held after 3 cycles of in2 low", locked);
    cycles(3, 1'b0, 1'b0);
    cycles(1, 1'b0, 1'b0);
    check("held when the in2 lows are not consecutive", locked);
    cycles(1, 1'b0, 1'b0);
    check("lost after 4 cycles of in2 low", !locked);

    // in1 dropping at cycle 31
    restart();
    cycles(31, 1'b1, 1'b1);
    cycles(1, 1'b0, 1'b1);
    check("no lock after 31 cycles of in1", !locked && count == 31);
    cycles(40, 1'b0, 1'b1);
    check("no lock when in1 drops at cycle 31", !locked && count == 0);

    // relock needs a fresh run
    cycles(32, 1'b1, 1'b1);
    check("no lock before the 32nd sample", !locked);
    cycles(1, 1'b1, 1'b1);
    check("lock after a fresh run of 32", locked);
    cycles(4, 1'b1, 1'b0);
    cycles(1, 1'b1, 1'b1);
    check("lost with in1 still high", !locked);
    cycles(31, 1'b1, 1'b1);
    check("no relock within 31 cycles of the loss", !locked);
    cycles(1, 1'b1, 1'b1);
    check("relock on cycle 32 after the loss", locked);

    // wrapper reset test
    rst_n = 1'b0;
    in1 = 1'b0;
    in2 = 1'b1;
    #LAUNCH;
    check("wrapper outputs known in reset", !$isunknown(dout) && !$isunknown(dtc_out));
    check("dco_en low in reset", dout[22] == 1'b0);
    repeat (3) @(posedge ref_clk);
    #LAUNCH rst_n = 1'b1;
    settle();
    check("reset held for the first rising edge", dout[22] == 1'b0);
    settle();
    check("dco_en high on the second rising edge", dout[22] == 1'b1);
    check("wrapper outputs known after reset", !$isunknown(dout) && !$isunknown(dtc_out));
    check("dtc code at base plus g / 2 with the spare bits low", dtc_out == 16'd279);
    check("held outputs at their presets",
          dout[30:8] == {1'b0, 1'b1, 1'b0, 5'd16, 1'b1, 1'b0, 4'd15, 4'd8, 5'd16});
    check("fine at its preset", dout[7:0] == 8'd128);
    check("no lock flag after reset", dout[31] == 1'b0);
    cycles(40, 1'b1, 1'b1);
    check("wrapper lock flag", dout[31] == 1'b1);
    check("dithered dtc code within the reset half of 12 codes of 279", dtc_out[15:10] == '0 &&
                                                                     dtc_out[9:0] >= 10'd267 && dtc_out[9:0] <= 10'd290);
    if ($isunknown(dout)) $display("  dout %b", dout);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
