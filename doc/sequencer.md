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
  E(T_END)   wlen <= 0, sae <= 0, pre_n <= 0, park <= 1, valid <= 1
  E(T_BUSY)  busy <= 0
```
Defaults: T_WL 1, T_REL 2, T_SAE 3, T_LATON 4, T_LATOFF 6, T_END 7, T_BUSY 9. A read gives its
word after T_END + 1 cycles (8) and holds BUSY for T_BUSY + 1 (10): the next rd is accepted at
E(T_BUSY + 1) = E10 at the earliest, so reads are 10 cycles apart at the closest (10 MHz), the
spacing that every transistor-level bench reads at. Between E(T_END) and E(T_BUSY) the core
idles with the word line down and the bit lines parked, VALID high and BUSY high.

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
parameter values; the order T_WL < T_REL < T_SAE < T_LATON < T_LATOFF < T_END <= T_BUSY is
checked at elaboration. LAT opens after SAE: the output latch's input gates sit on the SA's nodes, and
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
WARMUP and the step parameters (T_LATON excepted) pass through; the build uses the defaults unless told
otherwise (iverilog -P otp_seq_cosim.WARMUP=N).

## seq_bench (benches/seq_bench.sv)

The self-checking bench of otp_seq driving the real-number model of the core (rtl/otp_model.sv),
in Icarus: signoff bench seq_bench, `tclsh benches/seq_run.tcl bench` (also `make seq-bench`).
The runner writes the cell files with tools/pattern.tcl (`cells` from tests/cases/checker.pat and
mixed.pat, `random` with seeds 1, 2 and 3, then `cells`), compiles benches/seq_score.sv,
benches/seq_bench.sv, rtl/otp_seq.sv and rtl/otp_model.sv, and runs them with the model's typical
parameters (tests/cases/model_tt.params) and stimulus seed 1. It prints `failures = N` last, and
exits 1 when anything is missing, iverilog or vvp fails, or the count is not the last line.

What it expects is the datasheet's and the specification's, kept apart from the RTL: BUSY for
128 edges after rst_n rises, VALID 8 cycles after the edge that samples RD (E7), BUSY for 10
cycles from that edge (falling at E9; the next RD is taken at E10 at the earliest, never
sooner), VALID from the read's last edge to the next accepted read, DOUT the word of the last read by
the specification's thresholds (benches/seq_score.sv: normal 1 for R <= 500 kOhm, 0 for
R >= 1 GOhm; verify 1 for R <= 50 kOhm, 0 for R >= 200 kOhm), never by the model's equations.
At every falling edge (half a cycle after the rising one) it checks:
- no sequencer output x or z once reset has been applied;
- BUSY and VALID against the expected levels, cycle by cycle: busy in reset, through warm-up
  and through each read; valid dropped by reset and at the next accepted read;
- DOUT while VALID is high: the expected word, no x;
- A_Q and RSEL through a read: the address and range sampled with RD at E0;
- DOUT held through the next read's first four cycles, until LAT opens (README, DOUT);
- the order of design review R1: WLEN, SAE and PRE_N fall only after LAT has been low a cycle,
  and LAT rises only with SAE, WLEN and PRE_N up;
- design review R19: a first read after reset with RD held high from the release is taken at
  edge WARMUP + 1 (129) after rst_n rose, no sooner and no later.
Right after each assertion of rst_n (0.2 ns) it checks the reset levels at once: busy 1,
valid 0, wlen, sae, pre_n, lat 0, park 1.

Stimulus, seed 1, at 100 MHz: for each cell file (checker, mixed, three random patterns), every
word in both ranges in a shuffled order, then random reads; back to back with RD held, or after
1 to 6 idle cycles; RD pulses, or RD held high, A and VERIFY wandering during BUSY; reset after
each edge E0..E9 of a read and in idle, in the low or the high clock phase, held 1 to 4 cycles; reset during
warm-up (before its first edge, at edges 1, 2, 3, 65, 127, 128); after each release, RD held
high through warm-up or pulsed. Run of this commit: 589 reads (286 normal, 303 verify), 66
resets (10 in warm-up), 15456 checks, 17 first reads after reset checked at edge 129. Words
never read or read edges never reset count as failures.

## seq_reset (benches/seq_reset.sv)

The reset test in Icarus: signoff bench seq_reset, `tclsh benches/seq_run.tcl reset` (also `make
seq-reset`). One instance of otp_seq for each input state (the 64 combinations of rd, verify and
a[3:0], and all four inputs x) and clock mode (stopped low, stopped high, running, running with
rst_n falling at a rising edge); each goes through 17 sequencer states: power-up (every flop x,
rst_n unknown until it falls), warm-up (before the first edge after the release, after edges 1,
2, 3, 64, 127, 128) and a read (after each edge E0..E9 while BUSY is high, and in idle after
it): 19 states. In each case the inputs take the instance's state and rst_n falls; the 13 output
bits are looked at 0.1 ns later and 30 ns later (three rising edges when the clock runs), and a
bit x or z at either look counts once. 4940 cases; prints `unknown_outputs = N` last, the sum
over all cases.

## Flow and routed netlist (mk/flow.mk, flow/otp_seq)

`make flow` takes rtl/otp_seq.sv through the stock ORFS flow on sky130hd (read_slang) at
100 MHz to a routed, filled design in build/flow, and times it after routing at each corner
alone (flow/otp_seq/sta.tcl): the kit's ss 100 C 1.60 V Liberty (slow) and ff -40 C 1.95 V
(fast), the final design's extracted parasitics, a 5 % derate early and late, clocks
propagated. Bench seq_flow runs the same in its own folder and prints the worst slacks and the
detailed router's violations (doc/tools.md, section "seq_flow").

Port budgets of flow/otp_seq/constraint.sdc, counted from the registers' mean clock arrival
once the tree is built (from the clock pin before it):
```
  rd, verify, a[3:0]   input delay 0.2 ns (least) to 4.0 ns (most): launched by the chip's
                       logic on the same clock, a flip-flop's least clock to Q the least
  busy, valid          output delay 4.0 ns (setup), 0 (hold): sampled by the chip's logic
  a_q, wlen, park, csel, pre_n, sae, lat, rsel
                       output delay 4.0 ns, 0: into the kit buffers that drive the core
  rst_n                asynchronous: to every reset pin within 5 ns (set_max_delay), no hold
  clock                0.2 ns setup and 0.05 ns hold uncertainty; inputs driven by a buf_2
  loads                buf_8 input + wire 12 fF on the array lines, buf_2 input + wire 7 fF on
                       the others
```

`make build` writes the routed design as build/netlist/otp_seq_routed.spice (OpenROAD's
write_cdl with every instance, tap and fill cells included, pins in the kit's cell SPICE order;
tools/cdlspice.tcl), ports in otp_seq_cosim's order with lower-case names (a_0 for a[0]) and
supplies VDDM, VSS. spice/otptrim_routed.spice is the macro with it in place of the d_cosim
sequencer: the routed design's own port buffers drive the same kit buffers (buf_8, buf_2) as
otptrim's wrapper, which drive the core. The flow adds no decap cells (the stock sky130hd fill
is fill_1..fill_8, which hold no devices); its wires' capacitance is not in the netlist.

The routed design (bench seq_flow, FLOW_CORES=2; `make flow` on eight cores gives the same
counts): a 60.46 x 60.46 um die, 131 cells of logic (26 flip-flops, 66 combinational cells, 12
inverters, 4 clock buffers and inverters, 23 port and hold buffers; 1525 um2, 48 % of the core),
44 tap and 307 fill cells; 0 detailed-route violations. Worst slacks after routing: setup 3.617
ns and hold 0.497 ns at the slow corner, setup 4.754 ns and hold 0.145 ns at the fast one.

![otp_seq routed](otp_seq_layout.png)

doc/otp_seq_layout.png is made by tools/layout_png.py from the flow's final GDS (`make flow-png`).
