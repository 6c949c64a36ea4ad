// otp_seq_cosim: otp_seq as ngspice's d_cosim sees it (Icarus route, simulation="ivlng").
//
// d_cosim takes the top module's ports in order and hands each vector to SPICE most significant
// bit first, so one input vector and one output vector keep the mapping in one place:
//   din  = {a[3:0], verify, rd, rst_n, clk}                         din[0]  = clk
//   dout = {valid, busy, rsel, lat, sae, pre_n, csel, park, wlen, a_q[3:0]}   dout[0] = a_q[0]
// In the d_cosim instance (spice/otp_seq_cosim.spice) the first element of each vector is its
// most significant bit: [a3 a2 a1 a0 verify rd rst_n clk] and
// [valid busy rsel lat sae pre_n csel park wlen a_q3 a_q2 a_q1 a_q0].
// WARMUP and the step parameters pass through; the build uses the defaults unless told
// otherwise (iverilog -P otp_seq_cosim.WARMUP=N).
`timescale 1ns / 1ps

module otp_seq_cosim #(
    parameter int WARMUP   = 128,
    parameter int T_WL     = 1,
    parameter int T_REL    = 2,
    parameter int T_SAE    = 3,
    parameter int T_LATOFF = 6,
    parameter int T_END    = 7
) (
    input  logic [7:0]  din,
    output logic [12:0] dout
);

  otp_seq #(
      .WARMUP(WARMUP), .T_WL(T_WL), .T_REL(T_REL), .T_SAE(T_SAE), .T_LATOFF(T_LATOFF),
      .T_END(T_END)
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
