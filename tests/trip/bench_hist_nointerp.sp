* Bench test body with histories and no interpolant: refused (histories need one).
*@ measure meas tran dec FIND v(tap) AT=40n
*@ threshold 0.25*vdd
*@ one above
*@ tran tran 0.1n 50n
*@ save v(tap)
*@ history a rtop=13k
*@ history b rtop=23k
.param rtop=13k
V1 vdd 0 PULSE(0 {vdd} 1n 1n 1n 1 2)
Rcell vdd top {rcell}
Xl top tap 0 ladder r1={rtop} r2=20k
Ctap tap 0 1f
