# otp_seq: the read sequencer

What rtl/otp_seq.sv does, edge by edge; the source opens with its title and points here.

One clock (100 MHz, 10 ns a state), asynchronous active-low reset rst_n. Every output is a
flip-flop, so the control lines into the array never glitch.

Edges are counted from E0, the rising edge at which rd = 1 is sampled while idle (busy = 0):
```
  E0         a_q <= a, rsel <= verify, busy <= 1, valid <= 0
  E(T_WL)    wlen <= 1, park <= 0          word line up; the bit-line bleed stops
  E(T_REL)   pre_n <= 1                    sense amplifier released: its nodes integrate
  E(T_SAE)   sae <= 1                      regenerative latch enabled
  E(T_LATON) lat <= 1                      output latch transparent, once the SA has resolved
  E(T_LATOFF) lat <= 0                     output latch holds DOUT before anything is released
  E(T_END)   wlen <= 0, sae <= 0, pre_n <= 0, park <= 1, valid <= 1, busy <= 0
```
A read takes T_END + 1 cycles: the next rd is accepted at E(T_END + 1) at the earliest.

Idle: wlen 0, park 1, csel 1, pre_n 0, sae 0, lat 0; a_q and rsel keep their last values;
valid stays 1 until the next read is accepted.
In reset (rst_n low): all of the idle levels, except csel = 0 (array isolated), busy = 1,
valid = 0, rsel = 0, a_q = 0.
rst_n is asserted asynchronously (every output takes its reset level at once) and released
through a two-flop synchroniser: the rest of the sequencer leaves reset at the second rising
edge after rst_n rises. csel goes to 1 at the third edge, and busy stays 1 while the bias nodes
settle: rd is ignored at the first WARMUP rising edges after rst_n rises (the synchroniser's two
included, so WARMUP >= 3), busy falls at the WARMUP-th, and the first read can start at edge
WARMUP + 1. With the default WARMUP = 128 the first read after reset is taken at the same edge
as before the synchroniser (the pattern benches' first read at 1490 ns, 128 edges after the
reset edge at 205 ns). rd during warm-up or during a read is ignored (no queueing).

Safety: LAT falls at least one cycle before WLEN, SAE and PRE_N are released, for any legal
parameter values; the order T_WL < T_REL < T_SAE < T_LATON < T_LATOFF < T_END is checked at
elaboration. LAT opens after SAE: the output latch's input gates sit on the SA's nodes, and
opening it while they integrate kicks them by tens of millivolts, data-dependently.
Only the synchroniser's two flops see rst_n's release unsynchronised; the first can go
metastable on a release near an edge and has a whole cycle to settle before the second samples
it (design review R19).

## otp_seq_cosim (rtl/otp_seq_cosim.sv)

d_cosim takes the top module's ports in order and hands each vector to SPICE most significant
bit first, so one input vector and one output vector keep the mapping in one place:
```
  din  = {a[3:0], verify, rd, rst_n, clk}                         din[0]  = clk
  dout = {valid, busy, rsel, lat, sae, pre_n, csel, park, wlen, a_q[3:0]}   dout[0] = a_q[0]
```
In the d_cosim instance (spice/otp_seq_cosim.spice) the first element of each vector is its
most significant bit: [a3 a2 a1 a0 verify rd rst_n clk] and
[valid busy rsel lat sae pre_n csel park wlen a_q3 a_q2 a_q1 a_q0].
WARMUP and the step parameters pass through; the build uses the defaults unless told
otherwise (iverilog -P otp_seq_cosim.WARMUP=N).
