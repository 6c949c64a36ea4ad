# Otptrim review table

One line for each finding of the plan's design review (R1-R12, in the specification's
design-review record), naming the bench, row or test that shows it fixed, or "not yet" with the
step that will. The cases of the plan's second review are in doc/design_review.rst. Which runs
passed, at which corners, is in the README's table of results; nothing here claims more than the
bench named was built to show.

| id | finding, in short | shown by | status |
|---|---|---|---|
| R1 | output latch closed on the precharge edge; bridges drove 32 gates with no driver | read_checker, read_mixed (rows checker, mixed): the sequencer (rtl/otp_seq.sv) drops LAT at E6, one cycle before WLEN, SAE and PRE_N at E7; every control line leaves the sequencer through a kit buffer (spice/otp_seq_cosim.spice); reset drops VALID. The directed sequencer test (tests/rtl/otp_seq_tb.sv) and the co-simulation smoke test (tests/sim/seq_cosim.sp) check the edge order and fail a sequencer whose latch closes a cycle early (make seq-fault-check). | built; the self-checking bench against the model (seq_bench) not yet: third step |
| R2 | reference not settled at the first read after reset and after a range change | read_checker and read_mixed start from power-up and take their first read right after the warm-up count; they print settle_vrefn_ns, settle_vclamp_ns, settle_vbt_ns and ready_ns, and the project's rows warmup_vrefn, warmup_vclamp and warmup_vbt hold each settling time under ready_ns at every corner. The reference is always on and does not depend on the range; RSEL switches only drains (MRS, MRD in otp_sa), design notes N7, N8; VREFN charges through a 1:4 fold so that it settles within the warm-up (N26). | built |
| R3 | access measured at the SA node; a 1 GOhm read resolves late | access (t_access_ns, t_access0_ns): word line at 50 % to DOUT settled, with the output latch transparent from E4; the latch resolves at SAE (E3) for every cell, so t_access0 is no longer a C*V/I tail. | built |
| R4 | BL drained to 0 V by a "1" read, tail current in the next read | leak (ratio_leak): a transient that reads a 5 kOhm row and then the 1 GOhm row, taken at the decision; the latch is cut from SN while it regenerates (ISO), and a bleed (otp_clamp MB1-MB3, switched by PARK) parks BL between reads. | built |
| R5 | BT becomes the clamp at fs, -40 C | margin prints v_bl_v and bt_overdrive_v (V_GS - V_T of the selected BT) at every corner; VCLAMP tracks the clamp's V_GS (otp_refgen MD), and the BT is in the replica. | built |
| R6 | deciding columns kick VREFN and VCLAMP; single-SA benches cannot see it | read_mixed at every corner and in both ranges, with the aggressor words 13 and 14; the dummy clamp cascodes each mirror output, MSR keeps the mirror saturated through the latch phase, CCL and CRN decouple VCLAMP and VREFN. | built |
| R7 | margin ratio falls at ss/fs; one small unit gives 13-15 % sigma | margin_500k (30 samples, 3 sigma, every corner): k_n is one 0.5 / 8 um unit of 16 in the diode, each a separate matched instance. | built |
| R8 | read current lacked terms; gates idling at mid-rail | supply (i_read_ua) covers both ranges; only LAT-gated input pairs read the SA's nodes; the figure states that the sequencer's logic is left out while it runs by d_cosim. | built; the routed sequencer netlist in the supply bench not yet: third step |
| R9 | CI time | each bench's cost in the README's table, measured on this machine; whole-macro decks use KLU, device bypass and a 5 ns step ceiling (design notes N9, N27). A whole-macro read costs about 11 core-minutes at tt, over the plan's 8: listed in signoff/pending. | built; budget missed |
| R10 | verify trip spread by res corner and temperature; stretch out of reach | verify_trip (30 samples, 3 sigma, every corner), verify_trip_stretch printed; R_ref of the same unit as the other poly resistors, centred in 60-160 kOhm. | built |
| R11 | divider current at res low, -40 C; output latch loaded one node only | supply prints i_vpp_ua; the divider is 2 x about 220 kOhm; the output latch loads A and B with one equal gate each (otp_sa MM1, MM2). | built |
| R12 | sf/fs reasons swapped | the corners are the locked ones, with the corrected reasons; margin_leak and verify_trip run at all five. | built |
