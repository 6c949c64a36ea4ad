# Otptrim design notes

Each design failure met on the way, with its cause and its fix, a few lines each. Figures are from
`signoff sim signoff/otptrim.toml BENCH --corner tt --samples 0` at the time of the note, unless
a note names another run; the finished circuit's figures over all corners are in the README, with
the run that made them. The first notes were found on a scratch prototype of the column (one
column, refgen, btdiv, ideal PWL controls) before the schematics existed.

## Circuit

**N1. Verify reads came out inverted (80 kOhm read 0, 120 kOhm read 1).** Cause: the first sense
amplifier was the first architecture's cross-coupled current latch, whose nfet sources are the current inputs.
Verify currents are 16 times the normal ones (about 2 uA), so both latch nodes fell 0.6 V in
2-3 ns; the source node of the side that fell faster (SN follows the other node through its
cross-coupled gate) reached BL, the clamp left saturation, that side's current collapsed and it
lost the race. Fix: integrate, then regenerate. The input nfets became cascodes with a fixed gate
(ISO, high while the nodes integrate), which hold SN and SR near VDD - V_GS whatever A and B do;
SAE one cycle after release cuts the cascodes and fires a separate latch (MP1/MP2 with
MNA/MNB and a tail). Verify capacitors (N3) keep the verify swing in one cycle similar to the
normal one.

**N2. A 1 GOhm read started with the differential the wrong way round.** Cause: the output
latch was transparent from release (the first architecture's cycle 2); opening it kicked A and B through the
input gates' overlap capacitance by 40-120 mV, in a direction set by the previous word. Fix: LAT
rises one cycle after SAE (sequencer parameter T_LATON = 4), when the latch has resolved.
Access is then about 31 ns at tt, inside the 35 ns stretch.

**N3. The verify capacitor loaded the latch node in the normal range.** Cause: a MOS capacitor
whose channel node is left floating by its switch still couples the node to the substrate
through the channel's depletion capacitance (A fell 90 mV instead of 180 mV). Fix: MIM
capacitors (5 x 5 um, about 50 fF).

**N4. In the whole core, VBT sat at 0 V and every read failed.** Cause: ngspice, in a long
subcircuit call, took the nodes named vpp and vdd for the .params of the same names (the corner's
supply values), so the core's VPP and VDD ports were not connected to the sources. Shown on a
300-port test subcircuit of resistors: ports 283 (vpp) and 284 (vdd) were left open, every other
port connected; renaming the two nodes cured it. The same happened one level down, in otptrim's
call of the core (its formal ports VPP and VDD): the first supply run read 64 wrong bits with no
current from VPP. Fix: the benches' supply nodes are vddm and vppm, and the hand-written levels
(otp_slice, otp_core, otptrim) name their supply ports VDDM and VPPM; a comment in each says why.

**N5. A 500 kOhm read read 0 with 0.4 V of the right differential at SAE.** Cause: the tail was
driven by SAE directly, while the cascodes were cut by ISO, one gate later. As the tail pulled
both nodes down, the node that had integrated more (A) fell below SN first and took charge back
from SN through its still-open cascode; B won. Fix: the tail's gate is TEN = not ISO, so the
cascodes are off before the latch pulls (MEP/MEN).

**N6. With the MIM in place, the latch still flipped the wrong way.** Cause: the MIM's switch
sat between its lower plate and VSS. Off, the plate floated; when a node fell by more than a
diode drop the switch's drain junction clamped the plate, and the full 50 fF hung on the node
that had fallen further: the faster node was slowed and lost. Fix: the switch is a pfet between
the latch node and the MIM's upper plate (on when RSEL is high; a pfet passes the 1-1.8 V that
the node holds), the lower plate is at VSS. Off, only the switch's drain loads the node.

**N7. After a range change the reference was 4-7 % off (the verify trip moved from 95.6 to
102.0 kOhm).** Cause: in the normal range MRS cut the 15 verify units' drains, which then fell to
0 V; their gate charge changed and VREFN dipped 13 mV (about 12 % of a unit's current in
moderate inversion), recovering with a time constant of 100 ns and more. Fix: current steering.
In the normal range MRD sends the 15 units' current to a dump clamp (MDD, the clamp's twin with
its drain at VDD), so their drains stay near V_BL in both ranges. Cost: about 1.6 uA a column.

**N8. VREFN dipped 13 mV in every latch phase and had not recovered by the next read.** Cause:
with the cascodes cut, SR floated; the dummy clamp drained it to M, the mirror units' drains
collapsed and their gate charge kicked VREFN. Fix: MSR holds SR at VDD while ISO is low, so the
dummy clamp and the units stay saturated. After both fixes VREFN moves by under 1 mV through a
read, and the reference current after a range change differs from the one without by 0.3 %.

**N26. From power-up, the first reads came out wrong (a word of 1 GOhm cells read 0xFFFF) and
the idle current was 7 uA instead of 40.** Cause: VREFN holds about 270 unit gates (6-7 pF);
from 0 V it rises at I / C, and at the 1:1 fold the diode's 1.7 uA gave 0.24 V/us: VREFN reached
its level 2.7 us after power-up, later than reset plus the warm-up count (the architecture had
taken its small-signal time constant, 170 ns). Fix: a 1:4 fold (MP2A-MP2D) into a 64-unit diode, so that a
unit still carries I_ref / 16 and VREFN charges at four times the current; the 0.8 pF MIM on
VREFN went (320 unit gates decouple it). VREFN is now within 1 % 1.17 us after the start of the
supply ramp (read_checker, tt). Cost: 5 uA.

**N28. The verify trip's 3-sigma spread sat off centre in 60-160 kOhm.** Cause: with R_ref at
100 um the mismatch spread (about 7 % sigma) reached 70 kOhm at ss and 147 kOhm at sf (30
samples each, signoff sim trip): 17 % of room below, 8 % above. At 96 um: 65 and 142 kOhm. Fix:
R_ref at 98 um, between the two.

**N29. The verify trip depended on what the column read before (design review R13).** After a
5 kOhm "1" the trip at sf was 138.5 kOhm, after a 1 GOhm "0" 117.5 kOhm (nominal; trip bench
with r1 = 5k and 1G). Cause: the output latch's input nfets (MM1 on B, MM2 on A) had their LAT
switch at the source. With LAT low, an input whose drain node held 0 V had its channel on from
0 V (full gate capacitance on the SA node), while one whose drain held VDD had its source
floating near VDD - V_T and its channel off: the stored data set a capacitance difference
between A and B, and the integration compared I/C on unequal C. Fix: each input nfet's source is
at VSS and its LAT switch sits on the drain side (otp_sa MM1L, MM2L). Both channels are now on
from VSS while the nodes sit high, whatever the latch stores: 127.32 kOhm in both histories at
sf, nominal (trip bench, bisection, before N30).

**N30. After N29 the verify trip moved up by about 8 % and its 3-sigma spread off centre.**
Cause: the old trip had been centred (N28) in the history that loaded A more. Fix: R_ref 91 um
(from 98). Nominal, both histories (`signoff sim signoff/otptrim.toml trip --samples 0`): tt 96.7,
ss 81.5, ff 118.8, sf 119.3, fs 79.3 kOhm. With 30 samples: sf 92.2-147.2 kOhm at 3 sigma
(sigma 9.2 kOhm), fs 67.8-91.3 kOhm (`signoff sim ... trip --corner sf|fs --samples 30`):
13 % of room below and 9 % above. Once the slice was drawn (N34) the spread moved up again:
at 88 um, 68.3 kOhm (fs, sigma 4.9 %) to 153.5 kOhm (sf, sigma 9.2 %); R_ref is now 84 um, which
scales both by 0.955; the README's run gives the figures at 84 um.

**N34. The drawn slice's sense-amplifier nodes were unequal (first drawing).** Wire capacitance
from the extraction: A 8.45 fF against B 9.67 fF, KA 5.36 against KB 6.33, SN 0.82 against SR
3.16 (SR also carried the keeper MSR's drain run), Y1 4.99 against Y2 4.38. The verify trip at
tt moved from 96.7 kOhm (schematic) to 105.3 kOhm, and the latch nodes' capacitance estimate in
the margin bench rose from 4.8 to 10.9 fF on A. Cause: the two halves were routed as they came,
with control buses crossing one side only. Fix: the sense amplifier and the clamp pair are drawn
as mirror images about the slice's centre line, with single equal lanes for A and B, mirrored
capacitor leads, and dummy metal where one side must carry a run the other has not (a 1.8 um SN
stub over the VDDM rail against MSR's pads on SR; a Y2 stub lane against the output inverter's
gate lane on Y1). Every pair now within 0.015 fF (tools/netcap.tcl, `make slice-pairs`); the
trip at tt came back to 101.7 kOhm. What is left of the rise comes from SR's absolute
capacitance (1.9 fF), which the reference current must discharge after release: with every wire
capacitor removed from a copy of the extraction the trip was 97.8 kOhm, with SR and X alone kept
103.6 kOhm. R_ref was then cut to 84 um (N30) rather than the keeper moved.

**N35. The first drawing failed DRC and LVS on the way.** Magic crashed on the tenth identical
`gencell` followed by a delete: each distinct device is now generated once and placed with
`getcell`. Jog bars narrower than the via pads left metal1 notches beside taller device pads:
jog bars are 0.32 um tall. Two vias of one net 0.45 um apart on one track broke metal spacing:
the track proc joins pads closer than 0.5 um. Gate vias 0.115 um from the source and drain pads:
moved 0.05 um out. The n-tap at the slice's edge broke the well's enclosure, and abutted slices'
tap implants left 0.03 um gaps: taps stop 0.32 um short of the edges. The two mirror dummies'
gate contacts stopped short of the VSS rail (LVS counted 62 nfets against 60): the metal runs
down to the rail. Saving with a path renamed the top cell to ./otp_slice, and a FIXED_BBOX in
the wrong units gave a 4000 um box: the script writes the GDS, then saves by name, with no box.

**N55. Reads 8 cycles apart were allowed but never simulated at transistor level.** Cause: the
sequencer dropped BUSY at E7, the read's last edge, and took the next RD at E8, while every
bench on transistors reads every 10 cycles (tools/pattern.tcl stim): two idle cycles between
reads, with the word line down and the bit lines parked, that no run had shown could be spared.
Fix: BUSY falls at E9 (T_BUSY = 9), so RD is refused before E10 and reads are 10 cycles apart at
the closest, the specification's 10 MHz; VALID still rises at E7. The read step counter gains a
bit: the routed design has 131 logic cells against 128 (26 flip-flops against 25), 1525 um2
against 1445, with 3.617 and 0.145 ns of setup and hold slack at the slow and fast corners and 0
route violations (bench seq_flow). otp_seq_tb, seq_bench, seq_reset and the co-simulation smoke
test (RD at E8 ignored) check the new spacing.

**N57. After the read spacing change, `make build` stopped at the routed netlist's cell list.**
Cause: the wider step counter made the flow pick eleven kit cells that signoff/otptrim.toml did
not list (a211oi_2, and3b_1, and4b_1, bufinv_16, nand3b_1, nor3_1, o2bb2ai_1, o32ai_1, o41ai_1,
or2_2, or4_4), which signoff would not have supplied to bench supply. Fix: they are listed; the
earlier ones stay, for a flow on another core count. `make test-seq-routed`
(the routed netlist under the smoke test's schedule, tt): 123 passed, 0 failed.

**N66. The drawn latch lost the normal range's "0" differential above VDD (design review R31).**
Bench decision (benches/decision.tcl) on the circuit of fbec65e at fs, 1.98 V, 125 C, res and cap
high, one deck run on the schematic slice and on the extracted one (`signoff sim
signoff/otp_decision.toml decision --samples 0`, with and without --schematic): at x = 0.41 and
0.38 (column current over k_n I_ref) D = V(B) - V(A) at SAE was -67 mV on the schematic and -31 mV
extracted, an integrating capacitance of about 10 fF against 22 fF, while the extraction adds only
5.2-5.5 fF of wire to each node. Waves of one read (x about 0.2): at PRE_N's rise A and B jump
165 mV (extracted) to 190 mV (schematic) above VDD, the precharge pfets' channel charge and overlap
and, extracted, 0.31 fF of PRE_N wire on each node. Above VDD the equaliser MPEQ (gate at VDD, both
ends above it) conducts between A and B, and MPP1/MPP2 from each node to VDD, in subthreshold: the
differential leaks away while the nodes sit up there, and the extracted nodes, heavier, stay up for
most of the cycle. Tried on a copy of the extraction, edited by hand (16 draws, seed 1, the same
corner; D at x = 0.5, mean offset, sigma, margin in sigma): as drawn -28.0, -11.1, 8.1 mV, 2.08;
T held at VDD through the integration -27.6 mV (no gain: T sits near VDD - V_T anyway); dummy
pfets on A and B driven by an inverted PRE_N to take back the injected charge -34.0 mV; MPEQ removed
-37.6 mV; with the keeper twin of N67 as well, -44.5 mV and 5.74 sigma. Removing MPEQ (MPP1 and
MPP2 precharge A and B on their own) was drawn and kept through the attempts of N68, then
reverted with them: the circuit as it stands still has the equaliser.

**N67. The latch's mean offset pointed towards "1" (R31).** In the extraction B couples 0.116 fF to
SR and A 0.165 fF to SN. At SAE the keeper MSR pulls SR from about 1.2 V to VDD, at the very
instant the latch fires, and B follows by about 6 mV; SN does not move. Removing the two couplings
from the copy of the extraction (the same draws) moved the mean offset from -11.1 to -1.8 mV.
Tried: MSN, MSR's twin on SN (the dummy DP0 beside MP1 in the drawing became MSN, the mirror image
of MSR): both sides jump alike, and the mean offset on the drawn slice was +0.4 to +0.8 mV at fs,
1.62 V, 125 C (two runs of 16 draws, with N68's attempt 3). But MSN holds the clamp saturated
from SAE to the release, where a strong cell used to drain SN and BL: 16 cells of 5 kOhm kept
drawing about 25 uA each until the word line fell. The read current rose from 178.8 to 196.6 uA
at tt (bench supply, 0 wrong reads), and in the whole core the verify trip of the read after a
word of 5 kOhm moved +3.0 % at ss, so that core_verify read a victim at 1.02 T as 1 (the CI run
of commit 3b42a15); without MSN the verify window's high end rose to 162.9 kOhm at sf (R_ref 95
um). Not kept. A keeper that cannot carry a strong cell's current (a long pfet, 3 uA, which the
P2 row has no room for) or the couplings A-SN and B-SR drawn down to a few aF would keep the
offset's cure without the current.

**N68. The "0" decision needs more signal than the 500 kOhm margin leaves (R30).** The signal of a
column at the specification's 0.5 x limit is 0.5 k_n I_ref T / C at SAE, while margin_500k =
I_cell(500 kOhm) / (k_n I_ref) must stay 2 or more at 3 sigma: at the verify window's R_ref, the
product of the two is fixed, and only T (one cycle of integration) and C (about 16 fF a node,
a third of it wire) are left. Attempts, drawn and extracted, bench decision at fs, 1.62 V, 125 C,
res and cap high (the worst corner found), two runs of 16 draws each (margin, sigma of the offset,
D at x = 0.5):
1. MSN, no MPEQ, k_n = 1.5/16 (MU0 0.75 / 8), R_ref 84.5 um: 4.35 and 5.44 sigma (10.4 and 13.2 mV,
   -57 mV); margin_500k fell to 1.94 at fs and the verify window's low end to 58.5 kOhm at ss.
2. k_n = 1.375/16, MNA/MNB 1.4 / 0.5 (from 1 / 0.5): 5.29 and 5.72 sigma (8.7 mV, -47 mV). On the
   copy of the extraction the offsets scaled by 0.7 from W = 1 to W = 2 (same draws): the pair's
   V_T mismatch sets most of the offset; 1.4 um is the widest that the N2 row holds under its VSS
   tap. Longer pfets (MP1/MP2 0.15 to 0.5 um) moved sigma 8.4 to 7.9 mV and slowed the latch at
   1.62 V past 3 ns; hvt precharge or latch pfets, and MNA/MNB 1.5 / 1, did worse.
3. k_n = 1.5/16 with R_ref 92.7 um (N69), MNA/MNB 1.4 / 0.5: 6.19 and 6.23 sigma (8.1 mV, mean
   +0.4 to +0.8 mV, -49.6 mV); 8.64 (fs, 1.98 V), 7.71 (sf) and 10.34 sigma (ss); margin_500k
   2.05 at fs; the crossing record (`make crossings`, with trip, commit 9eb7ea0) met all 17 rows
   at its nine corners, and read_1g_after1_xing and margin_leak_xing were met. The whole CI on a
   clean clone of 3b42a15 then failed three rows that the circuit of fbec65e meets:
   margin_500k_idle 1.991 at ss (its 3 sigma of 30 samples), bench model's fit at fs (a fit read
   decided 40 ns after SAE: "the larger differential decides later"), and core_verify_trip at ss
   (N67). Without MSN and with R_ref 95 um the first came back (2.019 at ss) but the verify
   window's high end rose to 162.9 kOhm at sf and the model's fit still refused at fs.
Every part of the attempts was reverted: the sense amplifier, the reference and the drawing are
those of fbec65e, and row decision_margin stands in signoff/pending. The margin at the worst
corner rested on about 3 % of room. The same deck on the schematic slice
(`--schematic`, the same seeds, fs, 1.62 V): D at x = 0.5 -108 mV against -49.6 mV extracted,
mean offset 0.0 and 2.7 mV against 0.4 and 0.8 mV (within 2 mV), sigma 10.7 and 11.3 mV, 9.8 and
10.1 sigma: the drawing still costs half the signal. The levers not taken: a latch drawn
with the output latch's inputs beside A and B (each node's 12 um lane down to MM1/MM2 carries
most of its 5.2 fF of wire), or SAE one cycle later (twice the signal; access one cycle longer,
the sequencer, the model and every bench's timing with it).

**N69. The verify window moved with the latch (attempt circuit, reverted).** With k_v = 16.5/16 (MU0 in the verify sum) and the
latch of N66-N68, R_ref 84.5 um put the verify trip's 3-sigma low end at 58.48 kOhm (ss) and the
high end at 141.68 kOhm (sf), 30 samples each (`signoff sim signoff/otptrim.toml trip --corner ss
--samples 30`, and sf, k_n = 1.375/16). At 92.7 um and k_n = 1.5/16: 61.96 kOhm (ss, mean 81.0,
sigma 6.35) and 150.85 kOhm (sf, mean 121.1, sigma 9.9), 3.3 and 3.9 sigma of room; margin_500k
2.05 at fs. 95 um gave 63.45 and 154.48 kOhm and 2.08, but cost the decision 2.5 % of its signal,
which its margin (N68, attempt 3) did not have: the verify window, margin_500k and the decision
share one budget, set by the 500 kOhm cell's current.

**N70. VBLD was still rising at the first read (design review R33).** VBLD follows VREFN through
RB1-RB2 (186 kOhm) onto the 16 bleed stacks' gates (about 1.2 pF, 0.23 us), so it trails VREFN's
own rise from power-up. read_checker's new figure warmup_slack_vbld_ns takes a bleed's current
on a probe stack of the bleed's own devices (gate on a copy of VBLD made by a bench E source, so
that the probe adds no seventeenth load; drain at 0.4 V, a parked bit line's level): on the
circuit of fbec65e, -0.85 ns at tt, -1.17 at ss, -1.21 at ff, -3.55 at sf and +5.55 at fs, with
VBLD 24-61 mV below VREFN at the first read and the bleed 16-82 % short of its current at VREFN
(runs of read_checker at each corner, one thread each, 0 wrong bits). The 1 % rule against the
value at the first read cannot read below about -4.4 ns (a current still rising counts as settled
for its last few ns), so the bench also prints vbld_lag_mv and ibleed_short_pct; the same blind
spot holds for warmup_vrefn (the mirror unit's current 2.9 % at tt and 5.8 % at sf below its value
2.5 us later). Not fixed: the warm-up count would need about 50 cycles more at tt and 100 at sf,
with every bench's first read moved; row warmup_vbld stands in signoff/pending.

## Benches and tools

**N9. The whole core took 44 s for 200 ns.** Cause: `tran 0.2n` caps ngspice's time step at
0.2 ns; KLU was off. Fix: `tran 1n` (the edges are breakpoints of the PWL sources, so the step
still shrinks there; the access figures were unchanged to 0.1 ps) and `.option klu` in the
whole-macro decks: 20 s for the same run.

**N10. The trip bench's circuit body could not find the fixture.** Cause: the fixture names the
project's files as $ROOT/..., which the sign-off tool expands in its own decks only; the trip
search runs ngspice itself. Fix: benches/trip.tcl exports ROOT to ngspice's environment.

**N11. The trip search's test driver saw stale environment variables.** Cause: `array unset
::env` unlinks Tcl's env array from the process, so later runs kept old variables. Fix: set and
unset env elements one by one.

**N12. A malformed instance line passed the trip search silently.** Cause: ngspice drops such a
line with a warning and exits 0. Fix: tools/tripsearch.tcl treats "... is not a valid ...
ignored" as an error; covered by test `body_line_ignored`.

**N13. Nominal runs of the trip bench were refused.** Cause: `signoff sim --samples 0` sets no
SIGNOFF_SEED, and `--samples 1` is not accepted. Fix: the bench accepts a missing seed and logs
"nominal run"; the other variables are still required.

**N14. A trip-search test read 55.78 kOhm instead of 47.** Cause: the test set SIGNOFF_VDD to
1.62 V against a 1.8 V header. Fix: a 1.62 V test header; the mismatched pair stays as a
known-answer test (55.889 kOhm by hand) that the threshold follows SIGNOFF_VDD.

**N15. Relative includes followed the caller's folder, and kit runs left bsim4v5.out in the
project's root.** Cause: ngspice resolves includes and writes by-products from its working
folder. Fix: the searches and the decoder's bench run ngspice in their work folders.

**N16. d_cosim could not open the sequencer's build in a folder with capitals.** Cause: ngspice
lowers the case of a sim_args path and still exits 0, with the outputs stuck. Fix: the
sim_args path is literal ($ROOT/build/rtl/otp_seq.vvp), which the sign-off tool rewrites and
links into each run's folder; the smoke test makes the same link, and its checks turn a missing
.vvp into a failure.

**N17. d_cosim's ports came out in reverse.** Cause: d_cosim hands each Verilog vector to SPICE
most significant bit first. Fix: the instance lists the vectors from the top bit; a probe with
a = 1010 confirmed the order.

**N18. The smoke test's measures failed where a missing edge was expected.** Cause: a failed
.meas prints an error and keeps its old value. Fix: each result is preset to -1 and checked;
"no extra edge" is a `rise=last` / `fall=last` entry of the edge table.

**N19. The smoke test took 3.5 minutes.** Cause: `tran 10p` capped the step at 10 ps (172 k
points). Fix: `tran 50p 1700n 0 1n`: 14 s.

**N20. The decoder bench was refused at the ss corner by the sign-off tool.** Cause: the tool
drops a deck's model and cell includes but keeps its own .param vdd and .temp. Fix: the
decoder's bench is a make target (test-wldec, all corners by test-wldec-corners), run on a copy
whose header make replaces per corner.

**N21. A decoder sizing comment claimed that the predecode NOR rises as fast as it falls.**
Cause: written before it was measured (0.26 ns rise against 0.09 ns fall at ss). Fix: the comment
gives the measured figures; no resize, as the predecode settles a whole cycle before WLEN.

**N22. The read checker crashed on every wave file, then was too slow.** Causes: a regexp built
as "$numre(?:..." was read by Tcl as an array element; one regexp a line cost 213 us. Fixes:
`${numre}`; `scan` with a character-class test that keeps out nan and inf (38 us a line).

**N23. The read checker's tests let a moved threshold through.** Cause: the undecided-level
case had levels on one side of each threshold only. Fix: levels on both sides (0.5, 0.6, 1.2,
1.35 V at 1.8 V).

**N24. The access tool's messages carried the figures' number format.** Cause: one formatter
(`%#.7g`, which keeps trailing zeros) served figures and messages, so messages read "after
100.0000 ns" and 4 of 50 tests failed. Fix: messages use `%.7g`.

**N25. The shared wave-file reader first made the read checker slower** (0.36 s to 0.45 s on a
6,667-line file). Cause: per-file state held in a dict inside an array, copied on every line.
Fix: one array per field and a loop over (time, value) pairs; back to the original time.

**N27. A whole-macro read bench took 18.5 CPU-minutes at tt (read_checker, 4.9 us).** Cause:
each clock edge costs about 17 time points of the whole circuit, idle or not (1 us of idle: 3,460
points and 151 s; the same with the clock stopped: 280 points and 18 s), and the clock input
buffer's own edge added more. Fixes: device bypass (`.option bypass=1`; the access time moved by
0.1 ps; since withdrawn, N38), a 5 ns step ceiling, the sequencer's input pins loaded by an estimated 5 fF each
instead of a kit buffer (the logic behind them is the d_cosim model, which reads the pin's
voltage), and reset released at 205 ns, right after the supply ramp, instead of 405 ns.

**N31. The trip search's interpolant could not be measured as a difference.** Cause: ngspice's
`meas ... FIND` takes a vector, not an expression; `v(a,b)` needs both nodes saved as a pair and
`par('...')` is not read in a .control block ("no such vector"). Fix: the interpolant may be
preceded by `let` lines: `let dlat = v(b) - v(a); meas tran dlatch FIND dlat AT=...`.

**N32. The trip search spent 12 transients a sample on one history.** Cause: bisection from a
50:1 bracket to 0.5 % needs 10 steps whatever the circuit. Fix: false position on log(R) with
the latch's differential 0.4 ns after SAE (already amplified with the latch's own offset, so
its zero is the read's flip: at sf, nominal, +2.5 mV at 127.0 kOhm reading 1 and -1.0 mV at
127.6 kOhm reading 0), each step placed 0.4 of the resolution past the estimate towards the end
that did not move last, so that two steps straddle the trip. 5 middle steps a history at sf, 7
transients with the bracket's ends: both histories cost 14 transients, each run 166 ns instead
of 190 (the decision is DOUT 5 ns after LAT opens). The reads still set the bracket; the
interpolant only places steps. A clamp of a tenth of the bracket's width from its ends first
kept the straddling step from landing (the ladder test took 7 steps, then 5 with a fiftieth).

**N33. A trip sample still took 67 s of CPU (14 transients of 166 ns).** Cause: each step set
the cell by `alterparam rcell` and `reset`, which expand the whole netlist with the kit's models
again: about 2.5 s a step against 1.4 s of transient (measured with `rusage all` on one step at
tt). Fixes: the step alters the resistor itself (`alter rox0 = R`, no reset; the same decisions
to the last digit at 96, 96.5 and 97 kOhm); the transients' step ceiling is 2 ns instead of
TSTEP's 0.5 ns (trip 96.735 against 96.73 kOhm); and a later history starts from the trip of
the one before, with ends 0.45 % apart that move out only when they read the wrong way (two
transients where the histories agree). 21 s a sample at tt, nominal, both histories.

**N36. Device probes could not survive extraction (design review R16).** margin and leak read
the clamps' drain currents with @m probes, which name devices that extraction renumbers, and
column.inc's .ic named the output latch's inner nodes: on a flat netlist ngspice only warns
("IC on non-existent node ... ignored") and drops it. Fix: benches/probed.tcl finds each device
and inner net in $SIGNOFF_NETLIST by its terminal nets (tools/devfind.tcl) and treats that
warning as an error; the trip bench resolves its inner nets the same way. On the way: signoff
lists a listed cell's children again inside otp_slice, so a second definition that matches the
first is read once and one that differs is an error; nets joined only to R, C or V elements
were missed until every element's nets were read; a flat net name holding '/' was split until
the walk used a separator of its own.

**N37. The access bench failed on the extracted core with ".ic syntax error".** Cause: its .ic
named every column's output latch node by the schematic's hierarchy (xcore.xs0.xsa.y1), which
the flat extraction names xcore.xs0.xsa_y1. Fix: no .ic; read 1 writes every output latch
before the timed read 2.

**N38. The whole-macro benches spent a third of their time points on tolerances nobody set.**
Causes: with any XSPICE device in the circuit (the sequencer's bridges and d_cosim) ngspice
lowers the truncation-error tolerance of the whole circuit from 7 to 1 ("Reducing trtol to 1
for xspice 'A' devices"); the stimulus edges started at E0 - tck/2 while the clock's falling
edge was centred there, two breakpoints 0.1 ns from the clock's; and device bypass left the
slow bias nodes behind (VBT's settling at tt 740 ns with bypass against 703 ns without, at sf
VCLAMP 728 against 1025 ns; a run to 1.5 us at trtol 1 without bypass agrees with the latter
within 0.15 ns). Fixes: `set xtrtol=7` (the transistors keep the default of every other bench),
every edge centred on its time, bypass off. read_checker at tt: 26,586 time points to 17,002,
1063 to 764 CPU seconds (schematic, measured against a rerun of the old deck under the same
load). A smooth clock with no breakpoints was tried and refused: the error control put no point
on its edges, so the sequencer would miss them.

**N39. The command benches expanded the kit's models three times more slowly than signoff's
decks.** Cause: ngspice reads .spiceinit from the folder it runs in, and signoff writes its own
(ngbehavior=hsa, ng_nomodcheck) only where its decks run. Fix: tools/tripsearch.tcl and
benches/probed.tcl write that .spiceinit into their work folder: 2.4 s against 8.6 s of
expansion for the column (one transient of bench trip, loaded machine); margin 7.1 s against
12.1 s a run.

**N40. The normal range's trip still moves a little with the column's history.** After the fix
of N29 the verify trip agrees within 1 % after a "1" and after a "0" read at every corner, but
the normal trip (near 2 MOhm, where the latch nodes carry a tenth of the verify capacitance)
reads 2641 kOhm after a "1" and 2444 kOhm after a "0" at sf, 2223 against 2181 kOhm at tt
(`make trip-history`, doc/trip-history.md, nominal). Both lie four times or more above the
500 kOhm cell that must read 1 and far below the 1 GOhm cell that must read 0, and rows
read_500k_after0 and read_1g_after1 hold each read after the other kind; the cause is not traced
yet (the bit line's and SN's state after a strong "1" is the first suspect).


**N41. A reset synchroniser would have cost the pattern benches their first read.** The
sequencer's reset is asserted asynchronously and now released through two flip-flops, so its
flops leave reset two clock edges after RST_N rises. With the warm-up counted from there, BUSY
would fall two edges later, and the benches, which hold RD only over the edge at 1490 ns, would
lose their first read and judge every later one a read off (design review R19). Fix: WARMUP
counts the edges from RST_N's rise, the synchroniser's two included (the counter loads
WARMUP - 2, WARMUP >= 3 checked at elaboration), so BUSY falls and the first read is taken at
the same edges as before. read_checker at tt after the change (`signoff sim` at tt, extracted
slice): 0 bits wrong, warm-up slack of VREFN 347 ns; seq_bench checks that the first read after
each reset is taken at edge WARMUP + 1 after RST_N rises (28 such reads in its run).

**N42. The model's decision time moved with the transient's step.** A 0.05 ns step ceiling put
the decision 1 % off, 0.2 ns 7 %: the latch regenerates in about 0.4 ns, too few points to place
the crossing. Fix: a PWL source on a node of its own forces a time point every 20 ps around SAE
and LAT (tools/modeldeck.tcl): within 0.3 % of a 20 ps ceiling throughout, at a fifth of its
cost.

**N43. The model's normal trip was 24 % off with DC cell currents.** At 5 MOhm the clamp's
current at the release is 28 % under its DC value: the bit line has not settled since the word
line rose. Fix: the model's cell current settles, I(t) = I_dc (1 - f exp(-t / tau)),
tau = c_bl (R_on + R), fitted on a 5 MOhm read.

**N44. V_BL is not a straight line in ln(I), and R_on came out at 2 kOhm at sf.** The clamp's
V_GS runs from weak to moderate inversion over the cell range (0.036-0.056 V a decade), and at
high resistance V/I - R is a small difference that the column's leakage moves. Fix: V_BL by the
EKV interpolation (three parameters), R_on only from points of 250 kOhm or less; the verify
trip's error fell from 14 % to 5 %.

**N45. One node capacitance did not serve both decisions.** Charge over differential gives about
10.9 fF for "1" reads and 17.6-18.9 fF for "0" reads (the side that falls differs, and so does
its load); with one value decide_500k was 17.7 % off at ff. Fix: the model takes c_n1/c_n0
(c_v1/c_v0 in verify) by the sign of the charge; the trip does not depend on them.

**N46. A fit read that has decided by SAE gave the latch's law a decision 40 ns late.** A
20 kOhm read's differential was already past vdd/2 at SAE, so the crossing that the measure found
was the one at the read's end. Fix: the fit reads stay under vdd/2 at SAE, and a differential
past vdd/2 at SAE counts as decided at SAE, in the model and in the bench alike.

**N47. The model bench stopped on a circuit whose reference was wrong.** Its fit reads were at
fixed resistances (20 MOhm and 300 kOhm normal, 50 kOhm and 1 MOhm verify); with the reference
current changed by a slip, a "1" fit read read 0 and its measure failed, so the bench crashed
instead of measuring (no catch). Fix: the DC points and the reference currents are fitted first,
and the fit reads sit at fixed ratios to the trips that the DC currents give (7.4 times and a
ninth of the normal one, 1.8 times under and 11 times the verify one; at tt the same 20M, 300k,
50k and 1M); the model's own trip brackets are 50 kOhm-100 MOhm and 5 kOhm-2 MOhm. A slip that
moved the reference a hundredfold (a fold unit 0.4 um long instead of 4 um: DC verify trip
695 Ohm) still drove every fit read past vdd/2; the planted fault is the fold's input unit
doubled (mult=2), which halves k * I_ref. In CI's run of commit cc3f873 that fault still stopped
the bench at ss: the transistors' normal trip under it lay past 20 MOhm, the end of the trip
search's bracket (the faulty column read 1 even at 200 MOhm there), so every row of the bench
gave no value at ss and signoff counted no catch. A bracket of 200 kOhm to 200 MOhm did not
serve: the search then found no bracket within its resolution in 16 steps at tt. Fix: a trip
outside the bracket is a finding, not a failed simulation: the bench prints why, leaves out that
trip and its error (their rows have no value at that corner, which fails them) and prints the
rest; any other failure still ends it. With the fault (`signoff sim ... model` at each corner on a
copy with the patch applied) the bench printed at ss the model's verify trip 201.6 kOhm against
the transistors' 213.9 kOhm and no normal trip, and at tt, ff, sf and fs 234.4, 282.2, 292.8 and
193.4 kOhm against 247.1, 298.8, 312.5 and 200.7 kOhm: above the 160 kOhm of model_verify_trip
at every corner.

**N48. The routed sequencer quadrupled the supply bench's cost.** With the 1514 transistors of
the routed logic switching at every clock edge in place of the d_cosim model, bench supply at tt
took 1606 s of analysis against 414 s (9881 time points against 7037, 56,399 iterations against
21,608), and ran past its 20-minute limit. The limit is now 60 minutes and the cost is in the CI
table; i_read_ua rose from 93.6 uA to 153.2 uA, of which the logic draws about 52 uA idle with
the clock running and about 60 uA in reads (`signoff sim ... supply --corner tt`, the flow's
branch before merging).

**N49. The synchronised reset missed its removal check at ff.** The flow found 7 endpoints
0.043 ns short on removal at the fast corner before repair; its hold repair added two
dlygate4sd3 delay cells, and the fast corner's hold slack after routing is 0.142 ns.

**N50. Icarus 13 gaps met by the sequencer's benches.** `$isunknown` of a concatenation of
one-bit variables read 1 with both known (it works on a vector variable); string.getc does not
exist; a conditional mixing a string literal and $sformatf does not compile; a package variable
cannot be assigned by its scoped name. Fixes: XOR reduction against x, substr, if/else, package
functions that return values.

**N51. CI on two cores: the budget is missed, with five cuts made.** The two-core target is 90
minutes; `.ci/run` of commit cc3f873 needs about 229 minutes there by the bench costs of its
six-core run (434 core-minutes of benches, 15 of faults, about 8 of tests and build). Attempts,
each measured: (1) the whole-macro decks' truncation tolerance, centred edges and no bypass
(N38: a third of the time points); (2) the trip search's alter, false position and warm-started
histories (N32, N33); (3) signoff's .spiceinit in the command benches (N39); (4) forced time
points in bench model instead of a fine step ceiling (N42); (5) the extraction's coupling
capacitors lumped to ground, each into two grounded ones, tried on bench access at tt with the
extracted netlist of the run of 83556cd: 21.6 ms an iteration against 20.0 ms as extracted
(13.4 ms on the schematic), so the extracted slice's cost is not in its couplings and that cut
is dropped. Best figure: about 229 two-core minutes, 110 of them the ten whole-macro reads.
What is left: a start-up path that lets the 128-cycle warm-up shrink (the warm-up slack at sf is
136 ns, so without one no more than 13 cycles can go), and bench supply's routed logic simulated
apart from the macro under the same stimulus (a quarter of its present cost by N48's counts).

**N52. The decoder bench cost 110 s at tt, judged outside signoff.** It ran through a make
target with its own corner table and budgets (N20), and as a signoff deck it took 110 s of one
core: 256 separate access-gate loads (61 of its 80 s of transient in device loads) and a 20 ps
step ceiling over 205 ns (10,331 time points). Fix: the deck is a bench of
signoff/otptrim.toml with six rows; each word line's 16 gates are one device of m=16 (the same
figures to the last digit, 31 s), and a 0.2 ns ceiling with trtol 0.5 and reltol 1e-4 holds the
edges (2,016 time points; rise, fall and delay within 0.3 % of the 20 ps run, the unselected
peak within 1.3 %): 9 s of wall time for `signoff sim signoff/otptrim.toml wldec --corner tt
--samples 0`.

**N53. At a crossing corner, one mismatch sample reads a 1 GOhm cell as 1.** The crossing
record (doc/crossings.md: `make crossings` without bench trip, commit c311c6e) found row
read_1g_after1 missed at fs_rhi (fs, 1.98 V, 125 C, res and cap high), sample 22 of 30: DOUT
1.98 V after a 1 GOhm read that follows a 5 kOhm read. The currents are not the cause: the
column carries 0.20 of k_n I_ref at the decision (margin_leak's 3-sigma high end there is 0.22).
Rerun with the latch nodes saved (the same deck and seed): B - A is -28 mV at SAE, the side of
a "0", and the latch resolves to a 1; a 20 ps step ceiling gives the same, so it is the circuit,
not the step. Another draw at the same corner resolves a -32 mV differential to 0. Cause: the
normal range's "0" differential at SAE is only about 30 mV (k_n I_ref over one cycle on the latch
node), and the latch's mismatch offset at fs, 125 C reaches it. The locked fs (res and cap low)
passed its 30 samples. Fix, not yet made: a larger "0" differential (a larger k_n I_ref, within
the 500 kOhm margin's room of 3.3 x against 2 x, or less integration capacitance in the normal
range) or a smaller latch offset (larger MNA/MNB and MP1/MP2), and a row on the latch's offset
against the "0" differential with mismatch.
**N56. Judged in voltage, the warm-up rows overstated VREFN's slack fivefold at sf (design review
R22).** Cause: read_checker called a bias node settled once its voltage stayed within 1 % of its
value at the first read, but 1 % of VREFN (6.7 mV at tt) is several per cent of the mirror's
current: at tt, when VREFN is within 1 % (1133 ns after the start of the supply ramp), one
diode unit's current, the same device at the same gate voltage as each column's mirror unit, is
still 8.4 % short, and when VCLAMP is within 1 % (904 ns) the replica's read current is 3.0 %
off. Fix: the rows are judged in current. VREFN: the drain current of the refgen's diode unit
xrg.xmdu1 (k_n * I_ref, 121.4 nA at tt); VCLAMP and VBT: the drain current of the replica's
clamp xrg.xmrcl (I_ref, 1.949 uA at tt); each settled at the last time before the first read
(1485 ns) that it was more than 1 % off its value then, either way. The replica path carries
VCLAMP and VBT together as a cell's read path does, so its current is the read current that the
two set, and the measure does not separate them: warmup_vclamp and warmup_vbt take the same
figure. The refgen is a schematic in every bench (never extracted), so @m.xtop.xcore.xrg.xmdu1
.msky130_fd_pr__nfet_01v8[id] keeps its name under signoff. Slacks in current at tt, ss, ff,
sf and fs (`signoff sim signoff/otptrim.toml read_checker --corner C --samples 0`, extracted
slice, warm-up of 128 cycles unchanged, BUSY falling at 1480.6 ns): VREFN 145.6, 107.5, 127.1,
27.2 and 345.1 ns (by voltage in the same runs 347.3, 318.2, 312.0, 136.3, 534.6); VCLAMP and
VBT 457.1, 436.2, 340.6, 327.0 and 605.8 ns (VCLAMP by voltage 576.6, 550.2, 520.5, 444.7,
705.1). Every row holds at every corner, with 0 bits wrong in 32 reads at each, but VREFN's
slack at sf is under three cycles: a warm-up three cycles shorter would not cover it.

**N58. Bench supply in two runs: the macro with d_cosim, the routed logic alone.** Cause of its
cost (N48): the routed logic's edges set the time step of the whole macro; alone it takes 55,317
of the whole run's 56,399 iterations, and in the whole run each of them solves the core too.
Fix: benches/supply.tcl runs the macro with the d_cosim sequencer (benches/supply.sp) and
otp_seq_routed alone (benches/supply_logic.sp) under the same stimulus, side by side, one thread
each, and adds their mean VDD currents; the logic's outputs carry the wrapper's buffer inputs
(on a supply of their own) and 5 fF of wire each, the flow's SDC estimate. At tt (`signoff sim
signoff/otptrim.toml supply --corner tt --samples 0`, this machine shared with three other
workers): i_read_ua 154.99 uA (93.62 macro, 61.37 logic) against 153.20 uA from the whole macro
in one run (the deck of commit 70c1f32, same session), 1.2 % above; i_idle_ua 94.69 against
94.56; i_vpp_ua 6.997 in both; the 8 words read right. Of the 1.79 uA, the wire estimate, which
the whole run did not have, is 1.12 uA (run 2 without it: 60.26 uA, a sum 0.44 % above). The 13 outputs' 147 edges from 300 ns to
2290 ns come in the same number and order in both runs, the routed ones 0.18 to 0.49 ns after
d_cosim's (CSEL high throughout in both), and the bench checks this on every run. Cost: 12.6
minutes wall, run 1 520 s of analysis (7037 time points), run 2 741 s (9717 points), 21.1 CPU
minutes in all, against 29.5 minutes (1746 s of analysis) for the whole run. Device bypass in run
2 changed nothing (673 s against 689 s, the same points and figures). Run 2, the logic's 230
clock cycles, now bounds the bench.

**N59. Bench supply's edge check refused CSEL, which never moves.** The first check asked each
of the sequencer's outputs for at least one edge in the window, and the bench's first run at tt
stopped there: CSEL stays high through the supply schedule's reads, in both runs. Fix: each
line's level at the window's start is compared as well; a line may hold its level in both runs,
and some line must have an edge.

**N61. The column bench did not hold the verify trip for the core (R20, R21).** Bench core_verify
(victims at 0.98 and 1.02 times the column's trip, read in the whole core with its 16 extracted
slices) at tt, on the circuit of 70c1f32: 3 of its 6 reads were wrong. The first read after an
idle read 1 at 1.02 T: VREFN fell 1.36 mV from E0 to SAE, the 16 bleed stacks' channels forming
as PARK fell at E1 (their gates hung on VREFN). Beside 15 cells of 5 kOhm VREFN fell 2.2 mV and
VCLAMP 9.3 mV. Fix 1: the bleeds' gates on VBLD, a line of their own (slice port, a metal3 bus
across the slice), fed from VREFN through the refgen's RB1-RB2 (186 kOhm): no DC current, and the
stacks' charge reaches VREFN over 0.26 us. VREFN's idle dip fell to 0.25 mV and the idle reads
came right (shift +0.8 % at tt, -0.1 % at sf), but beside the aggressors the 0.98 T victim read 0
at tt and sf (VCLAMP 9.1-9.3 mV down), and after a word of 5 kOhm the 1.02 T victim read 1 at tt
(+2.4 %): VCLAMP was still 6 mV high from that read's release.

**N62. VCLAMP was an 84 kOhm node.** The string RT1-RT4 (372 kOhm) against the diode MD
degenerated by R_C (16 + 93 kOhm) set VCLAMP's source impedance near 84 kOhm, with about 1 pF on
it: each strong column's bit line falls about 0.2 V when its word line rises, and its clamp's
C_gs (about 2.8 fF) takes 0.6 fC from VCLAMP; 15 of them, 9 mV, recovering in about 84 ns, so the
dip lasted through SAE and a release kick reached the next read. Fix 2: the string and R_C at a
quarter of their length (I_b 2.3 -> 9 uA, about 7 uA more from VDD), four diode twins MD1-MD4 so
that each keeps the clamp's current density (V_BL unchanged), and CCL at four units (3.2 pF): the
time constant stays about 90 ns (power-up settling as before) and each kick is a quarter. At tt
and sf every read came right, shifts within +1.2 % (tt: idle +0.7, aggr +0.2, after5k +1.2 %;
sf: -0.1, -0.2, +0.6 %); VCLAMP's dip beside the aggressors 2.6-2.7 mV, VREFN's 0.6-0.7 mV.

**N63. A fixed time after SAE is not the same instant in the core.** core_verify first took the
latch differential at E3 + 0.4 ns, as bench trip does on one slice. In the core one buf_8 drives
SAE into 16 slices, so its edge is later and slower: at E3 + 0.4 ns the latch had not begun to
amplify, and the differential (-6 mV, the integrated one) disagreed with the read (1). Taken
0.3 ns after SAE's own rise at half vdd it agreed at tt, sf, ff and fs, but at ss (-40 C, 1.62 V)
the latch was still integrating its own offset there: every read right, yet an estimated shift
of -2.3 to -2.8 %. At 0.5 ns the ss waves give 0.0 to +1.3 % (read off the waves by hand), with the reads. It is taken at
0.5 ns; the shift is an estimate, the reads are the row's verdict.

**N64. Centring R_ref on the samples of the circuit as it stands.** The verify window's high end
is now taken beside 15 cells of 5 kOhm (after a "1") and its low end beside unprogrammed cells
(after a "0"), R23. At sf, 125 C, the 15 cells' leakage moved no trip by more than 0.4 % (30
samples; the unselected access transistors leak about 0.1 nA each against a verify reference of
about 2.5 uA). R_ref at 86 um (from 84, by the last landing's samples) gave, with 30 samples,
62.55 kOhm at ss (mean 84.3, sigma 7.2 kOhm) and 158.54 kOhm at sf (mean 122.3, sigma 12.1 kOhm,
two samples near 151 kOhm) at 3 sigma: 4.3 % and 0.9 % of room. The samples are not those of the
last landing: the new devices of the reference (MD2-MD4, RB1-RB2) shift which mismatch draw
falls on which device, so the same seeds give another set of 30, and the 3-sigma ends of 30
samples move by several per cent between sets. R_ref is 84.5 um, which puts about 2.5 % of room
on each end of that set (`signoff sim signoff/otptrim.toml trip --corner ss --samples 30`, and
sf).

**N65. The read current rose from 153.2 to 178.8 uA.** In the run of dae8527 bench supply gave
99.1 uA for the macro (93.6 in N48's d_cosim run: the stiffer VCLAMP of N62 adds its 7 uA of
bias, less a little elsewhere) and 79.6 uA for the routed sequencer alone, which the split of
N58 had measured at 61.4 uA before the read spacing change of N55 (131 logic cells against 128;
the flow at NUM_CORES=8). Which of the logic's cells draws the rest was not analysed. The row's
limit is 400 uA; the datasheet names the worst read, 223.4 uA (a verify read of the all-5 kOhm
word).

**N71. The decision bench: draws, cost and where it runs.** Bench decision puts 16 slices in one
deck, each its own mismatch draw, two groups of 8 each with its own reference, divider and kit
buffers, and bisects each slice's cell conductance over 10 transients of 160 ns (the leak bench's
history: a 5 kOhm verify read, then the read judged). A signoff row needs two samples or more, so
row decision_margin takes two runs of 16 draws (32 in all), each run's margin held to 6. Cost,
priced before adoption at fs, fs 1.98 V, sf and ss with six runs sharing this machine: 5.5-7.5
minutes a run (memory 1.6 GB a run); in the clean-clone .ci/run of 6ef97a0, on one core beside
otptrim's seven, 49.1 core-minutes for the eight runs, 5.5-7 minutes each. The
crossing corners (fs at 125 C with res and cap high) are not the specification's five: in
signoff/otptrim.toml every locked row without a corner list (checker, mixed, access, model_access)
would run at them too, about 90 core-minutes more, so they sit in signoff/otp_decision.toml with
the decision row and the crossing cases (read_1g_after1_xing, margin_leak_xing, 30 samples), whose
limits are the project's; `make test` runs it on one core beside otptrim's run on the others.
The worst corner of the decision, by `make decision-sweep` on the circuit of 6ef97a0 (fifteen
corners, every process at 1.62 V hot and cold with res high, and five others; doc/decision-sweep.md):
fs at 125 C and 1.62 V (a slice reads a 1 GOhm cell as 1; the other run 0.98 sigma), then fs at
125 C, 1.62 V, res low (1.75-1.84), fs at 1.98 V (1.85-2.08) and ff at 125 C, 1.62 V (2.59-2.71):
the hot, slow-nfet corners at the low supply, where k_n I_ref is least. Row decision_margin runs at
the first of them.

**N72. The verify window's low end missed over draws that R_ref was not centred on.** Row
verify_trip_ends takes the trip after a "1" over 120 draws at ss and at sf, from bench trip_ends:
bench trip's column with the reference after the column in the deck, so that a seed's draws fall on
other devices than bench trip's. On the circuit of e326742 (`signoff sim signoff/otptrim.toml
trip_ends --corner ss,sf`, commit 5f4674e) it missed: ss 58.68 kOhm at 3 sigma (mean 81.34, sigma
7.55 kOhm, 9.3 %), sf 156.61 kOhm (mean 118.91, sigma 12.57, 10.6 %). Cause: R_ref had been centred
(N64) on the 30 samples that verify_trip judges, and the two ends of the larger set stand 2.669
apart against the window's 2.667, so no length holds both. Attempt 1, R_ref alone at 85.67 um (the
same 120 draws on an edited netlist): 59.41 and 158.68 kOhm, the low end still missed. Where the
spread comes from (ss, schematic slice, seeds 101-140, the kit's mismatch switched off in one block
at a time by a subcircuit parameter MC_MM_SWITCH=0 on an edited copy of the run's netlist, bench
trip_ends run by hand on it): 10.2 % in all; off in otp_refgen 6.9 %, in otp_sa 7.7 %, in otp_clamp
8.8 %, in otp_cell 10.3 %. The reference's share rests on one replica path of minimum unit devices.
Fix: four replica paths (MRCLn, MRCSn, MRATn, MRBTn, each into its own RREFn) whose currents add in
a fold input of four 4 / 4 um units (MP1A-D, 1:1 into MP2A-D): one path's mismatch counts a quarter,
and nominally nothing moves (bench margin at tt: i_ref_n 0.11963 against 0.11962 uA; trip_ends
94.707 against 94.723 kOhm). A single 16 / 4 um input in place of the four units moved I_ref by 13.5
% (a size the kit models apart, by all signs; not analysed further): the fold input is four units of
the output's size. On the extracted slice, the row's 120 draws, edited netlists: sigma 8.4 % (ss)
and 10.0 % (sf) with four paths, 8.2 and 9.9 % with eight, 8.0 and 9.8 % with the reference's
mismatch off; four are drawn, the rest is the slice's (the latch's offset and the column clamp).
R_ref is 85.5 um, centred on 120 other draws of bench trip_ends (`--seed 3`): 60.99 and 157.38 kOhm
at 3 sigma. On the row's own draws, in .ci/run of 2fe3b2f: 62.15 kOhm (ss, mean 82.15, sigma 6.67)
and 155.82 kOhm (sf, mean 120.10, sigma 11.91), 3.6 % and 2.6 % of room; verify_trip's 30 samples
64.11 (ss) and 150.25 kOhm (sf), after a "0" 64.15 and 150.50 (so trip_ends takes one history). The
same run: the four paths draw 5.6 uA more (bench supply's macro 104.7 against 99.1 uA at tt; read
current 184.3 uA); VREFN's warm-up slack 76.3 ns at sf (51.5 before); warmup_vbld's slack -2.51 ns
at sf and met elsewhere (-3.55 to +5.55 ns before, missed at four corners; why it moved was not
analysed); every other row met as before. The read decision at fs, 125 C, res high (a listed miss)
with the same draws on both circuits (the old reference rebuilt inside the new one's devices, paths
2-4 and MP1B-D cut off, RREF1 at 84.5 um, so every slice keeps its draw): 1.98 V 1.71 and 1.54 sigma
before, 1.55 and 1.51 after; 1.62 V: one slice reads a 1 GOhm cell as 1 in both runs on both. At
1.98 V the change is -9 % and -2 %, within a tenth; R_ref's 1.2 % less I_ref takes about as much off
D at 0.5 x, and each group's reference draws anew (the two parts were not separated). The previous
run's figures (2.08 and 1.85) are other draws: the new devices shift every slice's draw. Bench
trip_ends searches a 40-250 kOhm bracket: 9.2 middle steps a run in that CI run against 10.8 over 20
kOhm-1 MOhm (24 draws compared, the trips alike within the search's 0.5 %); its 240 runs cost 44.1
core-minutes there (README, CI cost).
