`timescale 1ps/1fs

module hcg_dcc #(
  parameter int DCC_PRESET = 16,
  parameter int SETTLE_CYCLES = 0
) (
  input  logic       ref_clk, rst_n,
  input  logic       start,
  input  logic       cmp_q,
  output logic [4:0] code,
  output logic       cmp_clk, det_rst, det_chop,
  output logic       done
);

  logic busy, armed;
  logic [4:0] trial, kept, flip_low;
  logic [2:0] bit_index;
  logic [7:0] wait_count;
  logic high;
  logic [6:0] sum;
  logic [5:0] midpoint;

  // the comparator evaluates while ref is high and precharges while it is low.
  // armed changes on the falling edge only, so the gated clock cannot glitch.
  assign cmp_clk = ref_clk & armed;

  // chop high swaps the detector inputs, so the comparator's sense flips with it
  assign high = cmp_q ^ det_chop;

  // the trial with its current bit cleared when the duty reads high
  assign kept = trial & ~(5'(high) << bit_index);

  // each flip lies half a step above its code, so the centre between the two
  // flips is their sum plus one, halved; a tie rounds up. the sum needs seven
  // bits, because two flips at code 31 give 64.
  assign sum = 7'(flip_low) + 7'(kept) + 7'd2;
  assign midpoint = 6'(sum >> 1);

  // search, one decision a reference cycle
  // the code moves on the falling edge right after the decision is read, and the
  // detector then has SETTLE_CYCLES full cycles plus half a cycle before the
  // comparator clocks again on a rising edge.
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      code <= 5'(DCC_PRESET);
      trial <= 5'd16;
      flip_low <= '0;
      bit_index <= 3'd4;
      wait_count <= '0;
      busy <= 1'b0;
      armed <= 1'b0;
      det_rst <= 1'b1;
      det_chop <= 1'b0;
      done <= 1'b0;
    end else if (start) begin
      code <= 5'd16;
      trial <= 5'd16;
      bit_index <= 3'd4;
      wait_count <= 8'(SETTLE_CYCLES);
      busy <= 1'b1;
      armed <= (SETTLE_CYCLES == 0);
      det_rst <= 1'b0;
      det_chop <= 1'b0;
      done <= 1'b0;
    end else if (busy && wait_count != 0) begin
      wait_count <= wait_count - 8'd1;
      armed <= (wait_count == 8'd1);
    end else if (busy) begin
      wait_count <= 8'(SETTLE_CYCLES);
      armed <= (SETTLE_CYCLES == 0);

      if (bit_index != 0) begin
        trial <= kept | (5'd1 << (bit_index - 3'd1));
        code <= kept | (5'd1 << (bit_index - 3'd1));
        bit_index <= bit_index - 3'd1;
      end else if (!det_chop) begin
        // first flip code found, search again with the detector inputs swapped
        flip_low <= kept;
        trial <= 5'd16;
        code <= 5'd16;
        bit_index <= 3'd4;
        det_chop <= 1'b1;
      end else begin
        code <= midpoint[5] ? 5'd31 : midpoint[4:0];
        busy <= 1'b0;
        armed <= 1'b0;
        det_rst <= 1'b1;
        det_chop <= 1'b0;
        done <= 1'b1;
      end
    end

endmodule
