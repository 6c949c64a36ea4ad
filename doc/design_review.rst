Otptrim: the design review table
================================

One row for each finding of the design reviews (R1-R12 on the architecture, R13-R14 on the first
circuit, R15-R19 on the architecture of the later steps, R20-R24 on the built read macro, R25-R29
on the plan of the page program, R30-R33 on the read decision, R34 on the verify window) and for
the three cases of the architecture's second review, each with the run, row or test that shows it. Which runs passed,
at which corners, is in the README's results, with the run that made them; nothing here claims
more than the bench named was built to show.

.. list-table::
   :header-rows: 1
   :widths: 6 24 56 14

   * - id
     - finding, in short
     - shown by
     - status
   * - R1
     - output latch closed on the precharge edge; bridges drove 32 gates with no driver
     - read_checker, read_mixed (rows checker, mixed): the sequencer (rtl/otp_seq.sv) drops LAT at E6, one cycle before WLEN, SAE and PRE_N at E7; every control line leaves the sequencer through a kit buffer (spice/otp_seq_cosim.spice); reset drops VALID. The directed sequencer test (tests/rtl/otp_seq_tb.sv) and the co-simulation smoke test (tests/sim/seq_cosim.sp) check the edge order and fail a sequencer whose latch closes a cycle early (make seq-fault-check). seq_bench (benches/seq_bench.sv, against the real-number model) checks at every cycle that WLEN, SAE and PRE_N fall only after LAT has been low a cycle and that LAT rises only with them up, and that reset drops VALID at once.
     - built
   * - R2
     - reference not settled at the first read after reset and after a range change
     - read_checker and read_mixed start from power-up and take their first read right after the warm-up count; they print settle_vrefn_ns, settle_vclamp_ns, settle_vbt_ns and ready_ns, and read_checker also the settling in current (settle_imirror_ns: a refgen diode unit's drain current, the mirror's; settle_iref_ns: the replica clamp's, I_ref; each within 1 %, N56); the project's rows warmup_vrefn (mirror current), warmup_vclamp and warmup_vbt (both the replica current) hold each under ready_ns at every corner. The reference is always on and does not depend on the range; RSEL switches only drains (MRS, MRD in otp_sa), design notes N7, N8; VREFN charges through the fold, four times I_ref, so that it settles within the warm-up (N26).
     - built
   * - R3
     - access measured at the SA node; a 1 GOhm read resolves late
     - access (t_access_ns, t_access0_ns): word line at 50 % to DOUT settled, with the output latch transparent from E4; the latch resolves at SAE (E3) for every cell, so t_access0 is no longer a C*V/I tail.
     - built
   * - R4
     - BL drained to 0 V by a "1" read, tail current in the next read
     - leak (ratio_leak): a transient that reads a 5 kOhm row and then the 1 GOhm row, taken at the decision; the latch is cut from SN while it regenerates (ISO), and a bleed (otp_clamp MB1-MB3, switched by PARK) parks BL between reads.
     - built
   * - R5
     - BT becomes the clamp at fs, -40 C
     - margin prints v_bl_v and bt_overdrive_v (V_GS - V_T of the selected BT) at every corner; VCLAMP tracks the clamp's V_GS (otp_refgen MD), and the BT is in the replica.
     - built
   * - R6
     - deciding columns kick VREFN and VCLAMP; single-SA benches cannot see it
     - read_mixed at every corner and in both ranges, with the aggressor words 13 and 14; the dummy clamp cascodes each mirror output, MSR keeps the mirror saturated through the latch phase, CCL and CRN decouple VCLAMP and VREFN.
     - built
   * - R7
     - margin ratio falls at ss/fs; one small unit gives 13-15 % sigma
     - margin_500k (30 samples, 3 sigma, every corner): k_n is one 0.5 / 8 um unit of 16 in the diode, each a separate matched instance.
     - built
   * - R8
     - read current lacked terms; gates idling at mid-rail
     - supply (i_read_ua) covers both ranges; only LAT-gated input pairs read the SA's nodes; the sequencer in bench supply is the stock flow's routed netlist of kit cells as transistors (spice/otptrim_routed.spice, make flow), so i_read_ua holds the logic (N48); its wires' capacitance is not in the netlist.
     - built
   * - R9
     - CI time
     - The README's CI table (each bench's core-minutes on this machine, the whole .ci/run on 8 cores and under taskset -c 0,1); whole-macro decks use KLU and a 5 ns step ceiling (N9, N27); the cost cuts of R14 and R18.
     - built; see R14
   * - R10
     - verify trip spread by res corner and temperature; stretch out of reach
     - verify_trip (30 samples, 3 sigma, every corner), verify_trip_stretch printed; R_ref of the same unit as the other poly resistors, centred in 60-160 kOhm.
     - built
   * - R11
     - divider current at res low, -40 C; output latch loaded one node only
     - supply prints i_vpp_ua; the divider is 2 x about 220 kOhm; the output latch loads A and B with one equal gate each (otp_sa MM1, MM2).
     - built
   * - R12
     - sf/fs reasons swapped
     - the corners are the locked ones, with the corrected reasons; margin_leak and verify_trip run at all five.
     - built
   * - R13
     - the verify trip depended on what the column read before (the output latch's stored data set the gate load on A and B)
     - Fixed at the cause (N29): the output latch's input nfets are sourced at VSS under a drain-side LAT switch. Bench trip searches both histories in each sample's one run (benches/trip_circuit.sp): row verify_trip after a 5 kOhm "1", the project's row verify_trip_after0 after a 1 GOhm "0", 30 samples at every corner. `make trip-history` (doc/trip-history.md) records the trip nominal at every corner after a "1" and a "0" read, with and without a range change, and the normal range's trip in both histories. Rows read_500k_after0 (margin: a 500 kOhm read whose output latch held a "0") and read_1g_after1 (leak: a 1 GOhm read after a 5 kOhm "1", 125 C), every sample.
     - built
   * - R14
     - CI cost, measured on a loaded host
     - Cut at the source: the trip search alters the cell's resistor instead of re-expanding the netlist, places its steps by false position and starts a later history from the one before (N32, N33); the whole-macro benches' cuts (N34 on). The README gives each bench's core-minutes and the whole .ci/run in a clean clone under taskset -c 0,1 and on all cores.
     - cuts built; the two-core target (90 minutes) is not met: signoff/pending row ci_two_cores
   * - R15
     - a schematic-only fault patch on a drawn block leaves the extraction unchanged or breaks LVS
     - Both planted circuit faults sit in otp_refgen, which stays a schematic, so each patches the schematic alone and the netlists carry it: the reference resistor's slipped length (tests/faults/refgen_rref_length.patch, caught by verify_reads_60k) and the fold's input unit doubled (tests/faults/refgen_fold_mult.patch, caught by model_verify_trip). A fault inside the drawn slice would patch layout/otp_slice.tcl and the schematic together; the layout fault (tests/faults/layout_tail_via.patch) is caught by lvs in signoff/otp_slice.toml.
     - built
   * - R16
     - @m probes name no device once the slice is extracted; a deck that includes the slice's schematic would keep it
     - margin and leak are command benches (benches/probed.tcl) that find each compared device and inner net in $SIGNOFF_NETLIST by its terminal nets (tools/devfind.tcl, tests in tests/devfind) and fail on no match or several; the trip bench finds its inner nets the same way. `make probe-compare` showed the new figures equal the @m figures on the schematic within 0.0 % at the five corners. No bench or level includes spice/otp_slice.spice: otp_slice is a listed cell with its layout, and each command bench logs which view it simulated (flat: extracted).
     - built
   * - R17
     - access is set by the clock, so a model with currents wrong by 2x still matches
     - The model's DOUT follows the output latch (rtl/otp_model.sv); bench model (benches/model.tcl) compares, at every corner, besides access (model_access): the decision time from SAE at 500 kOhm and 1 GOhm (model_decide_500k, model_decide_1g) and the normal and verify trips in the worse history (model_trip_normal, model_trip_verify), each within 15 %. The parameters come from DC points and reads at other resistances than those compared (N43-N47). The fold fault (I_ref halved) moves the model's verify trip from 90 to 234 kOhm (transistors 94 to 247 kOhm) and fails model_verify_trip, and the model's normal trip there is 36 % off the transistors' (model_trip_normal fails too).
     - built
   * - R18
     - the two-core budget does not close with the cuts named
     - The README's budget table, bench by bench, in two-core minutes, with the cut that pays for each and this step's additions (bench model, the two model-moving and logic faults, the flow twice, the routed logic in supply). Lumping the extraction's coupling capacitors to ground was tried on bench access and saved nothing (20.0 against 21.6 ms an iteration).
     - the table is in the README; the budget does not close on two cores (signoff/pending row ci_two_cores)
   * - R19
     - a reset synchroniser moves the end of the warm-up by two edges
     - The reset is released through a two-flop synchroniser and WARMUP counts its two edges, so BUSY falls and the first read is taken at the same edges as before (N41): read_checker at tt read every word. seq_bench checks that the first read after each reset, RD held high, is taken at edge WARMUP + 1 (129) after RST_N rises (28 such reads in its run); the directed test and the co-simulation smoke test check the reset levels through the synchroniser's two edges.
     - built
   * - R20
     - the bleed stacks' gates hang on VREFN: 16 columns dip it 2-5 mV at E1 of every read
     - The bleeds' gates sit on VBLD, VREFN through 186 kOhm in otp_refgen (RB1-RB2), a metal3 bus of its own in the drawn slice (N61). Bench core_verify (the whole core, 16 extracted slices) reads victims at 0.98 and 1.02 times the column bench's trip in the verify range, first read after 1 us of idle, at every corner: the project's row core_verify_trip. It prints VREFN's dip from E0 to SAE (vrefn_dip_idle_mv: 1.36 mV at tt before the fix, about 0.25 mV after).
     - built
   * - R21
     - a word's strong cells move VCLAMP and VREFN in a victim's verify read
     - VCLAMP's source impedance cut from about 84 to about 21 kOhm and its decoupling raised to 3.2 pF in otp_refgen (N62). core_verify's second and third histories: the victim beside 15 cells of 5 kOhm, and right after a word of 16 cells of 5 kOhm, at every corner (row core_verify_trip); VCLAMP's dip beside the aggressors 9.3 mV at tt before, about 2.7 mV after.
     - built
   * - R22
     - the warm-up rows judged settling in voltage, not in the mirror's current
     - read_checker takes VREFN as settled when the drain current of a reference diode unit (the same device at the same gate voltage as each column's mirror unit) stays within 1 % of its value at the first read, and VCLAMP and VBT when a replica clamp's current (one of four), the read current that the two set together, does (both rows print that one figure); rows warmup_vrefn, warmup_vclamp, warmup_vbt at every corner, with the 128-cycle warm-up kept (N56).
     - built
   * - R23
     - the verify window's ends: the low end on thin margin, the high end taken beside unprogrammed cells
     - Bench trip's two histories: after a 5 kOhm "1" with the column's other 14 cells at 5 kOhm (verify_trip, the high end) and after a 1 GOhm "0" with them unprogrammed (verify_trip_after0, the low end), 30 samples at every corner; R_ref centred between the ss and sf ends (85.5 um), on 120 draws of bench trip_ends (--seed 3) that no row takes; row verify_trip_ends holds both ends over 120 other draws (N64, N72). The datasheet gives how many sigma each end stands from its limit.
     - built
   * - R24
     - what the project feeds the sign-off command
     - (a) The decoder bench is a bench of signoff/otptrim.toml with its rows (wldec_rise, wldec_fall, wldec_delay, wldec_selected, wldec_unselected at every corner, wldec_idle at tt; N52), and mk/wldec.mk keeps no corners and no judge; `make crossings` runs records/crossings.toml (the locked limits and the project's configuration with nine crossing corners added) and reads signoff's own table (tools/crossings.tcl judges nothing). (b) The review table and the design notes cite no file outside the project. (c) tests/access/rc_ladder.sp: steps through RC sections in ngspice, delays worked by hand, in make unit-test. (d) tests/model: bench model run whole on a stand-in for ngspice, a trip outside its bracket leaving out only that trip; the faults' catch is recorded from the final run (records/faults.txt). (e) README and datasheet say that model_access compares the clock-set access and that the decision times and trips carry the model's accuracy. (f) signoff/pending row ci_aim_30min. (g) the datasheet names the worst read's current beside read_current.
     - built
   * - R25
     - the drawn cell cannot carry the planned program current
     - Not built: the page program's circuits (signoff/pending, page_program_circuits).
     - open
   * - R26
     - one WP for the whole array stresses the unselected cells of a programming column
     - Not built: WP by row with a driver per row (signoff/pending, page_program_circuits).
     - open
   * - R27
     - the breakdown bench model runs away with the time step
     - Not built: the program benches' breakdown model (signoff/pending, page_program_circuits).
     - open
   * - R28
     - the verify read would run with the program circuits on the bit lines
     - Not built: the program loop's release step (signoff/pending, page_program_loop).
     - open
   * - R29
     - the program rows' cost, WP's read return, idle current, disturb margins between unbroken cells
     - Not built (signoff/pending, page_program_circuits, power_down).
     - open
   * - R30
     - the normal range's "0" decision stood on about 2.6 sigma of the latch's offset
     - Bench decision (benches/decision.tcl, tested in tests/decision): 16 slices in one deck, each its own draw, two runs at each corner (32 draws); the offset's mean and sigma by bisecting each slice's cell, D at SAE for a column at 0.5 x and 2 x of k_n I_ref, and the margin in sigma; row decision_margin (signoff/otp_decision.toml, at least 6) at fs 125 C res high at 1.98 and 1.62 V, sf and ss; the crossing cases as rows read_1g_after1_xing and margin_leak_xing (30 samples at both crossing corners). Not met on the circuit as it stands (signoff/pending): three attempts reached 6.2 sigma at the worst corner and cost three locked or met rows elsewhere, and were reverted (N68). The worst corner found by hand with the bench over fs 1.98 V, fs 1.62 V, sf and ss (125 C, res high for fs): fs at 1.62 V, a corner of the row, which `make decision-sweep` over fifteen corners confirms (doc/decision-sweep.md).
     - open
   * - R31
     - the drawn slice cut the "0" signal 2.5 times and moved the offset towards "1"
     - One deck on the schematic and the extracted slice (bench decision, --schematic), and copies of the extraction edited by hand: the nodes' jump above VDD at PRE_N's rise, with the equaliser's and the precharge pfets' conduction there, cuts the signal (N66); SR's jump into B through 0.116 fF as MSR fires sets the mean offset (removing that coupling moved it from -11.1 to -1.8 mV, N67). The fixes tried (no equaliser, a twin keeper MSN) were drawn (LVS clean, matched nets within 0.03 fF) and then reverted with the attempts of N68; the latch is not redrawn.
     - open
   * - R32
     - what the landing claims: supply's sums, supply's wrong reads, core_verify's worst, the listed misses, unit-test in a fresh clone
     - (a) tests/supply: bench_sums and bench_sum_wave, unequal currents in the two runs, each printed sum worked by hand. (b) coreshift::worst, tested with unequal shifts, the largest negative, in both orders, and bench core_verify run whole on them. (c) Bench supply exits 1 on any wrong bit (test bench_wrong_reads). (d) signoff/pending lists the stretch miss with its figure and the crossing record's age (`make crossings` with bench trip ran on the attempt circuit of N68, since reverted). (e) The supply tests run the bench in a tree of their own with stand-ins for the built files: `make unit-test` passes in a fresh clone with no build.
     - built, (d) in part
   * - R33
     - VBLD has no warm-up row
     - read_checker prints warmup_slack_vbld_ns, a bleed's current on a probe stack of the bleed's devices, gate on a copy of VBLD; row warmup_vbld at every corner. It is missed (slack -0.85 to -3.55 ns at four corners, N70) and stands in signoff/pending with the fix named.
     - open
   * - R34
     - verify window's low end missed over draws that R_ref was not centred on
     - Row verify_trip_ends (bench trip_ends, 120 draws at ss and sf); four replica paths in otp_refgen, R_ref 85.5 um centred on other draws (N72).
     - built
   * - C1
     - the reference after a range change (the verify units' gate charge kicked VREFN by 13 mV)
     - Current steering of the verify units to a dump clamp and the SR keeper (N7, N8). Rows verify_trip and verify_trip_after0 (the trip bench's history read is in the normal range, so every trip is taken right after a normal-to-verify change), margin_leak (its 1 GOhm read follows a verify read) and read_mixed (the range alternates on every read); doc/trip-history.md records the trip with and without the range change.
     - built
   * - C2
     - the idle bit line creeps up
     - A PARK-switched bleed in each column parks BL between reads; the margin bench reads its first 500 kOhm cell straight out of the settled idle: the project's row margin_500k_idle.
     - built
   * - C3
     - warm-up from power-up
     - The read benches start from 0 V supplies and take their first read right after the warm-up; the fold's four times I_ref into a 64-unit diode (N26, N72). The project's rows warmup_vrefn, warmup_vclamp and warmup_vbt hold the warm-up's slack over each settling time at every corner, judged in current: the mirror unit's and the replica path's drain currents within 1 % (N56; VCLAMP and VBT both take the replica current).
     - built

Cases C1-C3 were found by reading the architecture and the specification after its first review,
and each was checked against the circuit with the shortest simulation that shows it.
