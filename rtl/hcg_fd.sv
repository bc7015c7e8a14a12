`timescale 1ps/1fs

module hcg_fd #(
  parameter int SHORT_CYCLES = 128,
  parameter int LONG_CYCLES = 512
) (
  input  logic               ref_clk,
  input  logic               rst_n,
  input  logic               divq_i,
  input  logic               divq_q,
  input  logic               start,
  input  logic               long_window,
  output logic signed [10:0] count,
  output logic               done
);

  logic [1:0] i_sync, q_sync;
  logic [1:0] quadrant, ref_phase, difference, difference_last, turn;
  logic [9:0] remaining;
  logic running;

  // synchronisers
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      i_sync <= '0;
      q_sync <= '0;
    end else begin
      i_sync <= {i_sync[0], divq_i};
      q_sync <= {q_sync[0], divq_q};
    end

  // quadrant of div/4 against ref/4
  // divq_i leads divq_q, so (i, q) runs 00, 10, 11, 01 as the divider advances.
  assign quadrant = {q_sync[1], i_sync[1] ^ q_sync[1]};
  assign difference = quadrant - ref_phase;
  assign turn = difference - difference_last;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      ref_phase <= '0;
      difference_last <= '0;
    end else begin
      ref_phase <= ref_phase + 2'd1;
      difference_last <= difference;
    end

  // window count
  // a turn of two quadrants cannot come from a ratio between 0 and 2 and is not counted
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      count <= '0;
      remaining <= '0;
      running <= 1'b0;
      done <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        count <= '0;
        remaining <= long_window ? 10'(LONG_CYCLES - 1) : 10'(SHORT_CYCLES - 1);
        running <= 1'b1;
      end else if (running) begin
        if (turn == 2'd1)      count <= count + 11'sd1;
        else if (turn == 2'd3) count <= count - 11'sd1;
        remaining <= remaining - 10'd1;
        if (remaining == '0) begin
          running <= 1'b0;
          done <= 1'b1;
        end
      end
    end

endmodule
