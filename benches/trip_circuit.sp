* Circuit body of bench trip: the verify-range read of one column, for tools/tripsearch.tcl.
* Column fixture (column.inc): read 1 reads row 1 in the normal range, read 2 the cell under
* test (row 0, oxide {rcell}) in verify, right after the range change. Row 1 is the history: a
* 5 kOhm "1" with the other 14 cells at 5 kOhm too (first, figure r_trip_kohm: the window's high
* end, where the column's leakage adds to the cell's current), or a 1 GOhm "0" with the other 14
* unprogrammed (r_trip_after0_kohm: its low end), both searched in the one run of each sample.
* The decision is DOUT 5 ns after read 2's output latch opens (E4 = 160 ns): high for a
* low-resistance cell. The interpolant is the latch's differential B - A 0.4 ns after SAE
* (E3 = 150 ns), once the latch has begun to amplify it with its own offset: near the trip it is
* about 5 times the integrated differential and crosses 0 where the read flips (sf, nominal:
* 127.0 kOhm reads 1 with +2.5 mV, 127.6 kOhm reads 0 with -1.0 mV). The search alters rcell and
* restarts from the operating point, so every step is the same two reads on the same sample.
*@ measure meas tran dout_v FIND v(dout) AT=165n
*@ threshold 0.5*vdd
*@ one above
*@ interp let dlat = v({@b}) - v({@a}); meas tran dlatch FIND dlat AT=150.4n
*@ ithreshold 0
*@ tran tran 0.5n 166n 0 2n
*@ save v(dout) v({@a}) v({@b})
*@ instance XS otp_slice
*@ net a XSA/A
*@ net b XSA/B
*@ net y1 XSA/Y1
*@ net y2 XSA/Y2
*@ history after1 r1=5k runs=5k
*@ history after0 r1=1G runs=1G
.param r1=1G runs=1G vrs1=0 vrs=1
.include $ROOT/benches/column.inc
ROX0 af0 0 {rcell}
* The output latch starts in a defined state (DOUT low), as after a reset.
.ic v({@y1})={vdd} v({@y2})=0
