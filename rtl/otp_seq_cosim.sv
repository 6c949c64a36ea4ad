// otp_seq_cosim: otp_seq as ngspice's d_cosim sees it (Icarus route, simulation="ivlng").
// Its port vectors and their bit order: doc/sequencer.md (otp_seq_cosim).
`timescale 1ns / 1ps

module otp_seq_cosim #(
    parameter int WARMUP   = 128,
    parameter int T_WL     = 1,
    parameter int T_REL    = 2,
    parameter int T_SAE    = 3,
    parameter int T_LATOFF = 6,
    parameter int T_END    = 7,
    parameter int T_BUSY   = 9
) (
    input  logic [7:0]  din,
    output logic [12:0] dout
);

  otp_seq #(
      .WARMUP(WARMUP), .T_WL(T_WL), .T_REL(T_REL), .T_SAE(T_SAE), .T_LATOFF(T_LATOFF),
      .T_END(T_END), .T_BUSY(T_BUSY)
  ) u_seq (
      .clk   (din[0]),
      .rst_n (din[1]),
      .rd    (din[2]),
      .verify(din[3]),
      .a     (din[7:4]),
      .a_q   (dout[3:0]),
      .wlen  (dout[4]),
      .park  (dout[5]),
      .csel  (dout[6]),
      .pre_n (dout[7]),
      .sae   (dout[8]),
      .lat   (dout[9]),
      .rsel  (dout[10]),
      .busy  (dout[11]),
      .valid (dout[12])
  );

endmodule
