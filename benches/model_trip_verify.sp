* Circuit body of bench trip for bench model: the verify range's trip after a 5 kOhm "1" read
* in the normal range (the history of the sign-off row verify_trip; both histories agree
* within 1 %, doc/trip-history.md). Column fixture (column.inc): read 1 reads row 1 in the
* normal range, read 2 the cell under test (row 0, oxide {rcell}) in verify; the other 14 cells
* are unprogrammed. Decision and interpolant as in benches/trip_circuit.sp.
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
*@ history after1 r1=5k
.param r1=1G runs=1G vrs1=0 vrs=1
.include $ROOT/benches/column.inc
ROX0 af0 0 {rcell}
* The output latch starts in a defined state (DOUT low), as after a reset.
.ic v({@y1})={vdd} v({@y2})=0
