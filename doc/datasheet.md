# Otptrim datasheet

256-bit antifuse one-time-programmable read macro, 16 words x 16 bits, SKY130 (sky130A), for the
trim and calibration codes of a sensor interface. This is a user guide: what the macro does, how
to drive it, and what it was shown to do. Every figure names the run that made it and says
whether it comes from the real-number model, the schematic, or the drawn slice as extracted.

## 1. What it is

- 16 words of 16 bits in three-transistor gate-oxide antifuse cells (antifuse nfet, thick-oxide
  blocking nfet at VPP/2, access nfet). A programmed cell is an oxide of 5 kOhm to 500 kOhm, an
  unprogrammed one about 1 GOhm. This macro reads; programming is not part of it.
- Two read ranges chosen by a pin at each read: **normal** (a cell of 500 kOhm or less reads 1,
  trip near 2 MOhm) and **program-verify** (a cell of 50 kOhm or less reads 1, 200 kOhm or more
  reads 0; trip 60-160 kOhm over corners and mismatch), for the verify step of a programming loop.
- The sense path is ratiometric: a source-follower clamp holds each bit line at V_BL = 0.2-0.35 V,
  four replicas of the cell path each drive a poly reference resistor, and each column's current latch
  compares the cell current with k * I_ref (k = 1/16 normal, 1 verify). The verify trip therefore
  tracks the clamp voltage and is free of the supply.
- A synchronous read sequencer (100 MHz) inside the macro runs the word line, the sense
  amplifiers and the output latch; the user sees RD, an address, VERIFY, BUSY, VALID and DOUT.

## 2. Pins

| pin | dir | meaning |
|---|---|---|
| CLK | in | clock, 100 MHz (10 ns a state) |
| RST_N | in | reset, active low, asserted asynchronously, released in step with CLK through a two-flop synchroniser; hold low until VDD and VPP are both in range |
| RD | in | read request, sampled on a rising CLK edge while BUSY is low; ignored while BUSY is high (no queue) |
| VERIFY | in | 0: normal range, 1: program-verify range; sampled with RD |
| A[3:0] | in | word address; sampled with RD |
| DOUT[15:0] | out | the word read (bit c is column c); held from VALID until the fourth cycle of the next read |
| BUSY | out | high in reset, for the warm-up (128 CLK edges after RST_N rises) and during a read |
| VALID | out | rises at the end of a read when DOUT holds the word; falls at the next accepted read and in reset |
| VDD | supply | 1.62-1.98 V (VDDM in the netlists) |
| VPP | supply | 3.3 V during read; the blocking gates sit at VPP/2 from a res_high_po divider, which draws I(VPP) (section 5) |
| VSS | supply | ground |

AF[255:0] in the netlists are the cells' antifuse nodes, brought out only for the benches'
oxide resistors; they are not pins of the product.

## 3. Operating conditions

| condition | min | typ | max |
|---|---|---|---|
| VDD | 1.62 V | 1.80 V | 1.98 V |
| VPP (read) | | 3.3 V | |
| junction temperature | -40 C | 27 C | 125 C |
| CLK | | 100 MHz | 100 MHz |
| read rate, back to back | | | 10 MHz (one RD every 10 cycles; a read takes 8) |

Signed off at five corners (process, VDD, temperature, poly resistance): tt 1.80 V 27 C; ss
1.62 V -40 C res low; ff 1.98 V 125 C res high; sf 1.62 V 125 C res high; fs 1.98 V -40 C res
low; rows with mismatch take 30 fixed-seed samples at each.

## 4. Reading a word

After RST_N rises the macro holds BUSY for 128 CLK edges while its always-on reference (VREFN,
VCLAMP, VBT) settles; RD is ignored until BUSY falls. A read then goes:

```
 CLK edge     E0     E1     E2     E3     E4     E5     E6     E7     E8     E9     E10
 CLK       _/~~\__/~~\__/~~\__/~~\__/~~\__/~~\__/~~\__/~~\__/~~\__/~~\__/~~\__
 RD        _/~~~~\_______________________________________________________________/~~~~
 A, VERIFY =<valid>=================================================================<next
 BUSY      ___/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\_______/~~
 VALID     ~~~\______________________________________________/~~~~~~~~~~~~~~~~~~~~\__
 word line ________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\______________________
 PRE_N     _______________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\______________________
 SAE       ______________________/~~~~~~~~~~~~~~~~~~~~~~~~~~~\______________________
 LAT       _____________________________/~~~~~~~~~~~~\_____________________________
 DOUT      ====previous word=============X====new word================================
```

- E0: RD, A and VERIFY are sampled; BUSY rises, VALID falls.
- E1: the word line rises. E2: the sense amplifiers' nodes are released and integrate the cell
  current against k * I_ref. E3: the latches fire. E4: the output latch opens and DOUT takes the
  new word (about 31 ns after the word line's rise). E6: the output latch holds. E7: everything
  is released and VALID rises; BUSY falls at E9, and the next RD is taken at E10 at the earliest
  (one read every 10 cycles, 10 MHz, as every bench reads).
- DOUT is the new word from VALID's rise until the next read's E4. Sample DOUT while VALID is
  high.
- RST_N low at any time drops VALID and returns every control line to idle at once; a read in
  progress is abandoned, and the warm-up runs again after the release.

## 5. Characteristics

Min is the least and max the greatest value over the five corners (and, where the row has
mismatch samples, of the mean -3 sigma and +3 sigma bounds of 30 samples, or of every sample);
typ is the value at tt (for mismatch rows the tt mean). Generated by `make datasheet` from the
signoff tables of the run named below the table (spec/values.csv).

<!-- BEGIN table: generated by make datasheet (tools/datasheet.tcl) -->
| Figure | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|
| Access, word line at 50 % to DOUT settled, 500 kOhm, normal | 30.44 | 30.57 | 30.95 | ns | transistors, extracted slice in the core |
| Access of a 1 GOhm "0" read, normal | 31.08 | 31.49 | 32.50 | ns | transistors, extracted slice in the core |
| Decision, SAE at 50 % to the latch at vdd/2, 500 kOhm, normal | 0.254 | 0.358 | 0.560 | ns | transistors, extracted slice (column) |
| Decision, SAE at 50 % to the latch at vdd/2, 1 GOhm, normal | 0.374 | 0.519 | 0.770 | ns | transistors, extracted slice (column) |
| Normal trip resistance, nominal, after a 1 GOhm read | 1911.3 | 2192.7 | 2636.1 | kOhm | transistors, extracted slice (column) |
| Verify trip resistance after a 5 kOhm read, the column's other cells at 5 kOhm (the window's high end), mean -3 to +3 sigma of 30 samples | 64.11 | 96.28 | 150.2 | kOhm | transistors, extracted slice (column) |
| Verify trip resistance after a 1 GOhm read, the column's other cells unprogrammed (the window's low end), mean -3 to +3 sigma of 30 samples | 64.15 | 96.30 | 150.5 | kOhm | transistors, extracted slice (column) |
| Verify reads in the core at 0.98 and 1.02 x the column's trip, three histories, nominal: reads wrong | 0 | 0 | 0 | reads | transistors, extracted slices in the core |
| Verify trip in the core against the column's, largest shift of three histories (estimate), nominal | 0.147 | 0.818 | 0.818 | % | transistors, extracted slices in the core |
| Normal margin, I_cell(500 kOhm) / (k_n I_ref), mean -3 to +3 sigma | 3.233 | 4.228 | 5.496 | x | transistors, extracted slice (column) |
| Normal margin straight out of a long idle, mean -3 to +3 sigma | 3.199 | 4.198 | 5.384 | x | transistors, extracted slice (column) |
| Leakage at the decision (1 GOhm selected, 15 x 5 kOhm, 125 C) / (k_n I_ref), mean -3 to +3 sigma | 0.133 | 0.190 | 0.256 | x | transistors, extracted slice (column) |
| Bit-line clamp voltage V_BL, 500 kOhm read, every sample | 0.216 | 0.274 | 0.340 | V | transistors, extracted slice (column) |
| Checkerboard, 16 words in each range: bits wrong | 0 | 0 | 0 | bits | transistors, whole macro |
| Mixed pattern, 16 words in each range: bits wrong | 0 | 0 | 0 | bits | transistors, whole macro |
| Read current, 10 MHz back to back, 1.8 V, 27 C (tt only) | 184.3 | 184.3 | 184.3 | uA | transistors, whole macro (d_cosim sequencer) plus the routed sequencer alone |
| Idle current, clock running (tt only) | 119.2 | 119.2 | 119.2 | uA | transistors, whole macro (d_cosim sequencer) plus the routed sequencer alone |
| I(VPP) in read (tt only) | 6.997 | 6.997 | 6.997 | uA | transistors, whole macro |
| Warm-up slack over VREFN's settling from power-up (mirror current within 1 %) | 76.28 | 115.9 | 181.3 | ns | transistors, whole macro |
| Warm-up slack over VCLAMP's and VBT's settling from power-up (replica current within 1 %) | 481.1 | 655.1 | 758.6 | ns | transistors, whole macro |
| Warm-up slack over VBLD's settling from power-up (a bleed's current within 1 %; the row is missed, signoff/pending) | -2.506 | 1.047 | 9.940 | ns | transistors, whole macro |
| Model against transistors: access | 1.31e-03 | 1.63e-03 | 3.28e-03 | % | real-number model |
| Model against transistors: decision, 500 kOhm | 0.589 | 0.589 | 5.537 | % | real-number model |
| Model against transistors: decision, 1 GOhm | 0.013 | 0.080 | 0.424 | % | real-number model |
| Model against transistors: normal trip | 3.291 | 4.637 | 8.013 | % | real-number model |
| Model against transistors: verify trip | 3.500 | 3.918 | 5.106 | % | real-number model |
| Model's verify trip, nominal | 75.39 | 92.02 | 113.0 | kOhm | real-number model |
| Sequencer setup slack, slow corner (ss 100 C 1.60 V), 100 MHz, 5 % derate | 3.617 | 3.617 | 3.617 | ns | routed sequencer, OpenSTA |
| Sequencer hold slack, slow corner | 0.497 | 0.497 | 0.497 | ns | routed sequencer, OpenSTA |
| Sequencer setup slack, fast corner (ff -40 C 1.95 V) | 4.754 | 4.754 | 4.754 | ns | routed sequencer, OpenSTA |
| Sequencer hold slack, fast corner | 0.145 | 0.145 | 0.145 | ns | routed sequencer, OpenSTA |
| Word line rise, 10-90 % | 0.246 | 0.300 | 0.414 | ns | transistors, decoder |
| Unselected word lines' largest glitch | 0.051 | 0.068 | 0.181 | % | transistors, decoder |

From the run of commit 2fe3b2f (.ci/run in a clean clone, empty HOME, all 8 cores, 2026-12-22).
<!-- END table -->

The verify window's two ends, from the same run. Over 120 draws of bench trip_ends at each end
(row verify_trip_ends; draws other than those on which R_ref was centred): the low end is at ss,
mean 82.15 kOhm, sigma 6.67 kOhm (8.1 %), 62.15 kOhm at 3 sigma, 3.32 sigma above 60 kOhm; the
high end is at sf, mean 120.10 kOhm, sigma 11.91 kOhm (9.9 %), 155.82 kOhm at 3 sigma, 3.35 sigma
below 160 kOhm (after a "1", beside 15 cells of 5 kOhm). Over bench trip's 30 samples a corner
(records/datasheet/verify_trip_samples.csv; mean and sample sigma worked from that file): ss
3.67 sigma above 60 kOhm, sf 3.96 sigma below 160 kOhm (3.93 after a "0"), and no other corner
closer than 5.0 sigma to either limit. Thirty samples fix sigma only to about +/-25 % (95 %), 120
to about +/-13 %.

The read decision against the latch's offset (bench decision: 16 extracted slices a run, each
its own mismatch draw; each slice's offset at SAE found by bisecting its cell; D = V(B) - V(A) at
SAE for a column at 0.5 x and 2 x the reference current; the margin is the distance from D to the
offset's mean, in sigma of the offset, on the side of the right read, the lesser of the two
limits). It is not where the design needs it (6 sigma, row decision_margin, signoff/pending).
- Normal range, from the run of commit 2fe3b2f above (signoff/otp_decision.toml, two runs of 16
  at each corner): fs, 1.62 V, 125 C, res high: in both runs a slice reads a 1 GOhm cell as 1
  (no figure); fs, 1.98 V, 125 C, res high 1.55 and 1.51; sf 5.08 and 3.58; ss 6.61 and 4.70.
  The offset's mean is -7 to -17 mV (towards a "1"), its sigma 5.8-12.1 mV; D at 0.5 x is -26 to
  -58 mV. With the same draws on the reference before its four paths (design note N72), fs at
  1.98 V gave 1.71 and 1.54.
- Verify range (`signoff sim signoff/otp_decision.toml decision_verify --corner C --samples 2`
  on commit 839d3c5, 2026-12-22, the circuit before the reference's four replica paths of N72;
  not rerun since): fs, 1.62 V, 125 C, res high 9.55 and 10.91
  sigma (offset mean -4.0 to -0.8 mV, sigma 7.9-8.7 mV, D at 0.5 x -87 mV); sf 9.32 and 14.17
  sigma (mean -4.8 to +0.1 mV, sigma 7.5-10.7 mV, D at 0.5 x -105 mV). The verify range's
  currents are 16 times the normal ones on about 7 times the capacitance.

The read current by read, from the same run (records/datasheet/read_current.csv, each read's
10 cycles averaged): the largest is a verify read of word 15 (16 cells of 5 kOhm), 228.9 uA in
the schedule's first pass and 196.2 uA in its second; the normal reads of word 15 take 183.2
and 187.0 uA, and the reads of word 0 (16 cells of 1 GOhm) 166.5-173.9 uA. The row's 184.3 uA is
their mean over the eight reads; the reference's four replica paths draw about 5.6 uA more than
one (bench supply's macro 104.7 uA against 99.1 uA in the run of 6ef97a0, N72).

## 6. Curves

Each plot is made by a committed generator from a named run; the run is printed on the plot.

**Access and decision time against cell resistance** (doc/model_access.png, `make model-sweep`,
tools/model_sweep.tcl and tools/model_access.gp; record records/model_sweep.csv, made before
the reference's changes of design notes N61-N64). Lines: the
real-number model at the five corners, with its parameters from bench model's block simulations
at each corner (extracted slice). Points: the transistors (extracted slice, column fixture) at
tt. Access (word line at 50 % to DOUT settled) is set by the clock: the output latch opens at E4,
so a "1" reads about 30.5 ns after the word line at every resistance, a "0" about 1 ns later
(DOUT's falling edge through the output latch is the slower). The decision time from SAE peaks
near each trip (2 MOhm normal, 90 kOhm verify) and stays under 1.2 ns at the sweep's points,
more than 8 ns before the output latch opens; only a cell within a few per cent of a trip, as no
specified cell value is, decides later.

![access and decision time against cell resistance](model_access.png)

**Verify trip over corners and mismatch** (doc/verify_trip.png, `make datasheet`,
tools/plots/verify_trip.gp; record records/datasheet/verify_trip_samples.csv). The trip
resistance of each of the 30 mismatch samples at each corner, after a "1" read and after a "0"
read (bench trip, extracted slice; after the "1" the column's other cells are at 5 kOhm, after
the "0" unprogrammed), against the limits 60 and 160 kOhm and the stretch window 80-125 kOhm.

![verify trip](verify_trip.png)

**Read current** (doc/read_current.png, `make datasheet`, tools/plots/read_current.gp; record
records/datasheet/read_current.csv). VDD current of bench supply at tt, averaged over each 10 ns
clock cycle, through its 8 reads at 10 MHz (word 15, all 5 kOhm, and word 0, all 1 GOhm, each in
both ranges, twice): the sum of bench supply's two runs, the whole macro as transistors with the
co-simulated sequencer and the sequencer's routed netlist of kit cells alone under the same
stimulus (N58; no wire capacitance inside the routed netlist).

![read current](read_current.png)

## 7. The real-number model

rtl/otp_model.sv models the core's read path for system simulation (Icarus, `iverilog -g2012`;
not for synthesis). Its ports are the core's: a_q[3:0], wlen, park, csel, pre_n, sae, lat, rsel
in, dout[15:0] out; rtl/otp_seq.sv drives it as it drives the core (benches/seq_bench.sv).

- Parameters: a file named by the plusarg `+otp_params=PATH`, one `name = value` a line, SI
  units. tests/cases/model_tt.params holds the typical corner's (`make model-params`); bench model
  writes one for each corner into its run folder. A missing file, or a missing, unknown, repeated
  or garbled parameter, stops the simulation with $fatal.
- Cells: `load_cells(path)` (256 resistances in ohms, one a line, word-major: word r, column c
  on line 16 r + c) or `set_cell(word, column, ohms)`; unset cells are 1 GOhm.
- Behaviour: each read integrates the cell current against k * I_ref over the release, the latch
  resolves with its time constant from that differential, and dout follows the output latch (open
  at LAT's rise, held from its fall); dout is X where the latch would not resolve before LAT
  falls, and X until the first read.
- Accuracy against the transistors at each corner (bench model, nominal): the rows model_access,
  model_decide_500k, model_decide_1g, model_trip_normal and model_trip_verify in section 5, each
  held within 15 %. The model's parameters come from DC points and reads at other resistances
  than the reads it is compared on. model_access compares the access that the clock sets (the
  output latch opens at E4 whatever the cell, so the model's access is 30.6 ns for every cell
  from 5 kOhm to 2 MOhm): it shows the read timing, not the currents. The model's accuracy on
  the currents is that of the decision times and the trips.
- Not modelled: the column's leakage as a term of its own (up to about 3 % of the 1 GOhm
  decision, an estimate made while fitting the model at tt, not a row), the bias nodes' warm-up (the sequencer's BUSY covers it), mismatch.

## 8. Layout

The column slice otp_slice (16 cells on one bit line, clamp, column select, bit-line bleed,
sense amplifier with its dummy clamp and the column's mirror units) is drawn in Magic by
layout/otp_slice.tcl: 20.00 x 71.41 um, slices abutting at a 20 um pitch, mirror-symmetric about
its centre line so that the two latch nodes carry equal wire capacitance. It passes DRC (KLayout
and Magic) and LVS, and every transistor figure above simulates it as extracted (capacitance
only) in all 16 columns. The word-line decoder, the reference, the divider and the array's
periphery are not drawn. The sequencer is placed and routed by the stock flow on sky130hd
(60.46 x 60.46 um and 131 logic cells by `make flow` at NUM_CORES=2 after the read spacing
change, design note N55; 0 route violations in bench seq_flow).

![otp_slice](otp_slice_layout.png)

![otp_seq routed](otp_seq_layout.png)

## 9. Limits of what was shown

- Reading only: programming (the oxide's breakdown) is not part of this macro; the benches
  write the pattern as oxide resistors.
- The verify trip holds 60-160 kOhm at 3 sigma in the column bench, over 30 samples a corner and
  over 120 at ss and sf (62.15 and 155.82 kOhm, 3.6 % and 2.6 % inside the limits), and the
  core reads as the column within 2 % (bench core_verify, nominal); the stretch window 80-125 kOhm
  is missed, out of reach for an untrimmed poly reference (design review R10).
- The normal trip moves up to 8 % with the column's previous read (1.9-2.7 MOhm nominal, design
  note N40); every 500 kOhm cell reads 1 and every 1 GOhm cell reads 0 in both histories.
- The read current is the sum of two runs under one stimulus: the macro with the co-simulated
  sequencer, and the routed sequencer alone driving the buffers' inputs with a 5 fF wire estimate
  on each output (design note N58; at tt the split gave 155.0 uA where one whole run gave
  153.2 uA, on the circuit before the reference's changes). The routed netlist carries no wire
  capacitance of its own.
- At fs, 125 C, res and cap high (a crossing of the ranges that the five corners do not take) a
  1 GOhm cell reads as 1 after a 5 kOhm read in 2 of 30 mismatch samples at 1.62 V and none of 30
  at 1.98 V (row read_1g_after1_xing, the run of 2fe3b2f): the normal range's "0" decision there
  stands at 1-2 sigma of the latch's offset (section 5; design notes N66-N68). Fixes were tried
  and reverted; none is made. A trim memory read at the ppm level needs this first.
- VBLD, the bleeds' gate line, is still 7-50 mV below VREFN at the first read after power-up
  (row warmup_vbld missed at sf, design note N70; the run of 2fe3b2f): the first reads find the
  bleeds 11-63 % weaker than they become; every pattern bench still reads without error.
- The decoder, reference and divider are schematics with estimated wire loads.
- Noise is not analysed: ngspice's devices are silent in transient.
- The model is nominal: it carries no mismatch.
