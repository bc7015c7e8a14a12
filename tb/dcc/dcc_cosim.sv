`timescale 1ps/1fs

module dcc_cosim (
  input  logic [10:0] din,
  output logic [8:0]  dout1, dout2, dout3, dout4, dout5, dout6, dout7, dout8
);

  logic [8:0] dout [8];

  assign {dout8, dout7, dout6, dout5, dout4, dout3, dout2, dout1} =
    {dout[7], dout[6], dout[5], dout[4], dout[3], dout[2], dout[1], dout[0]};

  // one search a mismatch sample, all on the same reference, reset and start. the
  // vlnggen shim shifts an int by the bit index, so no vector may pass 32 bits.
  for (genvar k = 0; k < 8; k++) begin : path
    hcg_dcc dcc (
      .ref_clk(din[0]),
      .rst_n(din[1]),
      .start(din[2]),
      .cmp_q(din[3 + k]),
      .code(dout[k][4:0]),
      .cmp_clk(dout[k][5]),
      .det_rst(dout[k][6]),
      .det_chop(dout[k][7]),
      .done(dout[k][8])
    );
  end

endmodule
