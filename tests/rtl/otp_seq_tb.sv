// Directed self-checking test of otp_seq in Icarus (iverilog -g2012).
//
// This is a directed test of the sequencer alone, not the specification's self-checking bench
// against the real-number model. For three parameter sets (the defaults, a slower read, the
// shortest legal one) it checks, cycle by cycle against the expected levels:
//   - the outputs while rst_n is low, before any clock edge and at clock edges;
//   - warm-up: busy for WARMUP edges after rst_n rises, the reset levels at the two edges of the
//     reset synchroniser, csel at the third edge, rd ignored;
//   - the edge of every output in a read (E0, T_WL, T_REL, T_SAE, T_LATON, T_LATOFF, T_END, T_BUSY),
//     in the normal and the verify range, with rd and other inputs toggled during the read (ignored);
//   - back to back: rd held high starts the next read at E(T_BUSY + 1), and reads every 10 cycles;
//   - idle: valid, a_q and rsel held until the next read;
//   - rst_n falling in the middle of a read, after each edge of it up to E(T_BUSY - 1), and during
//     warm-up;
//   - no output x or z at any time after the first reset.
// The last line is "N passed, N failed"; any failure exits non-zero.
`timescale 1ns / 1ps

module otp_seq_harness #(
    parameter int    WARMUP   = 128,
    parameter int    T_WL     = 1,
    parameter int    T_REL    = 2,
    parameter int    T_SAE    = 3,
    parameter int    T_LATON  = 4,
    parameter int    T_LATOFF = 6,
    parameter int    T_END    = 7,
    parameter int    T_BUSY   = 9,
    parameter string NAME     = "defaults"
) ();

  logic       clk = 1'b0, rst_n = 1'b1, rd = 1'b0, verify = 1'b0;
  logic [3:0] a = 4'h0;
  logic [3:0] a_q;
  logic wlen, park, csel, pre_n, sae, lat, rsel, busy, valid;

  int passed = 0, failed = 0;
  bit done = 1'b0;
  bit armed = 1'b0;  // set once reset has been applied: from then on no output may be x or z

  otp_seq #(
      .WARMUP(WARMUP), .T_WL(T_WL), .T_REL(T_REL), .T_SAE(T_SAE), .T_LATON(T_LATON), .T_LATOFF(T_LATOFF),
      .T_END(T_END), .T_BUSY(T_BUSY)
  ) dut (.*);

  // 100 MHz: rising edges at 5, 15, 25 ... ns. Inputs change and outputs are checked on the
  // falling edge, half a cycle away from the edge that samples them.
  always #5 clk = ~clk;

  // Output word, in the order of otp_seq_cosim's dout.
  typedef logic [12:0] outs_t;
  wire outs_t outs = {valid, busy, rsel, lat, sae, pre_n, csel, park, wlen, a_q};

  function automatic outs_t pack(logic v, b, rs, l, s, p, cs, pk, w, logic [3:0] aq);
    return {v, b, rs, l, s, p, cs, pk, w, aq};
  endfunction

  function automatic outs_t reset_levels();
    return pack(1'b0, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1, 1'b0, 4'h0);
  endfunction

  // After the j-th rising edge since rst_n rose (1 <= j <= WARMUP), no read accepted; the reset
  // synchroniser holds the reset levels for the first two edges.
  function automatic outs_t warm_levels(int j);
    return pack(1'b0, j < WARMUP, 1'b0, 1'b0, 1'b0, 1'b0, j >= 3, 1'b1, 1'b0, 4'h0);
  endfunction

  // After edge Ek of a read (0 <= k <= T_BUSY) of address aq in range rs.
  function automatic outs_t read_levels(int k, logic [3:0] aq, logic rs);
    logic w;
    w = k >= T_WL && k < T_END;
    return pack(k >= T_END, k < T_BUSY, rs, k >= T_LATON && k < T_LATOFF, k >= T_SAE && k < T_END,
                k >= T_REL && k < T_END, 1'b1, !w, w, aq);
  endfunction

  // Idle after a read: valid high, a_q and rsel held.
  function automatic outs_t idle_levels(logic [3:0] aq, logic rs);
    return read_levels(T_BUSY, aq, rs);
  endfunction

  function automatic string show(outs_t o);
    return $sformatf("valid=%b busy=%b rsel=%b lat=%b sae=%b pre_n=%b csel=%b park=%b wlen=%b a_q=%h",
                     o[12], o[11], o[10], o[9], o[8], o[7], o[6], o[5], o[4], o[3:0]);
  endfunction

  task automatic check(string what, outs_t expected);
    if ($isunknown(outs)) begin
      failed++;
      $display("FAIL [%s] %s at %t: unknown output: %s", NAME, what, $time, show(outs));
    end else if (outs !== expected) begin
      failed++;
      $display("FAIL [%s] %s at %t:\n   got      %s\n   expected %s", NAME, what, $time,
               show(outs), show(expected));
    end else begin
      passed++;
    end
  endtask

  // No output may be x or z at any instant once reset has been applied.
  always @(outs)
    if (armed && $isunknown(outs)) begin
      failed++;
      $display("FAIL [%s] output x or z at %t: %s", NAME, $time, show(outs));
    end

  // One clock cycle: the rising edge, then the falling edge at which the state is checked.
  task automatic cycle();
    @(posedge clk);
    @(negedge clk);
  endtask

  // rst_n rises in the middle of a low clock phase, then warm-up with rd (and the other inputs)
  // active on every edge: all must be ignored. Leaves rd high for E0 at edge WARMUP + 1 when
  // start_read is set.
  task automatic release_and_warm_up(string what);
    #2 rst_n = 1'b1;
    for (int j = 1; j <= WARMUP; j++) begin
      rd = 1'b1;
      verify = j[0];
      a = 4'(j * 7);
      cycle();
      check($sformatf("%s: warm-up edge %0d", what, j), warm_levels(j));
    end
    rd = 1'b0;
  endtask

  // One read of address addr in range rng, started at the next rising edge. With disturb, rd is
  // high, and a and verify differ, on every edge of the read: the read must go on unchanged.
  // With hold_rd, rd stays high after the read (back to back).
  task automatic one_read(string what, logic [3:0] addr, logic rng, bit disturb, bit hold_rd);
    rd = 1'b1;
    a = addr;
    verify = rng;
    cycle();
    check($sformatf("%s: E0", what), read_levels(0, addr, rng));
    for (int k = 1; k <= T_BUSY; k++) begin
      rd = disturb || (hold_rd && k == T_BUSY);
      a = disturb ? ~addr : addr;
      verify = disturb ? !rng : rng;
      cycle();
      check($sformatf("%s: E%0d", what, k), read_levels(k, addr, rng));
    end
    rd = hold_rd;
  endtask

  // Reset asserted between edges after edge E(k) of a read; checked at once (asynchronous) and
  // at the next rising edge, then released with warm-up.
  task automatic reset_in_read(int k);
    logic [3:0] addr;
    addr = 4'(k + 3);
    rd = 1'b1;
    a = addr;
    verify = k[0];
    cycle();
    check($sformatf("reset after E%0d: E0", k), read_levels(0, addr, k[0]));
    rd = 1'b0;
    for (int j = 1; j <= k; j++) begin
      cycle();
      check($sformatf("reset after E%0d: E%0d", k, j), read_levels(j, addr, k[0]));
    end
    #1 rst_n = 1'b0;
    #0.2 check($sformatf("reset after E%0d: outputs at once", k), reset_levels());
    rd = 1'b1;
    cycle();
    check($sformatf("reset after E%0d: clock edge in reset", k), reset_levels());
    release_and_warm_up($sformatf("reset after E%0d", k));
    one_read($sformatf("reset after E%0d: read after warm-up", k), ~addr, !k[0], 1'b0, 1'b0);
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    // Reset from the start, checked before the first clock edge and at one edge.
    #1 rst_n = 1'b0;
    armed = 1'b1;
    #1 check("reset before any clock edge", reset_levels());
    rd = 1'b1;
    a = 4'hF;
    verify = 1'b1;
    cycle();
    check("clock edge in reset", reset_levels());

    // Warm-up with rd high all along, then the first read at the first edge after it.
    release_and_warm_up("power-up");
    rd = 1'b1;
    one_read("first read after warm-up, normal", 4'h5, 1'b0, 1'b0, 1'b0);

    // Idle: valid, a_q and rsel held.
    for (int i = 0; i < 3; i++) begin
      a = 4'(i);
      verify = 1'b1;
      cycle();
      check($sformatf("idle after read, cycle %0d", i), idle_levels(4'h5, 1'b0));
    end

    // rd, a and verify toggled during a verify read.
    one_read("verify read, inputs toggled", 4'hA, 1'b1, 1'b1, 1'b0);
    cycle();
    check("idle after verify read", idle_levels(4'hA, 1'b1));

    // rd held high: the next read starts at E(T_BUSY + 1).
    one_read("back to back 1", 4'h3, 1'b0, 1'b0, 1'b1);
    one_read("back to back 2", 4'hC, 1'b1, 1'b0, 1'b1);
    one_read("back to back 3", 4'h0, 1'b0, 1'b0, 1'b0);

    // Reads every 10 cycles, ranges alternating (10 MHz).
    for (int r = 0; r < 4; r++) begin
      one_read($sformatf("10-cycle read %0d", r), 4'(4 * r + 1), r[0], 1'b0, 1'b0);
      for (int i = T_BUSY + 1; i < 10; i++) begin
        cycle();
        check($sformatf("10-cycle read %0d, idle", r), idle_levels(4'(4 * r + 1), r[0]));
      end
    end

    // Reset in the middle of a read, after each of its edges while busy.
    for (int k = 0; k < T_BUSY; k++) reset_in_read(k);

    // Reset during warm-up: the count starts again.
    #1 rst_n = 1'b0;
    #1 check("reset before warm-up test", reset_levels());
    cycle();
    #2 rst_n = 1'b1;
    for (int j = 1; j <= WARMUP / 2; j++) begin
      cycle();
      check($sformatf("first warm-up, edge %0d", j), warm_levels(j));
    end
    #1 rst_n = 1'b0;
    #0.2 check("reset during warm-up: outputs at once", reset_levels());
    cycle();
    release_and_warm_up("second warm-up");
    rd = 1'b1;
    one_read("read after second warm-up", 4'h9, 1'b1, 1'b0, 1'b0);

    done = 1'b1;
  end

endmodule

module otp_seq_tb;

  // The defaults; a slower read of 10 cycles, busy falling with valid; the shortest legal read
  // and warm-up.
  otp_seq_harness #(.NAME("defaults")) h_default ();
  otp_seq_harness #(
      .WARMUP(3), .T_WL(2), .T_REL(4), .T_SAE(5), .T_LATON(6), .T_LATOFF(8), .T_END(9), .T_BUSY(9),
      .NAME("slow read")
  ) h_slow ();
  otp_seq_harness #(
      .WARMUP(3), .T_WL(1), .T_REL(2), .T_SAE(3), .T_LATON(4), .T_LATOFF(5), .T_END(6), .T_BUSY(6),
      .NAME("shortest")
  ) h_short ();

  int passed, failed;

  initial begin
    fork
      begin
        wait (h_default.done && h_slow.done && h_short.done);
      end
      begin
        #1ms;
        $display("FAIL: the test did not finish within 1 ms of simulated time");
      end
    join_any
    passed = h_default.passed + h_slow.passed + h_short.passed;
    failed = h_default.failed + h_slow.failed + h_short.failed +
             !(h_default.done && h_slow.done && h_short.done);
    if (failed != 0) $fatal(0, "otp_seq directed test failed");
    $finish(0);
  end

  // Printed last, after $finish or $fatal.
  final $display("%0d passed, %0d failed", passed, failed);

endmodule
