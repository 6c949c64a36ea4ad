* Bench test body: the 47 kOhm ladder of low47.sp, with the declarations that benches/trip.tcl
* reads. The threshold vdd/4 keeps the answer at 3*r2 - r1 = 47 kOhm at any supply.
*@ measure meas tran dec FIND v(tap) AT=40n
*@ threshold 0.25*vdd
*@ one above
*@ tran tran 0.1n 50n
*@ save v(tap)
V1 vdd 0 PULSE(0 {vdd} 1n 1n 1n 1 2)
Rcell vdd top {rcell}
Xl top tap 0 ladder r1=13k r2=20k
Ctap tap 0 1f
