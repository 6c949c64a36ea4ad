* Bench test body: the 47 kOhm ladder declared as a placeholder.
*@ placeholder a test ladder
*@ measure meas tran dec FIND v(tap) AT=40n
*@ threshold 0.25*vdd
*@ tran tran 0.1n 50n
*@ save v(tap)
V1 vdd 0 PULSE(0 {vdd} 1n 1n 1n 1 2)
Rcell vdd top {rcell}
Xl top tap 0 ladder r1=13k r2=20k
Ctap tap 0 1f
