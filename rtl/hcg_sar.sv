`timescale 1ps/1fs

module hcg_sar #(
  parameter int EARLY_STOP_COUNT = 19
) (
  input  logic               ref_clk,
  input  logic               rst_n,
  input  logic               clear,
  input  logic               decide,
  input  logic               take_other,
  input  logic signed [10:0] count,
  output logic [3:0]         trial,
  output logic [3:0]         code,
  output logic               picking,
  output logic               finished,
  output logic               early,
  output logic [3:0]         measured_code,
  output logic signed [10:0] measured_count,
  output logic               other_valid,
  output logic [3:0]         other_code
);

  logic [1:0] bit_index;
  logic [3:0] neighbour, last_trial;
  logic signed [10:0] last_count, other_count;
  logic code_measured, keep, zero_pending, neighbour_pending;

  function automatic logic [10:0] magnitude(input logic signed [10:0] value);
    magnitude = value < 0 ? -value : value;
  endfunction

  assign picking = zero_pending || neighbour_pending;
  assign trial = neighbour_pending ? neighbour :
                 zero_pending      ? 4'd0 : code | (4'd1 << bit_index);

  // a trial whose divided ILFD runs slower than ref (count at or below zero) is
  // below the target, so its bit stays set
  assign keep = count <= 0;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      code <= '0;
      bit_index <= 2'd3;
      zero_pending <= 1'b0;
      neighbour_pending <= 1'b0;
      finished <= 1'b0;
      early <= 1'b0;
      neighbour <= '0;
      last_trial <= '0;
      last_count <= '0;
      code_measured <= 1'b0;
      measured_code <= '0;
      measured_count <= '0;
      other_valid <= 1'b0;
      other_code <= '0;
      other_count <= '0;
    end else if (clear) begin
      code <= '0;
      bit_index <= 2'd3;
      zero_pending <= 1'b0;
      neighbour_pending <= 1'b0;
      finished <= 1'b0;
      early <= 1'b0;
      code_measured <= 1'b0;
      other_valid <= 1'b0;
    end else if (take_other) begin
      // the final pair's other code, on its own measure
      code <= other_code;
      measured_code <= other_code;
      measured_count <= other_count;
      other_valid <= 1'b0;
      early <= 1'b0;
    end else if (decide && zero_pending) begin
      // code 0 measured after bit 3 cleared, so that its relock can end the
      // search. a code 0 that is already fast leaves nothing lower to try.
      zero_pending <= 1'b0;
      code_measured <= 1'b1;
      measured_code <= 4'd0;
      measured_count <= count;
      if (keep) begin
        early <= magnitude(count) <= 11'(EARLY_STOP_COUNT);
      end else begin
        early <= 1'b0;
        finished <= 1'b1;
        other_valid <= 1'b0;
      end
    end else if (decide && !neighbour_pending) begin
      last_trial <= trial;
      last_count <= count;

      // binary step
      if (keep) begin
        code <= trial;
        code_measured <= 1'b1;
        measured_code <= trial;
        measured_count <= count;
        early <= magnitude(count) <= 11'(EARLY_STOP_COUNT);
      end else begin
        early <= 1'b0;
        if (!code_measured) begin
          measured_code <= trial;
          measured_count <= count;
        end
      end

      // after bit 0 the other code on the target's side is measured too, unless
      // it has a measure of its own already
      if (bit_index == 2'd0) begin
        if (keep && trial == 4'd15) begin
          finished <= 1'b1;
          other_valid <= code_measured;
          other_code <= measured_code;
          other_count <= measured_count;
        end else if (!keep && code_measured) begin
          finished <= 1'b1;
          early <= 1'b0;
          other_valid <= 1'b1;
          if (magnitude(count) <= magnitude(measured_count)) begin
            code <= trial;
            measured_code <= trial;
            measured_count <= count;
            other_code <= measured_code;
            other_count <= measured_count;
          end else begin
            other_code <= trial;
            other_count <= count;
          end
        end else begin
          neighbour_pending <= 1'b1;
          neighbour <= keep ? trial + 4'd1 : trial - 4'd1;
        end
      end else begin
        if (bit_index == 2'd3 && !keep) zero_pending <= 1'b1;
        bit_index <= bit_index - 2'd1;
      end
    end else if (decide) begin
      // final pick, ties keep the bit-0 trial
      neighbour_pending <= 1'b0;
      finished <= 1'b1;
      early <= 1'b0;
      other_valid <= 1'b1;
      if (magnitude(count) < magnitude(last_count)) begin
        code <= neighbour;
        measured_code <= neighbour;
        measured_count <= count;
        other_code <= last_trial;
        other_count <= last_count;
      end else begin
        code <= last_trial;
        measured_code <= last_trial;
        measured_count <= last_count;
        other_code <= neighbour;
        other_count <= count;
      end
    end

endmodule
