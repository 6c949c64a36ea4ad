* Circuit body of bench core_verify's column search: the verify trip of one column whose cells are
* those of the core bench's victim column.
* Column fixture (column.inc), both reads in the verify range: read 1 reads row 1, a 5 kOhm "1"
* (the history), read 2 the cell under test (row 0, oxide {rcell}). Rows 2 and 3 hold 5 kOhm in
* parallel with the fixture's 1 GOhm, so that the column holds three programmed unselected cells
* during read 2, as the core's victim column does (two at 5 kOhm and one near the trip: an
* unselected programmed cell's leakage does not depend on its resistance, its AF node sits at WP).
* Decision and interpolant as in bench trip (trip_circuit.sp).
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
.param r1=5k runs=1G vrs1=1 vrs=1
.include $ROOT/benches/column.inc
ROX0 af0 0 {rcell}
RPX2 af2 0 5k
RPX3 af3 0 5k
* The output latch starts in a defined state (DOUT low), as after a reset.
.ic v({@y1})={vdd} v({@y2})=0
