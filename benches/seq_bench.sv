// seq_bench: self-checking bench of the read sequencer (otp_seq) driving the real-number model
// of the core (otp_model), in Icarus (iverilog -g2012). Run by benches/seq_run.tcl (signoff bench
// seq_bench); doc/sequencer.md, section "seq_bench", lists what it checks.
//
// The expected behaviour is the datasheet's and the specification's, kept here apart from the
// RTL: BUSY for WARMUP cycles after reset, VALID READ cycles after the edge that samples RD and
// BUSY for CYCLE cycles from it (reads 10 cycles apart at the closest), VALID from the end of a
// read to the next accepted read, DOUT the word of the last read by the specification's
// thresholds (normal: 1 for R <= 500 kOhm, 0 for R >= 1 GOhm; verify: 1 for R <= 50 kOhm, 0 for
// R >= 200 kOhm), not by the model's equations.
//
// Plusargs: +npat=N and +pat0=PATH .. +pat<N-1>=PATH, the cell files (tools/pattern.tcl cells),
// each loaded into the model in turn; +seed=N (default 1); the model's own +otp_params=PATH.
// Prints "failures = N" last; a bad input or a run that does not finish prints no count and ends
// with $fatal.
`timescale 1ns / 1ps

module seq_bench;
  import seq_score::*;

  // ---- the datasheet's and the specification's timing (README, "Pins and use") ----
  localparam int WARMUP = 128;   // BUSY after rst_n rises; the first read is taken at edge WARMUP + 1
  localparam int READ = 8;       // cycles from the edge that samples RD to VALID (E0 .. E7)
  localparam int CYCLE = 10;     // cycles from the edge that samples RD to BUSY's fall (E0 .. E9):
                                 // the next RD is taken at E10 at the earliest
  localparam int READ_MAX = 10;  // the specification: reads every 10 cycles at 100 MHz
  localparam int HOLD = 4;       // DOUT holds the last word through the next read's first 4 cycles
  localparam int MAX_SHOWN = 40; // failures printed in full

  if (READ > CYCLE || CYCLE > READ_MAX) begin : g_read_too_long
    $error("seq_bench: READ exceeds CYCLE, or CYCLE the specification's 10 cycles a read");
  end

  logic       clk = 1'b0, rst_n = 1'b1, rd = 1'b0, verify = 1'b0;
  logic [3:0] a = 4'h0;
  logic [3:0] a_q;
  logic wlen, park, csel, pre_n, sae, lat, rsel, busy, valid;
  logic [15:0] dout;

  otp_seq u_seq (.*);
  otp_model u_model (.a_q, .wlen, .park, .csel, .pre_n, .sae, .lat, .rsel, .dout);

  // 100 MHz: rising edges at 5, 15, 25 ... ns; checks at the falling edges, inputs driven 1 ns
  // after them.
  always #5 clk = ~clk;

  // The scoreboard's pattern (seq_score::cells) and the run's seed.
  int seed = 1;

  // ---- the expected state, from the datasheet ----
  bit         armed = 1'b0;     // reset applied once: every check runs from then on
  bit         in_reset = 1'b0;  // rst_n low
  int         since = 0;        // rising edges since rst_n rose
  bit         e_busy = 1'b1, e_valid = 1'b0;
  int         step = -1;        // -1: no read; k: after edge Ek of the read in progress
  logic [3:0] cur_a;
  logic       cur_v;
  logic [15:0] cur_word, last_word;
  bit         have_word = 1'b0; // a read completed since the last reset: VALID's word
  bit         held = 1'b0;      // ... and DOUT must hold it until the next read's LAT
  int         idle_edges = 0;   // rising edges since BUSY last fell after a read (at E(CYCLE - 1))

  int failures = 0, checks = 0, reads = 0, resets = 0;
  int reads_rng[2] = '{0, 0};
  int word_reads[16];
  int reset_steps[CYCLE + 1];   // resets asserted after edge Ek of a read (k = CYCLE: idle)
  int warm_resets = 0, first_checks = 0;

  // Failures by kind, printed at the end.
  localparam int K_X = 0, K_BV = 1, K_DOUT = 2, K_ADDR = 3, K_HOLD = 4, K_ORDER = 5, K_FIRST = 6,
                 K_RESET = 7, K_COVER = 8, NK = 9;
  string kind_name[NK] = '{"x or z output", "BUSY/VALID", "DOUT while VALID", "A_Q/RSEL in a read",
                           "DOUT hold", "LAT order (R1)", "first read after reset (R19)",
                           "reset levels", "coverage"};
  int by_kind[NK];

  task automatic fail(int kind, string what);
    by_kind[kind]++;
    failures++;
    if (failures <= MAX_SHOWN) $display("FAIL at %t: %s", $time, what);
    if (failures == MAX_SHOWN) $display("(further failures counted, not shown)");
  endtask

  always @(negedge rst_n)
    if (rst_n === 1'b0) begin
      armed    = 1'b1;
      in_reset = 1'b1;
      since    = 0;
      e_busy   = 1'b1;
      e_valid  = 1'b0;
      step     = -1;
      have_word = 1'b0;
      held     = 1'b0;
    end

  always @(posedge rst_n) begin
    in_reset = 1'b0;
    since    = 0;
  end

  always @(posedge clk)
    if (armed && !in_reset) begin
      since++;
      if (since < WARMUP) begin
        // warm-up: BUSY, RD ignored
      end else if (since == WARMUP) begin
        e_busy = 1'b0;
      end else if (step < 0) begin
        idle_edges++;
        if (rd === 1'b1) begin
          // E0: the read is accepted; A and VERIFY are sampled here.
          step     = 0;
          e_busy   = 1'b1;
          e_valid  = 1'b0;
          cur_a    = a;
          cur_v    = verify;
          cur_word = expected_word(a, verify);
          reads++;
          reads_rng[verify]++;
          word_reads[a]++;
        end
      end else begin
        step++;
        if (step == READ - 1) begin
          e_valid   = 1'b1;
          last_word = cur_word;
          have_word = 1'b1;
          held      = 1'b1;
        end
        if (step == CYCLE - 1) begin
          step      = -1;
          e_busy    = 1'b0;
          idle_edges = 0;
        end
      end
    end

  // ---- checks at each falling edge ----
  logic p_wlen, p_sae, p_pre_n, p_lat, p_busy;
  bit   reset_between = 1'b1;   // rst_n fell since the last sample
  bit   rd_held_warm = 1'b0;    // RD held high from rst_n's rise: the first read at WARMUP + 1
  bit   first_seen = 1'b1;      // the first read after the last release was seen

  always @(negedge rst_n) reset_between = 1'b1;

  function automatic string outs();
    return $sformatf("busy=%b valid=%b a_q=%h rsel=%b wlen=%b park=%b csel=%b pre_n=%b sae=%b lat=%b dout=%h",
                     busy, valid, a_q, rsel, wlen, park, csel, pre_n, sae, lat, dout);
  endfunction

  always @(negedge clk)
    if (armed) begin
      checks++;
      if ((^{busy, valid, a_q, rsel, wlen, park, csel, pre_n, sae, lat}) === 1'bx)
        fail(K_X, $sformatf("a sequencer output is x or z: %s", outs()));
      if (busy !== e_busy || valid !== e_valid)
        fail(K_BV, $sformatf("edge %0d after reset, read step %0d: busy=%b valid=%b, expected busy=%b valid=%b",
                       since, step, busy, valid, e_busy, e_valid));
      if (valid === 1'b1 && have_word && dout !== last_word)
        fail(K_DOUT, $sformatf("DOUT %h while VALID, expected %h (word %0d, %s range)", dout, last_word,
                       cur_a, cur_v ? "verify" : "normal"));
      if (step >= 0) begin
        if (a_q !== cur_a || rsel !== cur_v)
          fail(K_ADDR, $sformatf("read step %0d: a_q=%h rsel=%b, sampled at E0: a=%h verify=%b", step, a_q,
                         rsel, cur_a, cur_v));
        if (step < HOLD && held && dout !== last_word)
          fail(K_HOLD, $sformatf("read step %0d: DOUT %h, the last word %h must hold until LAT opens", step,
                         dout, last_word));
      end
      if (!in_reset && !reset_between) begin
        // R1: LAT closes a cycle before the word line, SAE and PRE_N are released; it opens
        // only inside the read's active phase, after SAE.
        if ((p_wlen === 1'b1 && wlen === 1'b0) || (p_sae === 1'b1 && sae === 1'b0) ||
            (p_pre_n === 1'b1 && pre_n === 1'b0))
          if (p_lat !== 1'b0 || lat !== 1'b0)
            fail(K_ORDER, $sformatf("released while the output latch was open (R1): %s", outs()));
        if (p_lat === 1'b0 && lat === 1'b1 && !(p_sae === 1'b1 && wlen === 1'b1 && pre_n === 1'b1))
          fail(K_ORDER, $sformatf("the output latch opened before SAE: %s", outs()));
        // R19: the first read after reset, RD held high, is taken at edge WARMUP + 1.
        if (!first_seen && p_busy === 1'b0 && busy === 1'b1) begin
          first_seen = 1'b1;
          if (rd_held_warm) begin
            first_checks++;
            if (since != WARMUP + 1)
              fail(K_FIRST, $sformatf("the first read after reset was taken at edge %0d after rst_n rose, not %0d",
                             since, WARMUP + 1));
          end
        end else if (!first_seen && rd_held_warm && since > WARMUP + 1) begin
          first_seen = 1'b1;
          first_checks++;
          fail(K_FIRST, $sformatf("no read taken by edge %0d after rst_n rose, RD held high", since));
        end
      end
      {p_wlen, p_sae, p_pre_n, p_lat, p_busy} = {wlen, sae, pre_n, lat, busy};
      reset_between = 1'b0;
    end

  // ---- stimulus ----
  function automatic int rnd(int n);
    return $unsigned($random(seed)) % n;
  endfunction

  // The next drive point: 1 ns after a falling edge.
  task automatic tick();
    @(negedge clk);
    #1;
  endtask

  // The levels of a busy cycle: RD pulses, or RD held for the next read; A and VERIFY wander.
  localparam int M_QUIET = 0, M_PULSE = 1, M_HOLD = 2;
  task automatic busy_inputs(int mode);
    rd = (mode == M_HOLD) ? 1'b1 : ((mode == M_PULSE) ? 1'(rnd(2)) : 1'b0);
    a = 4'(rnd(16));
    verify = 1'(rnd(2));
  endtask

  // Waits, RD low, until the expected state is idle after warm-up.
  task automatic wait_idle();
    while (in_reset || e_busy || step >= 0) begin
      rd = 1'b0;
      tick();
    end
  endtask

  // One read of word w in range rng, from the present drive point (the sequencer idle); the
  // inputs of its busy cycles by mode; returns at the drive point after its last edge, where
  // a back-to-back read may follow at once. gap: idle cycles after it, RD low.
  task automatic one_read(logic [3:0] w, logic rng, int mode, int gap);
    wait_idle();
    rd = 1'b1;
    a = w;
    verify = rng;
    tick();
    while (step >= 0) begin
      busy_inputs(mode);
      tick();
    end
    for (int i = 0; i < gap; i++) begin
      rd = 1'b0;
      a = 4'(rnd(16));
      verify = 1'(rnd(2));
      tick();
    end
  endtask

  function automatic int pick_mode();
    return rnd(3);
  endfunction

  // Gap after a read: none (back to back) four times in ten, else 1 to 6 idle cycles.
  function automatic int pick_gap();
    return (rnd(10) < 4) ? 0 : 1 + rnd(6);
  endfunction

  // rst_n falls now; the outputs are checked at once (asynchronous reset).
  task automatic assert_reset(string where);
    rst_n = 1'b0;
    resets++;
    #0.2;
    checks++;
    if (busy !== 1'b1 || valid !== 1'b0 || wlen !== 1'b0 || sae !== 1'b0 || pre_n !== 1'b0 ||
        lat !== 1'b0 || park !== 1'b1)
      fail(K_RESET, $sformatf("%s: not at the reset levels 0.2 ns after rst_n fell: %s", where, outs()));
  endtask

  // Holds reset for 1 to 4 cycles, inputs wandering; releases rst_n in a low clock phase, away
  // from the rising edges; RD then held high through warm-up (the first read at WARMUP + 1) or
  // pulsed.
  task automatic release_reset(bit hold_rd);
    int n;
    n = 1 + rnd(4);
    for (int i = 0; i < n; i++) begin
      busy_inputs(M_PULSE);
      tick();
    end
    #(0.5 + 0.5 * rnd(6));
    rd_held_warm = hold_rd;
    first_seen = 1'b0;
    rd = hold_rd ? 1'b1 : 1'(rnd(2));
    rst_n = 1'b1;
  endtask

  // Warm-up after a release: RD held high (then a read at WARMUP + 1 of a random word), or RD
  // pulses, A and VERIFY wandering.
  task automatic warm_up(bit hold_rd);
    while (since < WARMUP || in_reset) begin
      if (hold_rd) begin
        rd = 1'b1;
        a = 4'(rnd(16));
        verify = 1'(rnd(2));
      end else busy_inputs(M_PULSE);
      tick();
    end
    if (hold_rd) begin
      // The drive point after edge WARMUP: these are sampled at WARMUP + 1.
      one_read(4'(rnd(16)), 1'(rnd(2)), pick_mode(), pick_gap());
    end
    rd_held_warm = 1'b0;
  endtask

  // Reset asserted after edge Ek of a read (k = CYCLE - 1: the cycle after BUSY fell; k = CYCLE:
  // a later idle cycle), in the low clock phase or the high one (then after the next edge).
  task automatic reset_in_read(int k, bit high_phase);
    logic [3:0] w;
    w = 4'(rnd(16));
    wait_idle();
    rd = 1'b1;
    a = w;
    verify = 1'(rnd(2));
    tick();
    while (step >= 0 && (step < k || k >= CYCLE - 1)) begin
      busy_inputs(pick_mode());
      tick();
    end
    rd = 1'b0;
    if (k == CYCLE) tick();
    if (high_phase) #(4.5 + 0.5 * rnd(6));  // after the next rising edge
    else #(0.5 * rnd(7));                   // before it
    k = (step >= 0) ? step : ((idle_edges == 0) ? CYCLE - 1 : CYCLE);
    reset_steps[k]++;
    if (k == CYCLE) assert_reset("reset in idle");
    else assert_reset($sformatf("reset after E%0d", k));
    release_reset(rnd(2));
  endtask

  // Reset during warm-up, at the drive point after edge j after rst_n rose.
  task automatic reset_in_warmup(int j);
    bit h;
    h = rnd(2);
    release_reset(h);
    while (since < j) begin
      if (h) rd = 1'b1;
      else busy_inputs(M_PULSE);
      tick();
    end
    warm_resets++;
    #(0.5 * rnd(7));
    assert_reset($sformatf("reset in warm-up, edge %0d", j));
  endtask

  // All 16 words in both ranges in a shuffled order, then n random reads.
  task automatic read_sweep(int n);
    int order[32];
    int t, j;
    for (int i = 0; i < 32; i++) order[i] = i;
    for (int i = 31; i > 0; i--) begin
      j = rnd(i + 1);
      t = order[i];
      order[i] = order[j];
      order[j] = t;
    end
    for (int i = 0; i < 32; i++) one_read(4'(order[i] % 16), 1'(order[i] / 16), pick_mode(), pick_gap());
    for (int i = 0; i < n; i++) one_read(4'(rnd(16)), 1'(rnd(2)), pick_mode(), pick_gap());
  endtask

  int warm_edges[7] = '{0, 1, 2, 3, WARMUP / 2 + 1, WARMUP - 1, WARMUP};
  string pats[$];
  int npat;

  initial begin
    string path;
    $timeformat(-9, 1, " ns", 0);
    void'($value$plusargs("seed=%d", seed));
    if (!$value$plusargs("npat=%d", npat) || npat < 1) $fatal(1, "seq_bench: no +npat=N (N >= 1)");
    for (int p = 0; p < npat; p++) begin
      if (!$value$plusargs($sformatf("pat%0d=%%s", p), path)) $fatal(1, "seq_bench: no +pat%0d=PATH", p);
      pats.push_back(path);
    end
    $display("seq_bench: seed %0d, %0d cell files", seed, npat);

    // Power-up: every flop x, rst_n falls at 1 ns, before the first clock edge.
    read_cells(pats[0]);
    u_model.load_cells(pats[0]);
    #1;
    assert_reset("power-up");
    release_reset(1'b1);
    warm_up(1'b1);

    for (int p = 0; p < npat; p++) begin
      wait_idle();
      if (p > 0) begin
        read_cells(pats[p]);
        u_model.load_cells(pats[p]);
      end
      $display("seq_bench: %0t: cell file %s", $time, pats[p]);
      read_sweep(8);
      // Reset after each edge of a read and in idle, each in one clock phase (the other one
      // with the next file).
      for (int k = 0; k <= CYCLE; k++) begin
        reset_in_read(k, (k + p) % 2);
        warm_up(rd_held_warm);
        for (int i = 0; i < 2; i++) one_read(4'(rnd(16)), 1'(rnd(2)), pick_mode(), pick_gap());
      end
      // Reset during warm-up, two a file: before the first edge, at the synchroniser's two
      // edges and the next, in the middle, at the last two (the list taken in turn).
      for (int i = 0; i < 2; i++) begin
        reset_in_warmup(warm_edges[(2 * p + i) % 7]);
        release_reset(rnd(2));
        warm_up(rd_held_warm);
      end
      read_sweep(8);
    end

    wait_idle();
    repeat (3) tick();
    $display("seq_bench: %0d reads (%0d normal, %0d verify), %0d resets (%0d in warm-up), %0d checks",
             reads, reads_rng[0], reads_rng[1], resets, warm_resets, checks);
    path = "";
    for (int k = 0; k <= CYCLE; k++) path = {path, $sformatf(" %0d", reset_steps[k])};
    $display("seq_bench: resets after read edges E0..E%0d and in idle:%s", CYCLE - 1, path);
    $display("seq_bench: first reads after reset with RD held, checked at edge %0d: %0d",
             WARMUP + 1, first_checks);
    for (int w = 0; w < 16; w++)
      if (word_reads[w] == 0) fail(K_COVER, $sformatf("word %0d was never read", w));
    for (int k = 0; k <= CYCLE; k++)
      if (reset_steps[k] == 0) fail(K_COVER, $sformatf("no reset after read edge E%0d", k));
    path = "";
    for (int i = 0; i < NK; i++) if (by_kind[i] != 0) path = {path, $sformatf(", %s %0d", kind_name[i], by_kind[i])};
    if (failures != 0) $display("seq_bench: failures by kind%s", path);
    $display("failures = %0d", failures);
    $finish(0);
  end

  // A run that does not finish prints no count.
  initial begin
    #20ms;
    $fatal(1, "seq_bench: not finished after 20 ms of simulated time");
  end

endmodule
