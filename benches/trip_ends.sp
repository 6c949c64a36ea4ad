* Bench trip_ends: the verify trip on draws apart from bench trip's
* Bench trip's column and reads (trip_circuit.sp), history after1 alone (bench trip's two
* histories give the same ends, design note N72). Reference and divider after the column, so a
* seed's draws fall on other devices than in bench trip.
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
* bracket: ss and sf trips lie within 60-160 kOhm; a trip outside fails the run
*@ bracket 40k 250k
.param r1=1G runs=1G vrs1=0 vrs=1
.include $ROOT/benches/column_slice.inc
* reference and divider, after the column
XBT vppm vbt 0 otp_btdiv
XRG vddm 0 vbt vclamp vrefn vbld otp_refgen
ROX0 af0 0 {rcell}
* output latch reset (DOUT low)
.ic v({@y1})={vdd} v({@y2})=0
