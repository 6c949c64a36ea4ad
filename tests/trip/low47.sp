* Known answer 47 kOhm, read 1 above the threshold. rcell from VDD into a ladder of 13k over 20k:
* v(tap) = vdd*r2/(rcell + r1 + r2), which falls through vdd/4 = 0.45 V at
* rcell = 4*r2 - r1 - r2 = 80k - 33k = 47 kOhm.
V1 vdd 0 PULSE(0 {vdd} 1n 1n 1n 1 2)
Rcell vdd top {rcell}
Xl top tap 0 ladder r1=13k r2=20k
Ctap tap 0 1f
