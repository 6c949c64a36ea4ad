* Record body for bench trip (make trip-history): the normal range's trip after each history.
* Column fixture (benches/column.inc): read 1 reads row 1 in the normal range (a 5 kOhm "1" or a
* 1 GOhm "0"), read 2 the cell under test (row 0, oxide {rcell}) in the normal range; the other
* 14 cells are unprogrammed. The normal trip lies near 2 MOhm, hence the bracket. The decision
* is the sign-off bench's; the interpolant is the latch's differential 0.4 ns after SAE.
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
*@ history after1 r1=5k
*@ history after0 r1=1G
.param r1=1G runs=1G vrs1=0 vrs=0
.include $ROOT/benches/column.inc
ROX0 af0 0 {rcell}
* The output latch starts in a defined state (DOUT low), as after a reset.
.ic v({@y1})={vdd} v({@y2})=0
