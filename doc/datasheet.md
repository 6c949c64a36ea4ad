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
  a replica of the cell path drives a poly reference resistor, and each column's current latch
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
 CLK edge     E0     E1     E2     E3     E4     E5     E6     E7     E8
 CLK       _/~~\__/~~\__/~~\__/~~\__/~~\__/~~\__/~~\__/~~\__/~~\__
 RD        _/~~~~\_________________________________________________  (sampled at E0)
 A, VERIFY =<valid>=====================================================
 BUSY      ___/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\______
 VALID     ~~~\______________________________________________/~~~~~~
 word line ________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\______  (inside)
 PRE_N     _______________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\______  (inside: release)
 SAE       ______________________/~~~~~~~~~~~~~~~~~~~~~~~~~~~\______  (inside: latch)
 LAT       _____________________________/~~~~~~~~~~~~\_____________  (inside: output latch)
 DOUT      ====previous word=============X====new word================
```

- E0: RD, A and VERIFY are sampled; BUSY rises, VALID falls.
- E1: the word line rises. E2: the sense amplifiers' nodes are released and integrate the cell
  current against k * I_ref. E3: the latches fire. E4: the output latch opens and DOUT takes the
  new word (about 31 ns after the word line's rise). E6: the output latch holds. E7: everything
  is released, BUSY falls and VALID rises.
- DOUT is the new word from VALID's rise until the next read's E4. Sample DOUT while VALID is
  high.
- The next RD is taken at E8 at the earliest; the benches read every 10 cycles (10 MHz).
- RST_N low at any time drops VALID and returns every control line to idle at once; a read in
  progress is abandoned, and the warm-up runs again after the release.

## 5. Characteristics

Min is the least and max the greatest value over the five corners (and, where the row has
mismatch samples, of the mean -3 sigma and +3 sigma bounds of 30 samples, or of every sample);
typ is the value at tt (for mismatch rows the tt mean). Generated by `make datasheet` from the
signoff tables of the run named below the table (spec/values.csv).

<!-- BEGIN table: generated by make datasheet (tools/datasheet.tcl) -->
<!-- END table -->

## 6. Curves

## 7. The real-number model

## 8. Layout

## 9. Limits of what was shown
