* Column fixture shared by the margin, leak and trip benches: one column (otp_slice) with the
* reference (otp_refgen) and the blocking-gate divider (otp_btdiv), and two reads at 100 MHz in
* the order of the read sequencer: read 1 on word line WL1 from e0, read 2 on WL0 from
* e0 + 10 tck. In each read: E1 word line up and bleed off (PARK low), E2 release (PRE_N high),
* E3 SAE, E4 to E6 output latch open (LAT), E7 all released. The column starts from its
* operating point, the settled idle state of a long pause: BL parked by the bleed.
* Each read's range is set at its E0, as the sequencer sets RSEL: read 1 in vrs1, read 2 in vrs
* (0 normal, 1 verify), so a bench can put a range change right before its measured read.
* The including deck writes ROX0 (af0 to 0, the cell of row 0, read 2) and sets r1 (row 1, read 1), runs (the
* other 14 cells), vrs1 and vrs, and the output latch's initial state (.ic on XS's XSA/Y1 and
* XSA/Y2), whose names differ between the schematic and the extracted slice.
* Reference and divider before the column: a sample's draws follow the deck's order.
XBT vppm vbt 0 otp_btdiv
XRG vddm 0 vbt vclamp vrefn vbld otp_refgen
.include column_slice.inc
