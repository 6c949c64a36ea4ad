// otp_seq: read sequencer of the Otptrim macro (16 words x 16 bits, antifuse OTP).
// Timing, idle and reset levels, and the order checked at elaboration: doc/sequencer.md.
`timescale 1ns / 1ps

module otp_seq #(
    parameter int WARMUP   = 128,  // edges after rst_n rises with busy = 1 and rd ignored,
                                   // the reset synchroniser's two included (>= 3)
    parameter int T_WL     = 1,    // edge after E0 at which the word line rises (>= 1)
    parameter int T_REL    = 2,    // edge at which PRE_N rises (the SA's nodes integrate)
    parameter int T_SAE    = 3,    // edge at which the sense amplifier's latch is enabled
    parameter int T_LATON  = 4,    // edge at which the output latch opens
    parameter int T_LATOFF = 6,    // edge at which the output latch closes
    parameter int T_END    = 7,    // edge at which everything is released and valid rises
    parameter int T_BUSY   = 9     // edge at which busy falls: the next rd is taken at
                                   // E(T_BUSY + 1), reads 10 cycles apart at the closest
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       rd,
    input  logic       verify,
    input  logic [3:0] a,
    output logic [3:0] a_q,
    output logic       wlen,
    output logic       park,
    output logic       csel,
    output logic       pre_n,
    output logic       sae,
    output logic       lat,
    output logic       rsel,
    output logic       busy,
    output logic       valid
);

  // Elaboration-time checks of the parameters (one string each: Icarus takes no format here).
  if (!(T_WL >= 1 && T_WL < T_REL && T_REL < T_SAE && T_SAE < T_LATON && T_LATON < T_LATOFF &&
        T_LATOFF < T_END && T_END <= T_BUSY))
    begin : g_bad_order
      $error("otp_seq: the parameters must satisfy 1 <= T_WL < T_REL < T_SAE < T_LATON < T_LATOFF < T_END <= T_BUSY");
    end
  if (WARMUP < 3) begin : g_bad_warmup
    $error("otp_seq: WARMUP must be at least 3 (the reset synchroniser takes two of its edges)");
  end

  localparam int WC = WARMUP - 2;                              // edges counted after release
  localparam int WW = (WC < 2) ? 1 : $clog2(WC + 1);           // warm-up counter width
  localparam int SW = $clog2(T_BUSY + 1);                      // read step counter width

  localparam logic [WW-1:0] WARM_INIT = WW'(WC);
  localparam logic [SW-1:0] S_WL      = SW'(T_WL);
  localparam logic [SW-1:0] S_REL     = SW'(T_REL);
  localparam logic [SW-1:0] S_SAE     = SW'(T_SAE);
  localparam logic [SW-1:0] S_LATON   = SW'(T_LATON);
  localparam logic [SW-1:0] S_LATOFF  = SW'(T_LATOFF);
  localparam logic [SW-1:0] S_END     = SW'(T_END);
  localparam logic [SW-1:0] S_BUSY    = SW'(T_BUSY);

  logic [WW-1:0] warm;  // warm-up edges still to come; 0 once warmed up
  logic [SW-1:0] step;  // index of the next edge of the read in progress (E1 .. E(T_BUSY))

  // Reset synchroniser: rst_n clears it at once (asserted asynchronously) and its release
  // reaches the rest of the sequencer two rising edges later, away from any recovery or removal
  // window of theirs.
  logic [1:0] rst_sync;
  logic       rst_ni;  // rst_n, released in step with clk
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rst_sync <= 2'b00;
    else rst_sync <= {rst_sync[0], 1'b1};
  end
  assign rst_ni = rst_sync[1];

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      warm  <= WARM_INIT;
      step  <= '0;
      a_q   <= '0;
      wlen  <= 1'b0;
      park  <= 1'b1;
      csel  <= 1'b0;
      pre_n <= 1'b0;
      sae   <= 1'b0;
      lat   <= 1'b0;
      rsel  <= 1'b0;
      busy  <= 1'b1;
      valid <= 1'b0;
    end else begin
      csel <= 1'b1;
      if (warm != '0) begin
        // Warm-up: rd is ignored; busy falls at the WARMUP-th edge after rst_n rose.
        warm <= warm - 1'b1;
        if (warm == WW'(1)) busy <= 1'b0;
      end else if (!busy) begin
        // Idle: E0 when rd is sampled high.
        if (rd) begin
          a_q   <= a;
          rsel  <= verify;
          busy  <= 1'b1;
          valid <= 1'b0;
          step  <= SW'(1);
        end
      end else begin
        // A read in progress, then its idle cycles to E(T_BUSY): rd is ignored.
        step <= step + 1'b1;
        if (step == S_WL) begin
          wlen <= 1'b1;
          park <= 1'b0;
        end
        if (step == S_REL) pre_n <= 1'b1;
        if (step == S_SAE) sae <= 1'b1;
        if (step == S_LATON) lat <= 1'b1;
        if (step == S_LATOFF) lat <= 1'b0;
        if (step == S_END) begin
          wlen  <= 1'b0;
          sae   <= 1'b0;
          pre_n <= 1'b0;
          park  <= 1'b1;
          valid <= 1'b1;
        end
        if (step == S_BUSY) begin
          busy <= 1'b0;
          step <= '0;
        end
      end
    end
  end

endmodule
