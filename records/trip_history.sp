* Record body for bench trip (make trip-history): the verify trip after each history and range.
* Column fixture (benches/column.inc): read 1 reads row 1, read 2 the cell under test (row 0,
* oxide {rcell}) in verify; the other 14 cells are unprogrammed. The histories: row 1 a 5 kOhm
* "1" or a 1 GOhm "0", read in the normal range (vrs1 = 0, a range change before the trip's
* read, as the sign-off bench does) or in verify (vrs1 = 1, no range change). The decision and
* the interpolant are the sign-off bench's (benches/trip_circuit.sp).
*@ measure meas tran dout_v FIND v(dout) AT=165n
*@ threshold 0.5*vdd
*@ one above
*@ interp let dlat = v({@b}) - v({@a}); meas tran dlatch FIND dlat AT=150.4n
*@ ithreshold 0
*@ tran tran 0.5n 166n
*@ save v(dout) v({@a}) v({@b})
*@ instance XS otp_slice
*@ net a XSA/A
*@ net b XSA/B
*@ net y1 XSA/Y1
*@ net y2 XSA/Y2
*@ history after1n r1=5k vrs1=0
*@ history after0n r1=1G vrs1=0
*@ history after1v r1=5k vrs1=1
*@ history after0v r1=1G vrs1=1
.param r1=1G runs=1G vrs1=0 vrs=1
.include $ROOT/benches/column.inc
ROX0 af0 0 {rcell}
* The output latch starts in a defined state (DOUT low), as after a reset.
.ic v({@y1})={vdd} v({@y2})=0
