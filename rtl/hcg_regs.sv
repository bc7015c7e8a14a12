`timescale 1ps/1fs

module hcg_regs #(
  parameter int N2_RESET = 16,
  parameter int MAP_OFFSET_RESET = -1,
  parameter int KP_AT_16 = 179,
  parameter int KI_AT_16 = 4,
  parameter int FD_GAIN_AT_16 = 37,
  parameter int BAND_GAIN_AT_16 = 53
) (
  input  logic              ref_clk,
  input  logic              rst_n,
  input  logic              reg_write,
  input  logic [3:0]        reg_address,
  input  logic [15:0]       reg_write_data,
  output logic [15:0]       reg_read_data,
  input  logic [15:0]       status,
  input  logic [15:0]       codes,
  input  logic [15:0]       search,
  input  logic [15:0]       count,
  input  logic [15:0]       duty,
  input  logic [15:0]       ratio,
  output logic [4:0]        n2,
  output logic signed [5:0] map_offset,
  output logic [11:0]       kp,
  output logic [11:0]       ki,
  output logic [11:0]       fd_gain,
  output logic [11:0]       band_gain,
  output logic              restart,
  output logic              dither_on,
  output logic              ratio_load
);

  localparam logic [3:0] ADDRESS_N2 = 4'h0;
  localparam logic [3:0] ADDRESS_CONTROL = 4'h1;
  localparam logic [3:0] ADDRESS_MAP_OFFSET = 4'h2;
  localparam logic [3:0] ADDRESS_KP = 4'h3;
  localparam logic [3:0] ADDRESS_KI = 4'h4;
  localparam logic [3:0] ADDRESS_FD_GAIN = 4'h5;
  localparam logic [3:0] ADDRESS_BAND_GAIN = 4'h6;
  localparam logic [3:0] ADDRESS_DTC = 4'h7;
  localparam logic [3:0] ADDRESS_STATUS = 4'h8;
  localparam logic [3:0] ADDRESS_CODES = 4'h9;
  localparam logic [3:0] ADDRESS_SEARCH = 4'hA;
  localparam logic [3:0] ADDRESS_COUNT = 4'hB;
  localparam logic [3:0] ADDRESS_DUTY = 4'hC;
  localparam logic [3:0] ADDRESS_RATIO = 4'hD;

  logic [15:0] kp_at_16, ki_at_16, fd_gain_at_16, band_gain_at_16;
  logic [4:0] n2_field, n2_written;
  logic [15:0] map_offset_read;

  // writes outside 10 .. 16 are clamped
  assign n2_field = reg_write_data[4:0];
  assign n2_written = n2_field < 5'd10 ? 5'd10 : n2_field > 5'd16 ? 5'd16 : n2_field;
  assign map_offset_read = 16'(map_offset);

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      n2 <= 5'(N2_RESET);
      map_offset <= 6'(MAP_OFFSET_RESET);
      kp_at_16 <= 16'(KP_AT_16);
      ki_at_16 <= 16'(KI_AT_16);
      fd_gain_at_16 <= 16'(FD_GAIN_AT_16);
      band_gain_at_16 <= 16'(BAND_GAIN_AT_16);
      restart <= 1'b0;
      dither_on <= 1'b1;
    end else begin
      restart <= 1'b0;
      if (reg_write)
        case (reg_address)
          ADDRESS_N2: begin
            n2 <= n2_written;
            restart <= 1'b1;
          end
          ADDRESS_CONTROL:    restart <= reg_write_data[0];
          ADDRESS_MAP_OFFSET: map_offset <= reg_write_data[5:0];
          ADDRESS_KP:         kp_at_16 <= reg_write_data;
          ADDRESS_KI:         ki_at_16 <= reg_write_data;
          ADDRESS_FD_GAIN:    fd_gain_at_16 <= reg_write_data;
          ADDRESS_BAND_GAIN:  band_gain_at_16 <= reg_write_data;
          ADDRESS_DTC:        dither_on <= reg_write_data[0];
          default: ;
        endcase
    end

  // the ratio itself is held in hcg_dtc, which takes the write data on this strobe
  assign ratio_load = reg_write && reg_address == ADDRESS_RATIO;

  // 16 / N2 in 1/256
  function automatic logic [8:0] scale_of(input logic [4:0] ratio_n2);
    case (ratio_n2)
      5'd10:   scale_of = 9'd410;
      5'd11:   scale_of = 9'd372;
      5'd12:   scale_of = 9'd341;
      5'd13:   scale_of = 9'd315;
      5'd14:   scale_of = 9'd293;
      5'd15:   scale_of = 9'd273;
      default: scale_of = 9'd256;
    endcase
  endfunction

  function automatic logic [11:0] scaled(input logic [15:0] gain_at_16, input logic [8:0] factor);
    logic [24:0] product;
    product = (25'(gain_at_16) * 25'(factor) + 25'd128) >> 8;
    scaled = product > 25'd4095 ? 12'd4095 : product[11:0];
  endfunction

  // gain table
  // one multiplier serves the four gains in turn, so a gain follows a write of
  // N2 or of its register within four cycles, inside the search reset pulse.
  logic [1:0] slot;
  logic [15:0] selected;
  logic [11:0] slot_scaled;

  assign selected = slot == 2'd0 ? kp_at_16 : slot == 2'd1 ? ki_at_16 : slot == 2'd2 ? fd_gain_at_16 : band_gain_at_16;
  assign slot_scaled = scaled(selected, scale_of(n2));

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      slot <= '0;
      kp <= scaled(16'(KP_AT_16), scale_of(5'(N2_RESET)));
      ki <= scaled(16'(KI_AT_16), scale_of(5'(N2_RESET)));
      fd_gain <= scaled(16'(FD_GAIN_AT_16), scale_of(5'(N2_RESET)));
      band_gain <= scaled(16'(BAND_GAIN_AT_16), scale_of(5'(N2_RESET)));
    end else begin
      slot <= slot + 2'd1;
      case (slot)
        2'd0:    kp <= slot_scaled;
        2'd1:    ki <= slot_scaled;
        2'd2:    fd_gain <= slot_scaled;
        default: band_gain <= slot_scaled;
      endcase
    end

  always_comb
    case (reg_address)
      ADDRESS_N2:         reg_read_data = {11'd0, n2};
      ADDRESS_MAP_OFFSET: reg_read_data = map_offset_read;
      ADDRESS_KP:         reg_read_data = kp_at_16;
      ADDRESS_KI:         reg_read_data = ki_at_16;
      ADDRESS_FD_GAIN:    reg_read_data = fd_gain_at_16;
      ADDRESS_BAND_GAIN:  reg_read_data = band_gain_at_16;
      ADDRESS_STATUS:     reg_read_data = status;
      ADDRESS_CODES:      reg_read_data = codes;
      ADDRESS_SEARCH:     reg_read_data = search;
      ADDRESS_COUNT:      reg_read_data = count;
      ADDRESS_DUTY:       reg_read_data = duty;
      ADDRESS_DTC:        reg_read_data = {15'd0, dither_on};
      ADDRESS_RATIO:      reg_read_data = ratio;
      default:            reg_read_data = '0;
    endcase

endmodule
