`timescale 1ps/1fs

// hcg_fd with one input and one output vector, because vlnggen reorders ports
module ilfd_fd_cosim #(
  parameter int SHORT_CYCLES = 6
) (
  input  logic [4:0]  din,
  output logic [11:0] dout
);

  hcg_fd #(
    .SHORT_CYCLES(SHORT_CYCLES),
    .LONG_CYCLES(512)
  ) fd (
    .ref_clk(din[0]),
    .rst_n(din[1]),
    .divq_i(din[2]),
    .divq_q(din[3]),
    .start(din[4]),
    .long_window(1'b0),
    .count(dout[10:0]),
    .done(dout[11])
  );

endmodule
