`timescale 1ps/1fs

module hcg_pi #(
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
  input  logic signed [17:0] kp_cancel,
  input  logic signed [17:0] ki_cancel,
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
  localparam int MAGNITUDES = 9;
  localparam logic signed [WIDTH-1:0] ACC_MAX = WIDTH'(255) <<< FRAC;
  localparam logic signed [WIDTH-1:0] ACC_PRESET = WIDTH'(FINE_PRESET) <<< FRAC;
  localparam logic signed [WIDTH-1:0] ACC_STEP = WIDTH'(BAND_STEP) <<< FRAC;

  logic [4:0] ones;
  logic signed [4:0] reading_next;
  logic [MAGNITUDES-1:0] pick, pick_next;
  logic [3:0] magnitude_next;
  logic ahead, ahead_next;
  logic clipped, gear_ready;
  logic [3:0] clip_run;
  logic [15:0] kp_geared, ki_geared;
  logic [WIDTH-1:0] ki_table [MAGNITUDES];
  logic [WIDTH-1:0] kp_table [MAGNITUDES];
  logic [WIDTH-1:0] sum_table [MAGNITUDES];
  logic signed [WIDTH-1:0] ki_part, kp_part, sum_part;
  logic signed [WIDTH-1:0] adjust_term, dither, kp_term, ki_term, acc_shift, level_shift;
  logic signed [WIDTH-1:0] acc_base, acc_up_base, acc_down_base;
  logic signed [WIDTH-1:0] level_base, level_up_base, level_down_base, level_max_base, level_zero_base;
  logic signed [WIDTH-1:0] acc_sum, acc_up, acc_down;
  logic signed [WIDTH-1:0] level, level_up, level_down, level_max, level_zero;
  logic signed [WIDTH-1:0] acc, acc_next, dithered;
  logic [4:0] band_next;
  logic [FRAC-1:0] residue;
  logic above, below;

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

  assign ones = count_ones(q[14:0]);
  assign reading_next = q[15] ? (q[0] ? 5'sd8 : -5'sd8) : $signed(ones) - 5'sd8;

  assign ahead_next = reading_next > 0;
  assign magnitude_next = reading_next[4] ? 4'(-reading_next) : 4'(reading_next);

  always_comb
    for (int m = 0; m < MAGNITUDES; m++) pick_next[m] = magnitude_next == 4'(m);

  // tdc capture
  // q is decoded before the falling edge, and only the reading, its sign and a
  // one-hot magnitude are held, to keep the decode out of the half cycle after
  // the edge. the reset state reads zero, as the set point pattern does.
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      reading <= '0;
      ahead <= 1'b0;
      pick <= MAGNITUDES'(1);
    end else begin
      reading <= reading_next;
      ahead <= ahead_next;
      pick <= pick_next;
    end

  // gear shift
  // while the reading has been clipped at +8 or -8 for GEAR_CYCLES samples in a
  // row, both gains are raised by 2^GEAR_SHIFT, because a clipped reading holds
  // only the sign of a phase error that may be a whole half period. the first
  // reading back inside the line runs at the normal gains.
  assign clipped = pick[MAGNITUDES-1];
  assign gear_ready = gear_enable && run && clip_run >= 4'(GEAR_CYCLES - 1);
  assign gear = gear_ready && clipped;
  assign kp_geared = 16'(kp) << GEAR_SHIFT;
  assign ki_geared = 16'(ki) << GEAR_SHIFT;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n)                                 clip_run <= '0;
    else if (!(gear_enable && run) || !clipped) clip_run <= '0;
    else if (clip_run != 4'hf)                  clip_run <= clip_run + 4'd1;

  // gain tables
  // every product of a gain and a reading magnitude. they depend on rising-edge
  // state only and settle while q is still on its way. the clipped entry takes
  // the raised gains when the gear is ready. with run low both paths are off and
  // every entry is zero.
  always_comb
    for (int m = 0; m < MAGNITUDES; m++) begin
      if (!run) begin
        ki_table[m] = '0;
        kp_table[m] = '0;
        sum_table[m] = '0;
      end else if (gear_ready && m == MAGNITUDES - 1) begin
        ki_table[m] = WIDTH'(ki_geared) * WIDTH'(m);
        kp_table[m] = WIDTH'(kp_geared) * WIDTH'(m);
        sum_table[m] = (WIDTH'(ki_geared) + WIDTH'(kp_geared)) * WIDTH'(m);
      end else begin
        ki_table[m] = WIDTH'(ki) * WIDTH'(m);
        kp_table[m] = WIDTH'(kp) * WIDTH'(m);
        sum_table[m] = (WIDTH'(ki) + WIDTH'(kp)) * WIDTH'(m);
      end
    end

  // a reading above zero subtracts, so the picked magnitude is inverted and the
  // carry added in the sums below
  always_comb begin
    ki_part = '0;
    kp_part = '0;
    sum_part = '0;
    for (int m = 0; m < MAGNITUDES; m++) begin
      ki_part = ki_part | (pick[m] ? ki_table[m] : '0);
      kp_part = kp_part | (pick[m] ? kp_table[m] : '0);
      sum_part = sum_part | (pick[m] ? sum_table[m] : '0);
    end
    ki_part = ki_part ^ {WIDTH{ahead}};
    kp_part = kp_part ^ {WIDTH{ahead}};
    sum_part = sum_part ^ {WIDTH{ahead}};
  end

  // integrator, band step and proportional path
  // every outcome of the band step is summed side by side and the comparisons
  // of the plain sum pick one. the integrator may leave 0 .. 255 after a
  // frequency-mode adjustment. it then moves one band a cycle, by BAND_STEP fine
  // codes, until it is back in range or the band bank is at its end.
  // kp_cancel and ki_cancel are the gains times the dither term that the
  // reading carries. they come from rising-edge state, so they join the sums
  // ahead of the reading and the half cycle still adds one term.
  assign adjust_term = adjust ? WIDTH'(adjust_fine) <<< FRAC : '0;
  assign dither = run ? WIDTH'({1'b0, residue}) : '0;
  assign kp_term = run ? WIDTH'(kp_cancel) : '0;
  assign ki_term = run ? WIDTH'(ki_cancel) : '0;
  assign acc_shift = adjust_term + ki_term;
  assign level_zero_base = dither + kp_term;
  assign level_shift = acc_shift + level_zero_base;

  assign acc_base = acc + acc_shift;
  assign acc_up_base = acc - ACC_STEP + acc_shift;
  assign acc_down_base = acc + ACC_STEP + acc_shift;
  assign level_base = acc + level_shift;
  assign level_up_base = acc - ACC_STEP + level_shift;
  assign level_down_base = acc + ACC_STEP + level_shift;
  assign level_max_base = ACC_MAX + level_zero_base;

  assign acc_sum = acc_base + ki_part + WIDTH'(ahead);
  assign acc_up = acc_up_base + ki_part + WIDTH'(ahead);
  assign acc_down = acc_down_base + ki_part + WIDTH'(ahead);
  assign level = level_base + sum_part + WIDTH'(ahead);
  assign level_up = level_up_base + sum_part + WIDTH'(ahead);
  assign level_down = level_down_base + sum_part + WIDTH'(ahead);
  assign level_max = level_max_base + kp_part + WIDTH'(ahead);
  assign level_zero = level_zero_base + kp_part + WIDTH'(ahead);

  assign above = acc_sum > ACC_MAX;
  assign below = acc_sum < 0;

  always_comb begin
    band_next = band;
    acc_next = acc_sum;
    dithered = level;
    if (above) begin
      if (band != 5'd31) begin
        band_next = band + 5'd1;
        acc_next = acc_up;
        dithered = level_up;
      end else begin
        acc_next = ACC_MAX;
        dithered = level_max;
      end
    end else if (below) begin
      if (band != 5'd0) begin
        band_next = band - 5'd1;
        acc_next = acc_down;
        dithered = level_down;
      end else begin
        acc_next = '0;
        dithered = level_zero;
      end
    end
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
      if (dithered[WIDTH-1])               fine <= 8'd0;
      else if (|dithered[WIDTH-2:FRAC+8])  fine <= 8'd255;
      else                                 fine <= dithered[FRAC+7:FRAC];
    end

  assign stepping = (acc > ACC_MAX && band != 5'd31) || (acc < 0 && band != 5'd0);
  assign sat_hi = acc >= ACC_MAX && band == 5'd31;
  assign sat_lo = acc <= 0 && band == 5'd0;

endmodule
