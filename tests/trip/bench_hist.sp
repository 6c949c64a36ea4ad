* Bench test body with histories: the ladder of hist.sp, whose top resistor rtop each history
* sets (hand answers 60k - rtop: 47 kOhm for a, 37 kOhm for b), with an interpolant (the tap's
* voltage, which crosses vdd/4 at the trip).
*@ measure meas tran dec FIND v(tap) AT=40n
*@ threshold 0.25*vdd
*@ one above
*@ interp meas tran g FIND v(tap) AT=40n
*@ ithreshold 0.25*vdd
*@ tran tran 0.1n 50n
*@ save v(tap)
*@ history a rtop=13k
*@ history b rtop=23k
.param rtop=13k
V1 vdd 0 PULSE(0 {vdd} 1n 1n 1n 1 2)
Rcell vdd top {rcell}
Xl top tap 0 ladder r1={rtop} r2=20k
Ctap tap 0 1f
