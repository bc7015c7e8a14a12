// hcg_pi as committed before the half-cycle path was moved (git show 71ba283:rtl/hcg_pi.sv), with the module renamed to hcg_pi_reference; the lockstep testbench runs it beside rtl/hcg_pi.sv
`timescale 1ps/1fs

module hcg_pi_reference #(
  parameter int FRAC = 8,
  parameter int BAND_STEP = 180,
  parameter int BAND_PRESET = 16,
  parameter int FINE_PRESET = 128,
  parameter int GEAR_CYCLES = 4,
  parameter int GEAR_SHIFT = 3
) (
  input  logic               ref_clk,
  input  logic               rst_n,
  input  logic               run,
  input  logic               load,
  input  logic [4:0]         load_band,
  input  logic [7:0]         load_fine,
  input  logic               adjust,
  input  logic signed [15:0] adjust_fine,
  input  logic [11:0]        kp,
  input  logic [11:0]        ki,
  input  logic               gear_enable,
  input  logic [15:0]        q,
  output logic signed [4:0]  reading,
  output logic [7:0]         fine,
  output logic [4:0]         band,
  output logic               stepping,
  output logic               sat_hi,
  output logic               sat_lo,
  output logic               gear
);

  localparam int WIDTH = FRAC + 17;
  localparam logic signed [WIDTH-1:0] ACC_MAX = WIDTH'(255) <<< FRAC;
  localparam logic signed [WIDTH-1:0] ACC_PRESET = WIDTH'(FINE_PRESET) <<< FRAC;
  localparam logic signed [WIDTH-1:0] ACC_STEP = WIDTH'(BAND_STEP) <<< FRAC;

  logic [15:0] q_fall;
  logic [4:0] ones;
  logic signed [21:0] kp_term, ki_term;
  logic [15:0] kp_used, ki_used;
  logic [3:0] clip_run;
  logic clipped;
  logic signed [WIDTH-1:0] acc, acc_sum, acc_next, level, dithered, code;
  logic [4:0] band_next;
  logic [FRAC-1:0] residue;

  // tdc capture
  // reset to the set point pattern, so the first cycle after release reads zero.
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) q_fall <= 16'h00ff;
    else        q_fall <= q;

  // reading decode
  // q[15] high means div was already high a whole line before ref. with q[0]
  // high as well the rising edge has left the line and the reading is +8. with
  // q[0] low the falling edge is in the line, so the rising edge went by more
  // than half a period ago and the next one is less than half a period away.
  // that is late (-8), the same as all zeros, so the sign holds over the whole
  // period. otherwise the rising edge is in the line and a count of ones
  // tolerates bubbles.
  function automatic logic [4:0] count_ones(input logic [14:0] bits);
    count_ones = '0;
    for (int k = 0; k < 15; k++) count_ones = count_ones + 5'(bits[k]);
  endfunction

  assign ones = count_ones(q_fall[14:0]);
  assign reading = q_fall[15] ? (q_fall[0] ? 5'sd8 : -5'sd8) : $signed(ones) - 5'sd8;

  // gear shift
  // while the reading has been clipped at +8 or -8 for GEAR_CYCLES samples in a
  // row, both gains are raised by 2^GEAR_SHIFT, because a clipped reading holds
  // only the sign of a phase error that may be a whole half period. the first
  // reading back inside the line runs at the normal gains.
  assign clipped = reading == 5'sd8 || reading == -5'sd8;
  assign gear = gear_enable && run && clipped && clip_run >= 4'(GEAR_CYCLES - 1);
  assign kp_used = gear ? 16'(kp) << GEAR_SHIFT : 16'(kp);
  assign ki_used = gear ? 16'(ki) << GEAR_SHIFT : 16'(ki);

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n)                                 clip_run <= '0;
    else if (!(gear_enable && run) || !clipped) clip_run <= '0;
    else if (clip_run != 4'hf)                  clip_run <= clip_run + 4'd1;

  assign kp_term = $signed({1'b0, kp_used}) * reading;
  assign ki_term = $signed({1'b0, ki_used}) * reading;

  // integrator and band stepping
  // the integrator may leave 0 .. 255 after a frequency-mode adjustment. it then
  // moves one band a cycle, by BAND_STEP fine codes, until it is back in range or
  // the band bank is at its end.
  always_comb begin
    acc_sum = acc;
    if (run)    acc_sum = acc_sum - WIDTH'(ki_term);
    if (adjust) acc_sum = acc_sum + (WIDTH'(adjust_fine) <<< FRAC);

    band_next = band;
    acc_next = acc_sum;
    if (acc_sum > ACC_MAX) begin
      if (band != 5'd31) begin
        band_next = band + 5'd1;
        acc_next = acc_sum - ACC_STEP;
      end else begin
        acc_next = ACC_MAX;
      end
    end else if (acc_sum < 0) begin
      if (band != 5'd0) begin
        band_next = band - 5'd1;
        acc_next = acc_sum + ACC_STEP;
      end else begin
        acc_next = '0;
      end
    end
  end

  // proportional path and error-feedback dither
  always_comb begin
    level = run ? acc_next - WIDTH'(kp_term) : acc_next;
    dithered = run ? level + WIDTH'({1'b0, residue}) : level;
    code = dithered >>> FRAC;
  end

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      acc <= ACC_PRESET;
      band <= 5'(BAND_PRESET);
      residue <= '0;
      fine <= 8'(FINE_PRESET);
    end else if (load) begin
      acc <= WIDTH'(load_fine) <<< FRAC;
      band <= load_band;
      residue <= '0;
      fine <= load_fine;
    end else begin
      acc <= acc_next;
      band <= band_next;
      residue <= run ? dithered[FRAC-1:0] : '0;
      if (code > 255)    fine <= 8'd255;
      else if (code < 0) fine <= 8'd0;
      else               fine <= code[7:0];
    end

  assign stepping = (acc > ACC_MAX && band != 5'd31) || (acc < 0 && band != 5'd0);
  assign sat_hi = acc >= ACC_MAX && band == 5'd31;
  assign sat_lo = acc <= 0 && band == 5'd0;

endmodule
