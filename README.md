# Otptrim

Otptrim is a 256-bit antifuse one-time-programmable memory macro on SKY130 (sky130A), 16 words
of 16 bits, that holds the trim and calibration codes of an automotive sensor interface. A word
reads in one access of about 31 ns (word line to latched data), from -40 to 125 C on a
1.62-1.98 V supply, in a normal range or a tighter program-verify range selected by a pin. The
cell is the three-transistor gate-oxide antifuse (antifuse, thick-oxide blocking transistor,
access transistor); the sense path is ratiometric, so that the trip resistance tracks the bit
line's clamp voltage and, in the verify range, neither the supply nor the cell's on-resistance
moves it.

Built: every analog block as transistors, the read sequencer that runs them, and the column
slice drawn in Magic, which every bench simulates as extracted from its layout. The real-number
model, the sequencer's flow and its self-checking bench are not built yet; what is not built or
not met is listed in `signoff/pending`.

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
                                   ▲ VCLAMP                                      │
 [otp_refgen]: VCLAMP = V_R + V_GS(clamp twin);                                   ▼
   replica clamp + CSEL + AT + BT ─► R_ref;           [otp_sa: cascodes, integrate one cycle,
   pfet fold 1:4 ─► 64-unit nfet diode ─► VREFN ──────►  latch at SAE, dummy clamp + k*I_ref
                                                         mirror (RSEL), LAT output latch] ─► DOUT[c]
```

Reading principle: the bit line is held at V_BL = 0.2-0.35 V by an nfet source follower, so a
cell draws V_BL / (R_ox + R_on). The replica of that path drives a poly reference resistor,
I_ref = V_BLr / (R_ref + R_on), and each sense amplifier compares the cell current with
k * I_ref: k = 1/16 in the normal range (trip near 2 MOhm), k = 1 in verify (trip = R_ref,
about 100 kOhm). The sense amplifier integrates the two currents on its two nodes for one cycle
through cascodes that hold the clamps in saturation, then a latch resolves the difference.

## Pins and use

| pin | dir | meaning |
|---|---|---|
| CLK | in | 100 MHz clock |
| RST_N | in | asynchronous reset, active low; keep low until VDD and VPP are both in range |
| RD | in | read request, sampled on a rising edge while BUSY is low |
| VERIFY | in | 0: normal range, 1: program-verify range (sampled with RD) |
| A[3:0] | in | word address (sampled with RD) |
| DOUT[15:0] | out | the word, held from VALID until the next read's fourth cycle |
| BUSY | out | high in reset, for 128 warm-up cycles after reset, and during a read |
| VALID | out | rises when DOUT holds the word read; falls when the next read starts or in reset |
| VDD, VSS | supply | 1.62-1.98 V |
| VPP | supply | 3.3 V in read (the blocking gates sit at VPP/2) |

A read takes 8 cycles (80 ns) from the edge that samples RD; reads can follow each other every
10 cycles (10 MHz). The word line rises one cycle after RD is sampled and DOUT is settled about
31 ns later. After reset the macro holds BUSY for 128 cycles while its always-on reference
settles.

## Design choices

Each has its cause in doc/design-notes.md.
- Sense amplifier: the input nfets are cascodes (gate ISO) that hold both clamps in saturation
  while the latch nodes integrate for one cycle; SAE, one cycle after release, cuts them and fires
  a separate latch (N1, N5). Verify capacitors (MIM, pfet-switched) keep the verify swing like the
  normal one (N3, N6). An SR keeper holds the mirror saturated through the latch phase (N8).
- The output latch's input nfets sit with their sources at VSS under a drain-side LAT switch, so
  the gate load that they put on the latch nodes does not depend on the data stored: the
  decision is free of the previous read's data (N29, design review R13).
- Read sequence: PRE_N rises at E2, SAE at E3 and LAT at E4: the output latch opens once the
  latch has resolved (N2). LAT falls at E6, one cycle before WLEN, SAE and PRE_N are released at
  E7 (R1).
- otp_clamp has two more ports, PARK and VREFN, for the bit-line bleed that parks BL between reads
  (the second review's case 2); the sequencer has a PARK output that falls with the word line.
- The verify mirror units are steered to a dump clamp in the normal range instead of being cut
  (N7), and the refgen's fold is 1:4 into a 64-unit diode, so that VREFN settles within the
  warm-up from power-up (N26).
- The drawn slice is mirror-symmetric about its centre line, so that the two sides of the sense
  amplifier carry equal wire capacitance (within 0.015 fF, N34); R_ref is centred for the
  extracted slice (N30).
- The kit buffers that stand for the sequencer's output drivers sit in the sequencer's wrapper
  (spice/otp_seq_cosim.spice), at the boundary between the logic and the core.
- The hand-written levels name their supply ports VDDM and VPPM, and the benches' supply nodes are
  vddm and vppm (N4).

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

The rows below are signoff's own table (build/signoff/otptrim/spec/table.md, copied here
unchanged) from `.ci/run` in a clean clone of commit 9295239, on this machine (8 cores),
2026-12-20; later commits change documents, comments in the schematics and the planted fault's
patch context only (the netlists built from the schematics are identical). "Worst" is the worst over the five corners and,
where a row has samples, the 3-sigma bound of 30 fixed-seed mismatch samples. Every figure is
from the schematic: no block is drawn yet. The rows "not measured" are the parts not built yet,
each listed in `signoff/pending`; verify_trip_stretch is a stretch row and gates nothing (out of
reach by the analysis of review finding R10). The last four rows are the project's own (the
plan's second review, doc/design_review.rst).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| checkerboard, 16 words in each range, whole macro at transistor level, typical corner alone | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| mixed-resistance pattern, 16 words in each range, whole macro, typical corner alone | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| checkerboard read without error in both ranges, whole macro, every corner | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| mixed-resistance pattern read without error in both ranges, whole macro, every corner | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| normal range, word line at 50 % to latched data (DOUT) settled, 500 kOhm cell | at most 60 | 30.643 | ns | ss | 30.324 | 30.643 | met on the schematic |
| stretch: normal access of 35 ns or less | at most 35 | 30.643 | ns | ss | 30.324 | 30.643 | met on the schematic (stretch) |
| normal range: current of a 500 kOhm cell over the reference current at the sense amplifier, with mismatch | at least 2 | 3.3871 | x | fs, 3sigma of 30 samples | 3.3871 | 6.2885 | met on the schematic |
| normal range: column current with a 1 GOhm selected cell and 15 unselected 5 kOhm cells at 125 C, at the decision of a read that follows a 5 kOhm read, over the reference current | at most 0.5 | 0.24473 | x | ss temp=125, 3sigma of 30 samples | 0.11159 | 0.24473 | met on the schematic |
| verify range: cell resistance at which the sense amplifier trips, with mismatch | at least 60, at most 160 | 66.39 | kOhm | ss, 3sigma of 30 samples | 66.39 | 144.81 | met on the schematic |
| stretch: verify trip between 80 and 125 kOhm | at least 80, at most 125 | 144.81 | kOhm | sf, 3sigma of 30 samples | 66.39 | 144.81 | missed on the schematic (stretch) |
| VDD current, back-to-back reads at 10 MHz: the all-5 kOhm and all-1 GOhm words, each in both ranges | at most 400 | 70.477 | uA | tt | 70.477 | 70.477 | met on the schematic |
| real-number model's access time against the transistors', 500 kOhm normal read, each corner | at most 15 |  | % |  |  |  | not measured |
| self-checking sequencer bench against the model, ranges mixed with reset | at most 0 |  | checks |  |  |  | not measured |
| outputs unknown after reset, Icarus | at most 0 |  | outputs |  |  |  | not measured |
| routed sequencer, 100 MHz, setup slack at the slow corner | at least 0 |  | ns |  |  |  | not measured |
| routed sequencer, hold slack at the slow corner | at least 0 |  | ns |  |  |  | not measured |
| routed sequencer, setup slack at the fast corner | at least 0 |  | ns |  |  |  | not measured |
| routed sequencer, hold slack at the fast corner | at least 0 |  | ns |  |  |  | not measured |
| routed sequencer: detailed-route DRC violations | at most 0 |  | violations |  |  |  | not measured |
| normal range: the margin of a 500 kOhm read taken straight out of a long idle (bit line parked by its bleed), with mismatch | at least 2 | 3.37 | x | fs, 3sigma of 30 samples | 3.37 | 6.2189 | met on the schematic |
| the sequencer's warm-up outlasts the settling of VREFN from power-up (supply ramp from 0 V, reset released once the supplies are in range) | at least 0 | 138.87 | ns | sf | 138.87 | 509.29 | met on the schematic |
| the sequencer's warm-up outlasts the settling of VCLAMP from power-up (supply ramp from 0 V, reset released once the supplies are in range) | at least 0 | 448.76 | ns | sf | 448.76 | 1005.4 | met on the schematic |
| the sequencer's warm-up outlasts the settling of VBT from power-up (supply ramp from 0 V, reset released once the supplies are in range) | at least 0 | 532.42 | ns | sf | 532.42 | 864.71 | met on the schematic |

Other figures the same run printed (benches margin, leak, supply, read_checker, access; least
and greatest over the corners and samples):

| figure | least | greatest | bench |
|---|---|---|---|
| V_BL at release, 500 kOhm read (budget 0.2-0.35 V) | 0.210 V (ss) | 0.339 V (ff) | margin |
| selected BT's overdrive V_GS - V_T (budget >= 0.25 V, R5) | 0.254 V (fs) | 0.865 V (sf) | margin |
| latch node capacitance, estimated from its fall (budget <= 8 fF) | 2.6 fF | 7.5 fF | margin |
| k_n * I_ref, the normal reference at the SA | 0.077 uA (sf) | 0.155 uA (fs) | margin |
| 1 GOhm read: column current at the decision, 125 C | 14.3 nA | 22.5 nA | leak |
| access to a 1 GOhm "0" (t_access0_ns) | 30.55 ns (ff) | 31.12 ns (ss) | access |
| idle VDD current (reference and 16 columns), tt | 38.6 uA | | supply |
| I(VPP) in read, tt | 7.0 uA | | supply |
| settling from power-up of VREFN / VCLAMP / VBT | 971 / 475 / 616 ns (fs) | 1342 / 1032 / 948 ns (sf) | read_checker |
| BUSY falls (warm-up over) | 1480 ns | 1481 ns | read_checker |

The read current leaves out the sequencer's own logic, which runs by d_cosim and draws nothing in
this view; its drivers (kit buffers) are in the figure.

## Tools

The project needs:
- **signoff** (on this kind of machine's PATH): the project's sign-off command. It runs the
  project's benches at the five corners of `signoff/otptrim.limits.toml`, with fixed-seed
  mismatch where a row asks for it, and holds each figure to the specification; for the drawn
  slice (`signoff/otp_slice.toml`) it also runs DRC, LVS and the extraction that the benches
  simulate. Its last line is its verdict, and **only SIGNOFF PASS is signed off**; SIGNOFF OPEN
  means that everything that failed stands in `signoff/pending`.
- ngspice 45 with XSPICE and d_cosim (Icarus route), Icarus Verilog 13, xschem, Magic, Tcl 8.6,
  GNU make, and the sky130A kit under `$PDK_ROOT`; KLayout's Python module for the layout's PNG.

## Building and testing

- `make build`: netlists from the xschem schematics (build/netlist), the drawn slice
  (build/gds/otp_slice.gds), the sequencer for d_cosim (build/rtl), the bench cases (build/cases).
- `make`: build, then the main job: both patterns read by the whole macro at 27 C, each word
  printed against the expected one.
- `make test`: what CI runs (`.ci/run` calls it): build, the project's own tests, `signoff run`
  on every configuration in `signoff/`, then `signoff/pending`.
- `make unit-test`: the project's own tests only (trip search, pattern and read checker, access
  extraction, device finder, net capacitance, crossings reader, sequencer, decoder).
- Records, not part of CI, each writing its table to doc/: `make crossings` (doc/crossings.md,
  the column's and the decoder's shortest benches at the crossings of the ranges),
  `make trip-history` (doc/trip-history.md, the trip after each history and range),
  `make probe-compare` (the margin and leak figures against the former @m probes, schematic),
  `make slice-pairs` (the drawn slice's matched nets' wire capacitance), `make layout-png`.

Usage and formats of the project's measurements are in doc/tools.md; the sequencer's timing in
doc/sequencer.md.

## Layout of the repository

| folder | what |
|---|---|
| xschem/ | the six leaf cells, drawn in xschem, with the reason for each size beside the device |
| spice/ | the levels above, hand-written: otp_slice (a column, the drawn block's schematic), otp_core, otptrim; the sequencer's d_cosim wrapper |
| layout/ | the Magic script that draws otp_slice |
| rtl/ | the read sequencer (SystemVerilog) and its d_cosim wrapper |
| benches/ | the ngspice decks and the command benches (trip, probed) |
| records/ | the corners and bench bodies of the records (crossings, trip history) |
| tools/ | the project's measurements: trip search, pattern and read checker, access extraction, device finder, net capacitance, crossings, layout PNG |
| tests/ | their tests, the patterns and read schedules (tests/cases), the planted faults (tests/faults) |
| signoff/ | the two sign-off configurations, the locked limits (unchanged copies) and the pending list |
| doc/ | design notes (each failure met, its cause and fix), the review table, tools and sequencer notes, the records, the layout PNG |

CI_COST_SECTION
