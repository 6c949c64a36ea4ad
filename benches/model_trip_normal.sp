* Circuit body of bench trip for bench model: the normal range's trip after a 1 GOhm "0".
* Column fixture (column.inc): read 1 reads row 1 (1 GOhm) in the normal range, read 2 the cell
* under test (row 0, oxide {rcell}) in the normal range; the other 14 cells are unprogrammed.
* After a "0" the normal trip is the lower of the two histories, by up to 8 % (doc/trip-history.md).
* The decision is DOUT 5 ns after read 2's output latch opens; the interpolant the latch's
* differential 0.4 ns after SAE, as in records/trip_normal.sp.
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
*@ bracket 300k 20meg
*@ history after0 r1=1G
.param r1=1G runs=1G vrs1=0 vrs=0
.include $ROOT/benches/column.inc
ROX0 af0 0 {rcell}
* The output latch starts in a defined state (DOUT low), as after a reset.
.ic v({@y1})={vdd} v({@y2})=0
