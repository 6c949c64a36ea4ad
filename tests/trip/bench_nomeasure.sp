* Bench test body: the 47 kOhm ladder with no measure declared.
*@ threshold 0.25*vdd
*@ tran tran 0.1n 50n
*@ save v(tap)
V1 vdd 0 PULSE(0 {vdd} 1n 1n 1n 1 2)
Rcell vdd top {rcell}
Xl top tap 0 ladder r1=13k r2=20k
