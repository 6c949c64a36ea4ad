# Otptrim

Otptrim is a 256-bit antifuse one-time-programmable memory macro on SKY130 (sky130A), 16 words
of 16 bits, that holds the trim and calibration codes of an automotive sensor interface. A word
reads in one access of about 31 ns (word line to latched data), from -40 to 125 C on a
1.62-1.98 V supply, in a normal range or a tighter program-verify range selected by a pin. The
cell is the three-transistor gate-oxide antifuse (antifuse, thick-oxide blocking transistor,
access transistor); the sense path is ratiometric, so that the trip resistance tracks the bit
line's clamp voltage and, in the verify range, neither the supply nor the cell's on-resistance
moves it.

This release is the first whole circuit: every analog block as transistors (schematics), with
the read sequencer that runs them. The drawn slice, the real-number model, the sequencer's
flow and self-checking bench come next; what is not built or not met yet is listed in
`signoff/pending`.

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

## Where the circuit departs from the plan

Each change has its cause in docs/design-notes.md.
- Sense amplifier: the input nfets are cascodes (gate ISO) that hold both clamps in saturation
  while the latch nodes integrate for one cycle; SAE, one cycle after release, cuts them and fires
  a separate latch (N1, N5). Verify capacitors (MIM, pfet-switched) keep the verify swing like the
  normal one (N3, N6). An SR keeper holds the mirror saturated through the latch phase (N8).
- Read sequence: PRE_N rises at E2, SAE at E3 and LAT at E4 (the plan had SAE and LAT at E2): the
  output latch opens once the latch has resolved (N2). LAT still falls at E6, one cycle before
  WLEN, SAE and PRE_N are released at E7 (R1).
- otp_clamp has two more ports, PARK and VREFN, for the bit-line bleed that parks BL between reads
  (the second review's case 2); the sequencer has a PARK output that falls with the word line.
- The verify mirror units are steered to a dump clamp in the normal range instead of being cut
  (N7), and the refgen's fold is 1:4 into a 64-unit diode, so that VREFN settles within the
  warm-up from power-up (N26).
- The kit buffers that stand for the sequencer's output drivers sit in the sequencer's wrapper
  (spice/otp_seq_cosim.spice), at the boundary between the logic and the core.
- The hand-written levels name their supply ports VDDM and VPPM, and the benches' supply nodes are
  vddm and vppm (N4).

## Results

The figures below are the worst over the corners and mismatch samples of the run named; all come
from the schematic (no block is drawn yet). Run: `signoff run signoff/otptrim.toml`, on this
machine, at the commit that holds this README (report in build/signoff/otptrim/report.json).

RESULTS_TABLE

## Tools

The project needs:
- **signoff** (on this kind of machine's PATH): the project's sign-off command. It runs the
  project's benches at the five corners of `signoff/otptrim.limits.toml`, with fixed-seed
  mismatch where a row asks for it, and holds each figure to the specification. Its last line is
  its verdict, and **only SIGNOFF PASS is signed off**; SIGNOFF OPEN means that everything that
  failed stands in `signoff/pending`.
- ngspice 45 with XSPICE and d_cosim (Icarus route), Icarus Verilog 13, xschem, Tcl 8.6, GNU
  make, and the sky130A kit under `$PDK_ROOT`.

## Building and testing

- `make build`: netlists from the xschem schematics (build/netlist), the sequencer for d_cosim
  (build/rtl), the bench cases (build/cases).
- `make`: build, then the main job: both patterns read by the whole macro at 27 C, each word
  printed against the expected one.
- `make test`: what CI runs (`.ci/run` calls it): build, the project's own tests (trip search,
  read checker, access extraction, sequencer, decoder), `signoff run` on every configuration in
  `signoff/`, then `signoff/pending`.
- `make unit-test`: the project's own tests only.

## Layout of the repository

| folder | what |
|---|---|
| xschem/ | the six leaf cells, drawn in xschem, with the reason for each size beside the device |
| spice/ | the levels above, hand-written: otp_slice (a column), otp_core, otptrim; the sequencer's d_cosim wrapper |
| rtl/ | the read sequencer (SystemVerilog) and its d_cosim wrapper |
| benches/ | the ngspice decks and the trip command bench |
| tools/ | the project's measurements: trip search, pattern and read checker, access extraction |
| tests/ | their tests, the patterns and read schedules (tests/cases), the planted faults |
| signoff/ | the sign-off configuration, the locked limits (an unchanged copy) and the pending list |
| docs/ | design notes (each failure met, its cause and fix) and the review table (R1-R12) |
| doc/ | the cases of the plan's second review |

## CI cost

CI_COST_TABLE
