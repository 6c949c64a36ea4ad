Otptrim: cases of the second review of the plan
================================================

Three cases were found by reading the plan and the specification after its first review
(docs/review.md holds R1-R12). Each was checked against the circuit as built, with the shortest
simulation that shows it; each one held for the plan. Their runs and rows are named below.

Case 1: the reference after a range change
------------------------------------------

The plan let the replica clamp scale with the range. That would move the replica's bit-line
voltage by n*Vt*ln(1/k) and so I_ref by a quarter or more, and VREFN (several pF fed by a diode
of a few microamps) could not follow in the two cycles between RSEL and the decision; no bench
read a sensitive cell right after a range change.

As built the refgen does not depend on the range at all: RSEL reaches each column only through
drain switches. The case still held in a smaller form. Cutting the 15 verify units' drains let
them fall to 0 V, and their gate charge pulled VREFN down 13 mV, which took more than 100 ns to
recover: the verify trip right after a normal read was 102.0 kOhm against 95.6 kOhm after a
verify read (tt, nominal). Fixed by steering those units to a dump clamp in the normal range,
and by holding the mirror saturated through the latch phase (design notes N7 and N8); the two
trips now agree within a few tenths of a percent.

Rows that keep it: verify_trip (its bench reads a normal cell first, so every trip is taken
right after a normal-to-verify change), margin_leak (its 1 GOhm read follows a verify read),
and read_mixed, whose range alternates on every read.

Case 2: the idle bit line creeps up
-----------------------------------

In idle nothing but leakage loads the bit line, so the source-follower clamp lets it creep up
towards VCLAMP - V_T over about a millisecond; the first 500 kOhm read after a long idle then
starts with the cell side drawing almost nothing. As built each column has a bleed (three long
nfets off VREFN, about a quarter of a mirror unit) switched on by PARK between reads, which
parks BL near the level of a 1 GOhm read; PARK falls with the word line, so the bleed never adds
to a sensed current.

Row that keeps it: the column benches start from their operating point, which is the settled end
of an idle of any length. The margin bench reads its first 500 kOhm cell straight out of it and
prints ratio_500k_idle beside ratio_500k; the project's row margin_500k_idle holds it to the
same limit as margin_500k (at least 2 at 3 sigma, every corner).

Case 3: warm-up from power-up
-----------------------------

Refgen and btdiv have no reset, so a bench that starts from the operating point and releases
RST_N finds the bias nodes settled and justifies any warm-up count. On the chip VDD and VPP rise
first; VBT charges through about 110 kOhm into its decoupling.

As built the read benches start from 0 V: VDD and VPP ramp in 200 ns, RST_N rises at 205 ns,
and the first read of each pattern is taken right after the sequencer's 128-cycle warm-up. The
benches print the settling of VREFN, VCLAMP and VBT from the start of the ramp and the time at
which BUSY falls; the macro's documentation states that RST_N stays low until both supplies are
in range.

The case held, and more than the plan expected: from 0 V, VREFN (about 270 unit gates, 6-7 pF)
rises at the diode's current over its capacitance, not with its small-signal time constant. At
the 1:1 fold it needed 2.7 us, longer than the warm-up, and the first reads of a word of 1 GOhm
cells came out 0xFFFF (supply bench, tt). The fold is now 1:4 into a 64-unit diode (design note
N26): VREFN settles 0.97-1.34 us after the start of the ramp and BUSY falls at 1.48 us, over the
five corners (read_checker, the run named in the README).

Rows that keep it: checker and mixed (their first read follows power-up and warm-up directly),
and the project's rows warmup_vrefn, warmup_vclamp and warmup_vbt, which hold the warm-up's
slack over each settling time at zero or more at every corner.
