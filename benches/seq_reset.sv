// seq_reset: the sequencer's reset test in Icarus (iverilog -g2012). Run by benches/seq_run.tcl
// (signoff bench seq_reset); doc/sequencer.md, section "seq_reset".
//
// Counts otp_seq's output bits that are x or z after rst_n falls, over every case:
//   - input state while rst_n falls and stays low: each of the 64 combinations of rd, verify and
//     a[3:0], and all four inputs x (undriven pins);
//   - clock: stopped low, stopped high, running (rst_n falls in the low phase) and running with
//     rst_n falling at a rising edge;
//   - state of the sequencer: power-up (every flop x; rst_n unknown until it falls), in warm-up
//     (before the first edge after rst_n rose, at the synchroniser's two edges, the next, the
//     middle, the last two), and after each edge E0 .. E9 of a read (BUSY high) and in idle after
//     it.
// Each case is one instance (input state x clock) and one state; the outputs are looked at
// 0.1 ns after rst_n falls and again 30 ns later (three rising edges when the clock runs).
// An output bit counts once a case if it is x or z at either look.
// Prints "unknown_outputs = N" last; a run that does not finish prints no count.
`timescale 1ns / 1ps

// The tally of every instance.
package seq_reset_tally;
  int unknown = 0;  // output bits x or z, over every case
  int cases = 0;
  int done = 0;     // instances done
  int shown = 0;    // cases printed

  // One case with n unknown output bits; returns 1 while such cases are still to be printed.
  function automatic bit add(int n);
    cases++;
    unknown += n;
    if (n != 0 && shown < 40) begin
      shown++;
      return 1'b1;
    end
    return 1'b0;
  endfunction

  function automatic int finished();
    done++;
    return done;
  endfunction
endpackage

module seq_reset_case #(
    parameter int COMBO = 0,  // {rd, verify, a[3:0]}; 64: every input x
    parameter int CLK   = 0   // 0 stopped low, 1 stopped high, 2 running, 3 running, reset at an edge
) ();
  localparam int WARMUP = 128;  // the datasheet's warm-up (README): BUSY for 128 cycles after reset
  localparam int READ = 10;     // a read's edges with BUSY high, E0 .. E9

  logic       clk, rst_n, rd, verify;  // rst_n x until it first falls
  logic [3:0] a;
  logic [3:0] a_q;
  logic wlen, park, csel, pre_n, sae, lat, rsel, busy, valid;

  otp_seq u_seq (.*);

  wire [12:0] outs = {valid, busy, rsel, lat, sae, pre_n, csel, park, wlen, a_q};
  localparam string NAMES = "valid busy rsel lat sae pre_n csel park wlen a_q3 a_q2 a_q1 a_q0";

  // The input state of this instance.
  task automatic combo_inputs();
    if (COMBO == 64) begin
      rd = 1'bx;
      verify = 1'bx;
      a = 4'bxxxx;
    end else {rd, verify, a} = 6'(COMBO);
  endtask

  // Bits of outs that are x or z (bit by bit: Icarus 13's $isunknown misreads concatenations).
  function automatic logic [12:0] xbits();
    logic [12:0] m;
    for (int i = 0; i < 13; i++) m[i] = (outs[i] === 1'bx || outs[i] === 1'bz);
    return m;
  endfunction

  // One full clock cycle from a low clock: rising edge at +5 ns, falling at +10 ns.
  task automatic cycle();
    #5 clk = 1'b1;
    #5 clk = 1'b0;
  endtask

  // rst_n falls in this instance's clock mode, from the end of a setup (the clock low just
  // after a falling edge, or in mode 1 high just after a rising edge); counts the case.
  task automatic reset_case(string what);
    logic [12:0] seen;
    int n;
    string ins;
    combo_inputs();
    if (CLK == 3) begin
      // At a rising edge: clock and rst_n in the same instant.
      #5;
      clk = 1'b1;
      rst_n = 1'b0;
    end else #2 rst_n = 1'b0;
    #0.1 seen = xbits();
    if (CLK == 2) begin
      // Running on from the low phase: its rising edge comes 3 ns after rst_n fell.
      #2.9 clk = 1'b1;
      #5 clk = 1'b0;
      repeat (2) cycle();
      #2;
    end else if (CLK == 3) begin
      #4.9 clk = 1'b0;
      repeat (3) cycle();
      #2;
    end else #30;
    seen |= xbits();
    n = 0;
    for (int i = 0; i < 13; i++) n += seen[i];
    if (seq_reset_tally::add(n)) begin
      if (COMBO == 64) ins = "xxxxxx";
      else ins = $sformatf("%b", 6'(COMBO));
      $display("x or z after reset [rd,verify,a = %s, clock mode %0d] %s: mask %b of (%s)",
               ins, CLK, what, seen, NAMES);
    end
  endtask

  // From a case's reset (rst_n low), the clock brought low: rst_n rises 2 ns into a low phase,
  // then n rising edges (the last one left high in mode 1, else followed by its falling edge).
  task automatic release_and_run(int n, bit read_at_end, int read_edges);
    // (Mode 1 with no edge: the clock stays high through the release.)
    if (clk === 1'b1 && !(CLK == 1 && n == 0)) #1 clk = 1'b0;
    #2 rst_n = 1'b1;
    rd = 1'b0;
    verify = 1'b0;
    a = 4'h0;
    #3;  // the next edge comes 5 ns after the release: clock low for 5 ns
    for (int j = 1; j <= n; j++) begin
      if (read_at_end && j == n - read_edges) begin
        // The read's E0 is edge n - read_edges + 1.
        rd = 1'b1;
        a = 4'hA;
        verify = 1'b1;
      end else if (read_at_end && j == n - read_edges + 1) begin
        rd = 1'b0;
        a = 4'h5;
        verify = 1'b0;
      end
      if (j == n && CLK == 1) begin
        #5 clk = 1'b1;
      end else cycle();
    end
  endtask

  int ndone;
  int warm_edges[7] = '{0, 1, 2, 3, WARMUP / 2, WARMUP - 1, WARMUP};

  initial begin
    clk = (CLK == 1) ? 1'b1 : 1'b0;
    combo_inputs();
    // Power-up: every flop x, rst_n unknown; a running clock gives two edges first.
    if (CLK >= 2) begin
      #3;
      cycle();
      cycle();
    end
    #1;
    reset_case("at power-up");
    // Warm-up: reset after edge j after rst_n rose.
    foreach (warm_edges[i]) begin
      release_and_run(warm_edges[i], 1'b0, 0);
      reset_case($sformatf("in warm-up after edge %0d", warm_edges[i]));
    end
    // A read: E0 at edge WARMUP + 1, reset after its edge Ek (k = READ: an idle cycle later).
    for (int k = 0; k <= READ; k++) begin
      release_and_run(WARMUP + 1 + k, 1'b1, k);
      if (k == READ) reset_case("in idle after a read");
      else reset_case($sformatf("after read edge E%0d", k));
    end
    ndone = seq_reset_tally::finished();
  end
endmodule

module seq_reset;
  localparam int NCOMBO = 65, NCLK = 4;

  genvar gc, gk;
  for (gc = 0; gc < NCOMBO; gc++) begin : g_combo
    for (gk = 0; gk < NCLK; gk++) begin : g_clk
      seq_reset_case #(.COMBO(gc), .CLK(gk)) u_case ();
    end
  end

  initial begin
    #1ms;
    $fatal(1, "seq_reset: not finished after 1 ms of simulated time");
  end

  initial begin
    wait (seq_reset_tally::done == NCOMBO * NCLK);
    #1;
    $display("seq_reset: %0d cases (%0d input states x %0d clock modes x %0d sequencer states), 13 output bits each",
             seq_reset_tally::cases, NCOMBO, NCLK, seq_reset_tally::cases / (NCOMBO * NCLK));
    $display("unknown_outputs = %0d", seq_reset_tally::unknown);
    $finish(0);
  end
endmodule
