`timescale 1ps/1fs

module hcg_reset_tb;

  localparam int PERIOD = 4000;
  localparam int RUN_CYCLES = 1200;

  logic ref_clk = 1'b0;
  logic rst_n = 1'b0;
  logic [15:0] q = 16'h00ff;
  logic in1 = 1'b0;
  logic in2 = 1'b1;
  logic divq_i = 1'b0;
  logic divq_q = 1'b0;
  logic cmp_q = 1'b0;
  logic [3:0] reg_address = '0;

  // calibrating, tracking from the presets, and the co-simulation wrapper
  logic [15:0] read_search, read_track;
  logic [7:0] fine_search, fine_track;
  logic [4:0] band_search, band_track, dcc_search, dcc_track;
  logic [3:0] ilfd_search, ilfd_track, n_search, n_track, state_search, state_track;
  logic sync_search, sync_track, en_search, en_track;
  logic cmp_clk_search, cmp_clk_track, det_rst_search, det_rst_track, chop_search, chop_track;
  logic locked_search, locked_track, fail_search, fail_track;
  logic [31:0] dout;
  logic [15:0] dtc_out;
  logic [9:0] dtc_search, dtc_track;

  hcg_ctrl #(.TRACK_AT_RESET(1'b0)) searching (
    .ref_clk(ref_clk), .rst_n(rst_n), .q(q), .in1(in1), .in2(in2), .divq_i(divq_i), .divq_q(divq_q),
    .cmp_q(cmp_q), .reg_write(1'b0), .reg_address(reg_address), .reg_write_data(16'd0),
    .reg_read_data(read_search), .fine(fine_search), .band(band_search), .ilfd_code(ilfd_search),
    .n(n_search), .sync(sync_search), .dco_en(en_search), .dcc_code(dcc_search), .dtc_code(dtc_search), .cmp_clk(cmp_clk_search),
    .det_rst(det_rst_search), .det_chop(chop_search), .locked(locked_search), .cal_fail(fail_search),
    .state(state_search)
  );

  hcg_ctrl #(.TRACK_AT_RESET(1'b1)) tracking (
    .ref_clk(ref_clk), .rst_n(rst_n), .q(q), .in1(in1), .in2(in2), .divq_i(divq_i), .divq_q(divq_q),
    .cmp_q(cmp_q), .reg_write(1'b0), .reg_address(reg_address), .reg_write_data(16'd0),
    .reg_read_data(read_track), .fine(fine_track), .band(band_track), .ilfd_code(ilfd_track),
    .n(n_track), .sync(sync_track), .dco_en(en_track), .dcc_code(dcc_track), .dtc_code(dtc_track), .cmp_clk(cmp_clk_track),
    .det_rst(det_rst_track), .det_chop(chop_track), .locked(locked_track), .cal_fail(fail_track),
    .state(state_track)
  );

  hcg_cosim #(.TRACK_AT_RESET(1'b1)) wrapper (
    .din({divq_q, divq_i, cmp_q, in2, in1, q, rst_n, ref_clk}),
    .dout(dout),
    .dtc_out(dtc_out)
  );

  always #(PERIOD / 2) ref_clk = ~ref_clk;

  // divider quadrature a little slower than ref/4, and the lock window toggling
  // so the lock detector runs through its states
  always begin
    #(PERIOD + 100) {divq_i, divq_q} = {1'b1, 1'b0};
    #(PERIOD + 100) {divq_i, divq_q} = {1'b1, 1'b1};
    #(PERIOD + 100) {divq_i, divq_q} = {1'b0, 1'b1};
    #(PERIOD + 100) {divq_i, divq_q} = {1'b0, 1'b0};
  end

  always @(posedge ref_clk) begin
    #100;
    in1 <= ($random % 8) != 0;
    cmp_q <= $random;
    reg_address <= reg_address + 4'd1;
  end

  // every output bit of the three instances, in one vector
  logic [173:0] outputs;
  assign outputs = {read_search, fine_search, band_search, ilfd_search, n_search, sync_search, en_search,
                    dcc_search, cmp_clk_search, det_rst_search, chop_search, locked_search, fail_search,
                    state_search, dtc_search,
                    read_track, fine_track, band_track, ilfd_track, n_track, sync_track, en_track,
                    dcc_track, cmp_clk_track, det_rst_track, chop_track, locked_track, fail_track,
                    state_track, dtc_track, dout, dtc_out};

  logic [173:0] ever_unknown = '0;
  int samples = 0;
  int passed = 0;
  int failed = 0;

  task automatic sample();
    for (int k = 0; k < 174; k++)
      if (outputs[k] === 1'bx || outputs[k] === 1'bz) ever_unknown[k] = 1'b1;
    samples++;
  endtask

  task automatic check(input string name, input bit ok);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s", name);
    end
  endtask

  int unknown_bits;

  initial begin
    // power-up reset: outputs are judged from the second rising edge on, when
    // the reset has reached every flop through the release synchroniser
    repeat (2) @(posedge ref_clk);
    #200;
    repeat (4) begin
      sample();
      @(negedge ref_clk);
      sample();
      @(posedge ref_clk);
      #200;
    end
    check("outputs known in the power-up reset", ever_unknown == '0);

    // release and run through measure, relock and tracking
    #(PERIOD / 4) rst_n = 1'b1;
    repeat (RUN_CYCLES) begin
      @(posedge ref_clk);
      #200 sample();
      @(negedge ref_clk);
      #200 sample();
    end
    check("outputs known after release", ever_unknown == '0);

    // reset asserted again while running
    #(PERIOD / 8) rst_n = 1'b0;
    #1 sample();
    repeat (4) begin
      @(posedge ref_clk);
      #200 sample();
    end
    check("outputs known in a reset asserted while running", ever_unknown == '0);
    #(PERIOD / 4) rst_n = 1'b1;
    repeat (64) begin
      @(posedge ref_clk);
      #200 sample();
    end
    check("outputs known after the second release", ever_unknown == '0);

    unknown_bits = 0;
    for (int k = 0; k < 174; k++) unknown_bits += ever_unknown[k];
    if (unknown_bits != 0) $display("unknown output bits: %b", ever_unknown);
    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", unknown_bits);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
