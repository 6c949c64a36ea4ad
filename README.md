# Otptrim

Otptrim is a 256-bit antifuse one-time-programmable memory macro on SKY130 (sky130A), 16 words
of 16 bits, that holds the trim and calibration codes of an automotive sensor interface. A word
reads in one access of about 31 ns (word line to latched data), from -40 to 125 C on a
1.62-1.98 V supply, in a normal range or a tighter program-verify range selected by a pin. The
cell is the three-transistor gate-oxide antifuse (antifuse, thick-oxide blocking transistor,
access transistor); the sense path is ratiometric, so that the trip resistance tracks the bit
line's clamp voltage and, in the verify range, neither the supply nor the cell's on-resistance
moves it.

Built: every analog block as transistors; the read sequencer that runs them, taken through the
kit's stock OpenROAD flow (sky130hd, 100 MHz) and simulated as its routed netlist of kit cells in
the supply bench; the column slice drawn in Magic, which every bench simulates as extracted from
its layout; a real-number SystemVerilog model of the read path whose parameters come from block
simulations at each corner; the sequencer's self-checking bench against that model and its reset
test; a core-level verify bench (core_verify) that holds the verify trip of the whole core, 16
extracted slices, to the column bench's within 2 % in three histories; a decision bench
(benches/decision.tcl) that measures the normal range's read decision in sigma of the latch's
offset, 32 mismatch draws of the extracted slice at each of its corners, in a configuration of
its own with the crossing corners where a read goes wrong (signoff/otp_decision.toml; its rows
are not met yet and stand in signoff/pending); and a
datasheet (doc/datasheet.md). What is not met or not built yet (the page program, power-down, the
whole macro drawn) is listed in `signoff/pending`.

## Block diagram

```
 VPP ─[otp_btdiv]─ VBT (VPP/2, decoupled) ─────────────── BT gates of all 256 cells
                                                           │
 CLK RST_N RD VERIFY A[3:0]                ┌─ array: 16 x 16 otp_cell, WP = VSS ─┐
   │ (input buffers)                        │  AF[r*16+c]: antifuse node         │
 [otp_seq]─A_Q,WLEN─►[otp_wldec]─WL[15:0]──►│                                     │
   │ PRE_N SAE LAT CSEL PARK RSEL           └────────────── BL[15:0] ─────────────┘
   │ (each through a kit buffer)                              │ x16
   └──────────────► [otp_clamp: CSEL pass, source-follower clamp, PARK bleed] ── SN
                                   ▲ VCLAMP   ▲ VBLD (bleed gates)               │
 [otp_refgen]: VCLAMP = V_R + V_GS(4 clamp twins); VBLD = VREFN via 186 kOhm     ▼
   4 x (replica clamp + CSEL + AT + BT ─► R_ref);     [otp_sa: cascodes, integrate one cycle,
   pfet fold 1:1 ─► 64-unit nfet diode ─► VREFN ──────►  latch at SAE, dummy clamp + k*I_ref
                                                         mirror (RSEL), LAT output latch] ─► DOUT[c]
```

Reading principle: the bit line is held at V_BL = 0.2-0.35 V by an nfet source follower, so a
cell draws V_BL / (R_ox + R_on). Four replicas of that path each drive a poly reference resistor,
I_ref = V_BLr / (R_ref + R_on) each, and each sense amplifier compares the cell current with
k * I_ref: k = 1/16 in the normal range (trip near 2 MOhm), k = 1 in verify (trip = R_ref,
about 100 kOhm). The sense amplifier integrates the two currents on its two nodes for one cycle
through cascodes that hold the clamps in saturation, then a latch resolves the difference.

## Pins and use

| pin | dir | meaning |
|---|---|---|
| CLK | in | 100 MHz clock |
| RST_N | in | reset, active low: asserted asynchronously, released through a two-flop synchroniser; keep low until VDD and VPP are both in range |
| RD | in | read request, sampled on a rising edge while BUSY is low |
| VERIFY | in | 0: normal range, 1: program-verify range (sampled with RD) |
| A[3:0] | in | word address (sampled with RD) |
| DOUT[15:0] | out | the word, held from VALID until the next read's fourth cycle |
| BUSY | out | high in reset, for 128 warm-up cycles after reset, and during a read |
| VALID | out | rises when DOUT holds the word read; falls when the next read starts or in reset |
| VDD, VSS | supply | 1.62-1.98 V |
| VPP | supply | 3.3 V in read (the blocking gates sit at VPP/2) |

A read gives its word 8 cycles (80 ns) after the edge that samples RD, when VALID rises; BUSY
stays high for 10 cycles, so the next RD is taken 10 cycles after the last at the earliest
(10 MHz), as every bench reads. The word line rises one cycle after RD is sampled and DOUT is settled about
31 ns later (30.4-30.9 ns over the corners, extracted slice, the run under Results). After reset the macro holds BUSY for 128 cycles while its always-on reference
settles.

## Design choices

Each has its cause in doc/design-notes.md.
- Sense amplifier: the input nfets are cascodes (gate ISO) that hold both clamps in saturation
  while the latch nodes integrate for one cycle; SAE, one cycle after release, cuts them and fires
  a separate latch (N1, N5). Verify capacitors (MIM, pfet-switched) keep the verify swing like the
  normal one (N3, N6). An SR keeper holds the mirror saturated through the latch phase (N8).
- The read decision against the latch's offset is not yet where it must be: bench decision finds
  the normal range's "0" decision of a column at the specification's 0.5 x limit near 2 sigma of
  the latch's offset at fs, 125 C, res high (row decision_margin, signoff/otp_decision.toml, in
  signoff/pending). Where the drawn latch loses its signal and where its mean offset comes from
  is found (N66, N67); three attempts reached 6.2 sigma at the worst corner but cost locked rows
  elsewhere and were reverted (N68, N69).
- The output latch's input nfets sit with their sources at VSS under a drain-side LAT switch, so
  the gate load that they put on the latch nodes does not depend on the data stored: the
  decision is free of the previous read's data (N29, design review R13).
- Read sequence: PRE_N rises at E2, SAE at E3 and LAT at E4: the output latch opens once the
  latch has resolved (N2). LAT falls at E6, one cycle before WLEN, SAE and PRE_N are released at
  E7 (R1).
- otp_clamp has two more ports, PARK and VBLD, for the bit-line bleed that parks BL between reads
  (the second review's case 2); the sequencer has a PARK output that falls with the word line.
  The bleeds' gates sit on VBLD, a line of their own fed from VREFN through 186 kOhm in the
  reference, so that the charge their channels take as PARK falls stays off VREFN (N61).
- VCLAMP is driven from about 21 kOhm (a quarter-length resistor string, four diode twins of the
  clamp, 3.2 pF): at 84 kOhm a word's strong cells pulled it down 9 mV through their clamps and
  moved a victim's verify trip in the core by more than 2 % (N62). Bench core_verify reads victims
  at 0.98 and 1.02 times the column bench's trip in the whole core, in three histories (R20, R21).
- The verify mirror units are steered to a dump clamp in the normal range instead of being cut
  (N7), and the refgen's fold carries four times I_ref into a 64-unit diode (four replica paths,
  1:1), so that VREFN settles within the warm-up from power-up (N26, N72).
- The reference has four replica paths, each of the column's own unit devices into its own R_ref,
  summed in the fold: one path's mismatch counts a quarter, which narrows the verify trip's spread
  to near the slice's own (N72).
- The drawn slice is mirror-symmetric about its centre line, so that the two sides of the sense
  amplifier carry equal wire capacitance (within 0.015 fF, N34); R_ref (85.5 um) is centred for the
  extracted slice between the verify window's two ends on 120 draws at ss and sf that no row takes
  (bench trip_ends, --seed 3), and row verify_trip_ends holds both ends over 120 others (N64, N72).
- The kit buffers that stand for the sequencer's output drivers sit in the sequencer's wrapper
  (spice/otp_seq_cosim.spice), at the boundary between the logic and the core.
- The hand-written levels name their supply ports VDDM and VPPM, and the benches' supply nodes are
  vddm and vppm (N4).
- The sequencer's reset is released through a two-flop synchroniser; WARMUP counts its two edges,
  so the first read after reset is taken at the same edge as before (N41, review R19).
- The real-number model (rtl/otp_model.sv) reads like its equations: the cell current from V_BL's
  law, R_on and the cell, settling after the word line; k * I_ref from the replica; the latch
  nodes' differential over the release; the latch's exponential resolve; DOUT through the output
  latch, X where the latch has not resolved when LAT falls. Bench model fits its parameters at
  each corner from DC points and reads at other resistances than those it is compared on, and
  places its fit reads at ratios to the DC trips, so that a wrong reference is measured, not a
  crash (N42-N47).
- The whole-macro pattern benches keep the d_cosim sequencer; the supply bench runs the routed
  netlist, which quadruples its cost (N48).

## The drawn slice

`layout/otp_slice.tcl` draws otp_slice in Magic (`make layout`, build/gds/otp_slice.gds), with
the kit's devices from Magic's own generators and every wire painted by the script: 16 cells on
one bit line at a 1.5 um pitch, the clamp with its column select and bleed, and the sense
amplifier with its dummy clamp and the column's 16 mirror units in one row, dummy units at both
ends. The matched pairs (clamp and dummy clamp, MNA/MNB, MP1/MP2) sit between dummies. The slice
is 20.00 x 71.41 um (1428.2 um2, signoff's otp_slice.area_um2); slices abut at a 20 um column
pitch, the word lines and the shared lines running from edge to edge. `signoff run
signoff/otp_slice.toml` checks DRC (KLayout and Magic), LVS against spice/otp_slice.spice, the
capacitance-only extraction and the slice's own row, slice_access, on the extracted slice alone
(refgen and btdiv as its schematic biases).

![otp_slice](doc/otp_slice_layout.png)

doc/otp_slice_layout.png is made by tools/layout_png.py from the built GDS (`make layout-png`).

## Results

The rows below are signoff's own tables (build/signoff/otptrim/spec/table.md and
build/signoff/otp_decision/spec/table.md, copied unchanged) from `.ci/run` in a clean clone of
commit 2fe3b2f on this machine (all 8 cores), with an empty HOME and the locked files beside it,
on 2026-12-22: exit 0 in 2419 s. doc/datasheet.md's table is generated from the same run (`make
datasheet`). Every transistor figure is from the drawn slice as extracted (capacitance only) in
every column, with the decoder, the reference, the divider and the kit buffers as schematics:
signoff prints "met on the schematic" because those blocks have no layout. "Worst" is the worst
over the corners and, where a row has samples, the 3-sigma bound of its fixed-seed mismatch
samples (30, or 120 for verify_trip_ends). The sequencer's rows sit at one corner (no_corners):
seq_bench and seq_reset are logic simulations, and seq_flow times its own slow and fast library
corners. verify_trip_stretch is a stretch row and gates nothing (out of reach by the analysis of
review finding R10). After the locked rows come the project's own. The same run gave `SIGNOFF
PASS` for the drawn slice (signoff/otp_slice.toml: DRC, LVS, extraction, slice_access, the layout
fault caught by lvs), `SIGNOFF OPEN` for otptrim (39 of 40 rows met, its three faults caught,
records/faults.txt; warmup_vbld missed at sf and listed in signoff/pending) and `SIGNOFF OPEN` for
otp_decision (margin_leak_xing met; decision_margin and read_1g_after1_xing missed and listed).
The circuit is that of 6ef97a0 with the reference of N72 (four replica paths, R_ref 85.5 um); the
slice is unchanged. The commits after 2fe3b2f change docs, records, comments and the planted
faults' headers and context; `.ci/run` in a clean clone of 020d358 (the same conditions) exited 0
in 2425 s with the same verdicts, rows and figures, the three faults caught.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| checkerboard, 16 words in each range, whole macro at transistor level, typical corner alone | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| mixed-resistance pattern, 16 words in each range, whole macro, typical corner alone | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| checkerboard read without error in both ranges, whole macro, every corner | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| mixed-resistance pattern read without error in both ranges, whole macro, every corner | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| normal range, word line at 50 % to latched data (DOUT) settled, 500 kOhm cell | at most 60 | 30.947 | ns | ss | 30.435 | 30.947 | met on the schematic |
| stretch: normal access of 35 ns or less | at most 35 | 30.947 | ns | ss | 30.435 | 30.947 | met on the schematic (stretch) |
| normal range: current of a 500 kOhm cell over the reference current at the sense amplifier, with mismatch | at least 2 | 3.2326 | x | fs, 3sigma of 30 samples | 3.2326 | 5.4959 | met on the schematic |
| normal range: column current with a 1 GOhm selected cell and 15 unselected 5 kOhm cells at 125 C, at the decision of a read that follows a 5 kOhm read, over the reference current | at most 0.5 | 0.25603 | x | ss temp=125, 3sigma of 30 samples | 0.13263 | 0.25603 | met on the schematic |
| verify range: cell resistance at which the sense amplifier trips, with mismatch | at least 60, at most 160 | 64.114 | kOhm | ss, 3sigma of 30 samples | 64.114 | 150.25 | met on the schematic |
| stretch: verify trip between 80 and 125 kOhm | at least 80, at most 125 | 150.25 | kOhm | sf, 3sigma of 30 samples | 64.114 | 150.25 | missed on the schematic (stretch) |
| VDD current, back-to-back reads at 10 MHz: the all-5 kOhm and all-1 GOhm words, each in both ranges | at most 400 | 184.33 | uA | tt | 184.33 | 184.33 | met on the schematic |
| real-number model's access time against the transistors', 500 kOhm normal read, each corner | at most 15 | 0.003284 | % | ff | 0.001311 | 0.003284 | met on the schematic |
| self-checking sequencer bench against the model, ranges mixed with reset | at most 0 | 0 | checks | tt | 0 | 0 | met |
| outputs unknown after reset, Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| routed sequencer, 100 MHz, setup slack at the slow corner | at least 0 | 3.617 | ns | tt | 3.617 | 3.617 | met |
| routed sequencer, hold slack at the slow corner | at least 0 | 0.497 | ns | tt | 0.497 | 0.497 | met |
| routed sequencer, setup slack at the fast corner | at least 0 | 4.754 | ns | tt | 4.754 | 4.754 | met |
| routed sequencer, hold slack at the fast corner | at least 0 | 0.145 | ns | tt | 0.145 | 0.145 | met |
| routed sequencer: detailed-route DRC violations | at most 0 | 0 | violations | tt | 0 | 0 | met |
| normal range: the margin of a 500 kOhm read taken straight out of a long idle (bit line parked by its bleed), with mismatch | at least 2 | 3.1994 | x | ss, 3sigma of 30 samples | 3.1994 | 5.384 | met on the schematic |
| verify range: the trip resistance when the column's previous read was a 1 GOhm "0" (verify_trip takes it after a 5 kOhm "1"), with mismatch | at least 60, at most 160 | 64.153 | kOhm | ss, 3sigma of 30 samples | 64.153 | 150.5 | met on the schematic |
| verify range: the trip resistance after a 5 kOhm "1" read, the column's other cells at 5 kOhm, over 120 mismatch samples other than those that R_ref was centred on (bench trip_ends) | at least 60, at most 160 | 62.148 | kOhm | ss, 3sigma of 120 samples | 62.148 | 155.82 | met on the schematic |
| normal range: DOUT of a 500 kOhm read whose output latch held a "0", straight out of a long idle, every mismatch sample (reads 1) | at least 1 | 1.6198 | V | ss sample 25 | 1.6198 | 1.98 | met on the schematic |
| normal range: DOUT of a 1 GOhm read that follows a 5 kOhm "1" read, 15 unselected 5 kOhm cells, 125 C, every mismatch sample (reads 0) | at most 0.5 | 0.0004472 | V | ff temp=125 sample 20 | -5.075e-05 | 0.0004472 | met on the schematic |
| verify range, nominal: a 60 kOhm cell (the lowest verify trip allowed) reads 1 (DOUT) | at least 1 | 1.6201 | V | ss | 1.6201 | 1.9801 | met on the schematic |
| verify range, nominal: a 160 kOhm cell (the highest verify trip allowed) reads 0 (DOUT) | at most 0.5 | 0.00028565 | V | ff | 4.162e-05 | 0.00028565 | met on the schematic |
| the sequencer's warm-up outlasts the settling of VREFN from power-up, judged in current: the mirror unit's drain current within 1 % of its value at the first read (supply ramp from 0 V, reset released once the supplies are in range) | at least 0 | 76.284 | ns | sf | 76.284 | 181.27 | met on the schematic |
| the sequencer's warm-up outlasts the settling of VCLAMP from power-up, judged in current: the refgen replica's read current (I_ref, which VCLAMP and VBT set together; the same figure as warmup_vbt) within 1 % of its value at the first read (supply ramp from 0 V, reset released once the supplies are in range) | at least 0 | 481.06 | ns | sf | 481.06 | 758.56 | met on the schematic |
| the sequencer's warm-up outlasts the settling of VBT from power-up, judged in current: the refgen replica's read current (I_ref, which VCLAMP and VBT set together; the same figure as warmup_vclamp) within 1 % of its value at the first read (supply ramp from 0 V, reset released once the supplies are in range) | at least 0 | 481.06 | ns | sf | 481.06 | 758.56 | met on the schematic |
| the sequencer's warm-up outlasts the settling of VBLD from power-up, judged in current: a bleed stack's drain current (MB1-MB3's devices, gate on VBLD, drain at a parked bit line's level) within 1 % of its value at the first read (supply ramp from 0 V, reset released once the supplies are in range) | at least 0 | -2.506 | ns | sf | -2.506 | 9.94 | missed on the schematic |
| word line 10-90 % rise, slowest of the four selected rows, 16 cells and wire, nominal | at most 1 | 0.41417 | ns | ss | 0.24552 | 0.41417 | met on the schematic |
| word line 90-10 % fall, slowest of the four selected rows, nominal | at most 1 | 0.2374 | ns | sf | 0.16066 | 0.2374 | met on the schematic |
| WLEN at 50 % to the word line at 50 %, slower edge of the four reads: within one state of the read sequence, nominal | at most 10 | 0.37721 | ns | ss | 0.20334 | 0.37721 | met on the schematic |
| lowest peak of a selected word line while WLEN is high, nominal | at least 90 | 100 | % | tt | 100 | 100 | met on the schematic |
| highest level of any word line while it is not selected (12 rows never selected, the four others outside their reads), nominal | at most 10 | 0.18084 | % | ff | 0.051082 | 0.18084 | met on the schematic |
| decoder supply current with WLEN low and the address static, typical corner | at most 100 | 13.255 | nA | tt | 13.255 | 13.255 | met on the schematic |
| real-number model's decision time (SAE at 50 % to the latch nodes' differential at half VDD) against the transistors', 500 kOhm normal read, nominal | at most 15 | 5.537 | % | fs | 0.589 | 5.537 | met on the schematic |
| real-number model's decision time against the transistors', 1 GOhm normal read, nominal | at most 15 | 0.4244 | % | ss | 0.01266 | 0.4244 | met on the schematic |
| real-number model's normal-range trip resistance against the transistors' (after a 1 GOhm read), nominal | at most 15 | 8.013 | % | sf | 3.291 | 8.013 | met on the schematic |
| real-number model's verify-range trip resistance against the transistors' (after a 5 kOhm read), nominal | at most 15 | 5.106 | % | ss | 3.5 | 5.106 | met on the schematic |
| real-number model's verify trip resistance, parameters from the block simulations at the corner, nominal, within the specification's verify window | at least 60, at most 160 | 75.39 | kOhm | fs | 75.39 | 112.97 | met on the schematic |
| verify range, nominal: in the whole core, victims at 0.98 and 1.02 times the column bench's trip read 1 and 0 in each history (first read after 1 us of idle; beside 15 cells of 5 kOhm; after a word of 16 cells of 5 kOhm): the core's trip within 2 % of the column's | at most 0 | 0 | reads | tt | 0 | 0 | met on the schematic |

signoff/otp_decision.toml (the read decision, bench decision at fs, 125 C, res and cap high, at
1.98 and 1.62 V, and at sf and ss; the crossing cases, bench leak, at the two fs corners):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| normal range, extracted slice, two runs of 16 mismatch draws (32): the latch nodes' differential at SAE for a column at 0.5 x (reads 0) and 2 x (reads 1) the reference current, beyond the latch's offset, in sigma of the offset (its mean counted on its own side) | at least 6 |  | sigma |  |  |  | not measured |
| normal range: DOUT of a 1 GOhm read that follows a 5 kOhm "1" read, 15 unselected 5 kOhm cells, fs at 125 C with res and cap high, every mismatch sample (reads 0) | at most 0.5 | 1.62 | V | fs_hot_lowv_rhi sample 5 | 0.00013533 | 1.62 | missed on the schematic |
| normal range: column current with a 1 GOhm selected cell and 15 unselected 5 kOhm cells, at the decision of a read that follows a 5 kOhm read, over the reference current, fs at 125 C with res and cap high, with mismatch | at most 0.5 | 0.31173 | x | fs_hot_lowv_rhi, 3sigma of 30 samples | 0.1807 | 0.31173 | met on the schematic |

The decision row has no figure because two of its runs refused: at fs, 1.62 V, 125 C, slice 12 of
the first run and slice 11 of the second read a 1 GOhm cell as 1 (the offset lies below every
read). The other runs printed (margin in sigma, offset mean and sigma, D at x = 0.5, from each
run's command.log): fs 1.98 V 1.55 and 1.51 (-15.3 and -9.5, 7.0 and 12.1, -26.1 and -27.7 mV);
sf 5.08 and 3.58 (-14.0 and -7.0, 5.9 and 10.8, -44.1 and -45.9 mV); ss 6.61 and 4.70 (-17.1 and
-9.0, 5.8 and 10.4, -55.5 and -57.8 mV). The reference's new devices move every slice's draw, so
these are other draws than the run of 6ef97a0's (fs 1.98 V 2.08 and 1.85 there); with the same
draws on the reference before and after its change, fs 1.98 V gave 1.71 and 1.54 before and 1.55
and 1.51 after, and at 1.62 V both refused on both (design note N72). The decision is weakest at
fs and 125 C, at the low supply: `make decision-sweep` over fifteen corners on the circuit of
6ef97a0 (doc/decision-sweep.md) found no worse corner (fs, 125 C, 1.62 V, res low 1.75-1.84
sigma; ff, 125 C, 1.62 V 2.59-2.71; every other corner 3.5-5.9).

Beyond the rows, from the same run (2fe3b2f) and the records named:
- Access of a 1 GOhm "0" read 31.1-32.5 ns (t_access0_ns); decision from SAE 0.25-0.56 ns at
  500 kOhm and 0.37-0.77 ns at 1 GOhm (bench model, transistors, column).
- The normal trip, nominal, after a 1 GOhm read: 1.91-2.64 MOhm (bench model, transistors).
- The real-number model against the transistors at every corner: access within 0.004 %, decision
  within 5.6 %, trips within 8.1 % (the model's normal trip reads 3-8 % high: the bit line's
  settling is modelled by one time constant). model_access compares the access that the clock
  sets (DOUT follows the output latch, which opens at E4 for every cell: the model's access is
  30.6 ns for every cell from 5 kOhm to 2 MOhm), so it shows the timing, not the currents; the
  model's accuracy on the currents is carried by the decision times and the trips. Its access
  and decision time against cell resistance at the five corners: records/model_sweep.csv,
  doc/model_access.png (`make model-sweep`, commit 4ecaca1, 2026-12-21, before the reference's
  changes of N61-N64).
- The verify trip's 3-sigma spread over 120 draws of bench trip_ends (row verify_trip_ends,
  draws other than those R_ref was centred on): 62.15 kOhm (ss, mean 82.15, sigma 8.1 %) to
  155.82 kOhm (sf, mean 120.10, sigma 9.9 %), 3.32 and 3.35 sigma inside the limits; over bench
  trip's 30 samples 64.11 to 150.25 kOhm, both histories alike within 0.3 kOhm. R_ref 85.5 um, in
  four replica paths (N64, N72; doc/datasheet.md, section 5).
- The verify trip in the core (bench core_verify, nominal): the column's trip 78.0 (fs) to
  118.5 kOhm (sf); every victim at 0.98 and 1.02 times it read as it must at every corner, in
  each history; the estimated shift of the core's trip from the column's -0.07 to +0.82 % (the
  largest after a word of 5 kOhm, at tt). VREFN fell 0.24-0.28 mV from E0 to SAE in the first read
  after an idle and 0.64-0.70 mV beside 15 cells of 5 kOhm; VCLAMP 0.28-0.42 mV and 2.56-2.88 mV.
- The read current 184.3 uA at tt: the macro with the d_cosim sequencer 104.7 uA and the routed
  sequencer alone 79.6 uA under the same stimulus (N58); the worst read, a verify read of the
  all-5 kOhm word, 228.9 uA over its 10 cycles; idle with the clock running 119.2 uA; I(VPP) in
  read 7.0 uA. The reference's stiffer VCLAMP adds about 7 uA (N62) and its four replica paths
  5.6 uA against one (N72; 99.1 uA for the macro in the run of 6ef97a0); the routed logic drew
  61.4 uA before the read spacing change (N55) and 79.6 uA after it, on the flow's netlist at
  NUM_CORES=8 (the cause within the logic is not analysed).
- The warm-up slack judged in current (N56): 76.3 ns over VREFN at sf, the least, and 481 ns
  over VCLAMP and VBT; VBLD's -2.5 ns at sf to +9.9 ns at fs (missed at sf, N70; the run of 6ef97a0,
  before the reference's four replica paths, gave -3.5 to +5.5 ns, missed at four corners; why
  VBLD now settles sooner was not analysed, N72); 128 cycles kept.
- The sequencer after routing: setup slack 3.62 ns (slow) and 4.75 ns (fast), hold slack 0.50 ns
  and 0.15 ns, 0 route violations; 131 logic cells on a 60.46 x 60.46 um die after the read
  spacing change (N55).
- The trip after each history and range, nominal: doc/trip-history.md (`make trip-history`):
  the verify trip within 1 % after a "1" and after a "0", with and without a range change; the
  normal trip 1.90-2.69 MOhm, up to 8 % lower after a "0" than after a "1" (sf, N40).
- The crossings of the ranges that the five corners do not take: doc/crossings.md (`make
  crossings`, signoff's own verdicts from records/crossings.toml, which adds nine corners to the
  project's configuration; run without bench trip on commit c311c6e, before the reference's
  changes of N61-N64): 13 of 14 rows met; read_1g_after1 missed at fs_rhi, one sample of 30
  (N53). The corners of that miss (fs at 125 C, res and cap high) are rows of
  signoff/otp_decision.toml now (read_1g_after1_xing, missed; margin_leak_xing). The record is
  not rerun on this circuit (signoff/pending, crossings_record_age).
- The drawn slice's matched nets: A/B 5.485/5.471 fF of wire, KA/KB 5.032/5.028, SN/SR
  1.881/1.868, X/MX, Y1/Y2 and N1/N2 within 0.015 fF (`make slice-pairs`).
- The latch nodes' capacitance, as the model's fit takes it (charge over the release against the
  differential at SAE, tests/cases/model_tt.params at tt): 11.1 fF for a "1" and 13.3 fF for a
  "0", over the architecture's budget of 8 fF (not a specification row). The decision still
  comes 0.25-0.77 ns after SAE at every corner, well before LAT opens 10 ns later.

## Tools

The project needs:
- **signoff** (on this kind of machine's PATH): the project's sign-off command. It runs the
  project's benches at the five corners of `signoff/otptrim.limits.toml`, with fixed-seed
  mismatch where a row asks for it, and holds each figure to the specification; for the drawn
  slice (`signoff/otp_slice.toml`) it also runs DRC, LVS and the extraction that the benches
  simulate. Its last line is its verdict, and **only SIGNOFF PASS is signed off**; SIGNOFF OPEN
  means that everything that failed stands in `signoff/pending`.
- ngspice 45 with XSPICE and d_cosim (Icarus route), Icarus Verilog 13, xschem, Magic, Yosys
  (read_slang built in), OpenROAD with the OpenROAD-flow-scripts under `$FLOW_HOME` (sky130hd),
  KLayout, Tcl 8.6, GNU make, and the sky130A kit under `$PDK_ROOT`; KLayout's Python module for
  the layout PNGs and gnuplot for the records' plots (neither in CI).

## Building and testing

- `make build`: netlists from the xschem schematics (build/netlist), the drawn slice
  (build/gds/otp_slice.gds), the sequencer for d_cosim (build/rtl), the sequencer through the
  stock flow and its routed netlist (build/flow, build/netlist/otp_seq_routed.spice), the bench
  cases (build/cases).
- `make`: build, then the main job: both patterns read by the whole macro at 27 C, each word
  printed against the expected one.
- `make test`: what CI runs (`.ci/run` calls it): build, the project's own tests, `signoff run`
  on every configuration in `signoff/` (signoff/otp_slice.toml first; then signoff/otptrim.toml on
  all cores but one, with signoff/otp_decision.toml beside it on that one), then
  `signoff/pending`.
- `make unit-test`: the project's own tests only (trip search, pattern and read checker, access
  extraction, device finder, net capacitance, crossings reader, the model's fit and measures and
  the model itself, the flow's report reader and netlist converter, the sequencer's directed test,
  co-simulation and bench tests, the datasheet generator, the core bench's measurement, the
  decision bench's measurement and the bench run whole on a stand-in for ngspice).
- Records, not part of CI, each writing its table to doc/: `make crossings` (doc/crossings.md,
  signoff's verdicts on the column's, the core's and the decoder's benches at the crossings of the
  ranges, records/crossings.toml),
  `make trip-history` (doc/trip-history.md, the trip after each history and range),
  `make probe-compare` (the margin and leak figures against the former @m probes, schematic),
  `make slice-pairs` (the drawn slice's matched nets' wire capacitance), `make layout-png`,
  `make model-params` (tests/cases/model_tt.params, the model's typical parameters that seq_bench
  uses), `make model-sweep` (records/model_sweep.csv, doc/model_access.png: the model's access and
  decision time against cell resistance at the five corners, with the transistors' reads at tt),
  `make decision-sweep` (doc/decision-sweep.md: the decision's margin at fifteen corners of the
  ranges, records/decision_sweep.toml; run on commit 03e0f38, the circuit of 6ef97a0: the worst
  is fs at 125 C and 1.62 V, a corner of row decision_margin, then fs at 125 C with res low, fs at
  1.98 V and ff at 125 C, 1.62 V; 3.5 to 5.9 sigma elsewhere),
  `make flow-png`, `make test-seq-routed` (the co-simulation smoke test's schedule on the routed
  netlist), `make datasheet DS_RUN=...` (doc/datasheet.md's table and its plots from a signoff
  run).

Usage and formats of the project's measurements are in doc/tools.md; the sequencer's timing in
doc/sequencer.md.

## Layout of the repository

| folder | what |
|---|---|
| xschem/ | the six leaf cells, drawn in xschem, with the reason for each size beside the device |
| spice/ | the levels above, hand-written: otp_slice (a column, the drawn block's schematic), otp_core, otptrim; the sequencer's d_cosim wrapper |
| layout/ | the Magic script that draws otp_slice |
| rtl/ | the read sequencer (SystemVerilog), its d_cosim wrapper, the real-number model of the core |
| flow/ | the sequencer's stock-flow configuration (ORFS config, SDC, timing and netlist scripts) |
| benches/ | the ngspice decks and the command benches (trip, probed, model, core_verify, decision, supply, seq_flow; the sequencer's Icarus benches) |
| records/ | the corners and bench bodies of the records (crossings, trip history, decision sweep) |
| tools/ | the project's measurements: trip search, pattern and read checker, access extraction, device finder, net capacitance, crossings, the model's fit and measures, the flow's report reader and netlist converter, datasheet generator, layout PNG, plot scripts |
| tests/ | their tests, the patterns and read schedules (tests/cases), the planted faults (tests/faults) |
| signoff/ | the sign-off configurations (otptrim, the drawn slice otp_slice, the read decision otp_decision), the locked limits (unchanged copies) and the pending list |
| doc/ | the datasheet, design notes (each failure met, its cause and fix), the review table, tools and sequencer notes, the records, the PNG plots |

## CI cost

`.ci/run` was measured in a clean clone of commit 2fe3b2f with an empty HOME and the locked limits
it compares beside it, on this machine (all 8 cores) on 2026-12-22: 2419 s (40.3 minutes), exit
0; SIGNOFF PASS for otp_slice and SIGNOFF OPEN for otptrim and otp_decision, every failure listed
in signoff/pending. The project's tests, the build (the flow included) and signoff/otp_slice.toml
took about 1.7 minutes; then signoff/otptrim.toml ran on 7 cores (its rows 1899 s, its faults
138 s) beside signoff/otp_decision.toml on one core (its rows 2317 s, the last to end). The run
of 6ef97a0 took 3236 s on the same machine; ngspice's speed differs from run to run (read_checker
56.3 core-minutes here against 77.5 there, trip 31.4 against 35.8), so two runs' costs compare
only bench by bench within one run.

signoff starts a configuration's runs in the order of its rows, the locked file's rows first,
each row's corners and samples in turn, on as many workers as it is given; a run that several
rows share starts once, where the first of them needs it.

Each bench's cost in the run: the sum of its runs' wall times from the run folders' file times,
leaving out the files that signoff writes before a run starts (one ngspice run a core, so about
its CPU time; bench supply: its two runs' own times from its log); two-core minutes are half of
it.

| bench | runs | core-minutes | two-core minutes |
|---|---|---|---|
| read_mixed | 5 | 83.4 | 41.7 |
| read_checker | 5 | 56.3 | 28.2 |
| trip_ends (new, row verify_trip_ends: 120 samples at ss and sf, one history; priced before adoption at 51.7 CPU-minutes of signoff sim for the 240 runs on 8 cores, N72) | 240 | 44.1 | 22.1 |
| decision (signoff/otp_decision.toml: two runs of 16 slices at four corners) | 8 | 36.3 | 18.2 |
| trip | 150 | 31.4 | 15.7 |
| core_verify | 5 | 11.2 | 5.6 |
| supply (two runs side by side: 290.5 s and 353.7 s) | 1 | 10.7 | 5.4 |
| leak (otptrim) | 150 | 5.0 | 2.5 |
| margin | 150 | 4.9 | 2.5 |
| model | 5 | 4.8 | 2.4 |
| leak (otp_decision: the crossing rows, 30 samples at two corners) | 60 | 2.2 | 1.1 |
| access | 5 | 2.1 | 1.1 |
| seq_flow | 1 | 1.8 | 0.9 |
| seq_bench, seq_reset | 2 | 0.8 | 0.4 |
| wldec, wldec_idle | 6 | 0.4 | 0.2 |
| verify_reads | 5 | 0.1 | 0.1 |
| all benches | 798 | 295.6 | 147.8 |
| faults: fold (model, 5 corners), logic (seq_bench), reference length (verify_reads, 5 corners) | 11 | at most 16 (138 s on 7 cores) | at most 8 |

The whole-macro benches dominate: one read of 4.7 us from power-up costs 11-21 core-minutes on
the extracted slices in this run (15-23 in that of 6ef97a0), against 764 s on the schematic (N38). Lumping the extraction's coupling
capacitors to ground does not pay (N51).

Budget on two cores (minutes) against 90, by this run's costs, with the cut made or named for each:

| item | now | cut made or named |
|---|---|---|
| read_checker, read_mixed (10 runs) | 69.9 | made: trtol back to 7 under XSPICE, edges centred, no bypass (N38). Named: a start-up path for VREFN, VCLAMP, VBT and VBLD so that the 128-cycle warm-up can shrink (VREFN's slack is 76 ns at sf, and VBLD already needs more, N70) |
| decision (8 runs) | 18.2 | made: 16 slices a run, bisection in 10 transients of 160 ns. Named: five halvings instead of six (the offset's resolution about a third of its sigma) |
| trip (150 samples, two histories each), trip_ends (240 samples, one history) | 37.8 | made: alter, false position, histories warm-started (N32, N33); trip_ends takes one history and a 40-250 kOhm bracket (9.2 middle steps a run in this run, 10.8 without the bracket, N72) |
| core_verify, supply, margin, leak, model, access, verify_reads, wldec, sequencer benches | 22.2 | made: the routed logic beside the d_cosim macro (N58), .spiceinit and a 1 ns step ceiling (N39), forced time points in bench model (N42), the decoder bench at a ninth of its cost (N52) |
| tests, build and flow, DRC, LVS, extraction, faults | about 10 | the flow runs twice (build and seq_flow), about 2.5 minutes each |
| total | about 158 by this run's costs (about 202 by the run of 6ef97a0's, with trip_ends added at bench trip's ratio between the runs) | against 90, and CI's 120: not met (signoff/pending, ci_two_cores) |
