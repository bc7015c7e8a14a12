`timescale 1ps/1fs

module hcg_cosim #(
  parameter int BAND_PRESET = 16,
  parameter int FINE_PRESET = 128,
  parameter int ILFD_PRESET = 8,
  parameter int N_PRESET = 15,
  parameter int DCC_PRESET = 16,
  parameter int KP = 576,
  parameter int KI = 16,
  parameter int START_CYCLES = 4
) (
  input  logic [22:0] din,
  output logic [31:0] dout
);

  logic ref_clk, rst_n, in1, in2;
  logic [15:0] q;
  logic [1:0] rst_sync;
  logic rst_sync_n;
  logic [7:0] fine;
  logic locked;

  assign ref_clk = din[0];
  assign rst_n = din[1];
  assign q = din[17:2];
  assign in1 = din[18];
  assign in2 = din[19];

  // the comparator output and the divider quadrature phases get their readers
  // with the DCC search and the frequency detector. until then they are unread.
  /* verilator lint_off UNUSEDSIGNAL */
  logic [2:0] unread;
  assign unread = din[22:20];
  /* verilator lint_on UNUSEDSIGNAL */

  // reset release on ref
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};

  assign rst_sync_n = rst_sync[1];

  // start-up hold
  // the filter holds its preset and the lock count waits for START_CYCLES
  // reference cycles after release, while the DCO and the ILFD start. this
  // stands in for the sequencer's hand-over until the sequencer lands.
  logic [7:0] start_count;
  logic started, lock_rst_n;

  always_ff @(posedge ref_clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      start_count <= '0;
      started <= 1'b0;
    end else if (!started) begin
      start_count <= start_count + 8'd1;
      started <= (start_count + 8'd1 >= 8'(START_CYCLES));
    end

  // a flop of its own, so that no net is both a data input and a reset
  always_ff @(posedge ref_clk or negedge rst_sync_n)
    if (!rst_sync_n) lock_rst_n <= 1'b0;
    else             lock_rst_n <= started;

  // reading, saturation flags and lock count are left open here because their
  // readers (gain calibration, band stepping, registers) are not in yet.
  /* verilator lint_off PINCONNECTEMPTY */
  hcg_pi #(
    .KP(KP),
    .KI(KI),
    .FINE_PRESET(FINE_PRESET)
  ) pi (
    .ref_clk(ref_clk),
    .rst_n(rst_sync_n),
    .hold(!started),
    .q(q),
    .reading(),
    .fine(fine),
    .sat_hi(),
    .sat_lo()
  );

  hcg_lock lock (
    .ref_clk(ref_clk),
    .rst_n(lock_rst_n),
    .in1(in1),
    .in2(in2),
    .locked(locked),
    .count()
  );
  /* verilator lint_on PINCONNECTEMPTY */

  // output vector
  // held until the sequencer lands: sync low (divider running), comparator clock
  // low (precharge), detector rst high (integrator cleared), chop low.
  assign dout[7:0] = fine;
  assign dout[12:8] = 5'(BAND_PRESET);
  assign dout[16:13] = 4'(ILFD_PRESET);
  assign dout[20:17] = 4'(N_PRESET);
  assign dout[21] = 1'b0;
  assign dout[22] = rst_sync_n;
  assign dout[27:23] = 5'(DCC_PRESET);
  assign dout[28] = 1'b0;
  assign dout[29] = 1'b1;
  assign dout[30] = 1'b0;
  assign dout[31] = locked;

endmodule
