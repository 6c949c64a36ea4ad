* Known answer 130 kOhm, read 1 above the threshold, with an empty header: the supply is given
* here. rcell from 1.8 V into a ladder of 20k over 50k: v(tap) = 1.8*r2/(rcell + r1 + r2), which
* falls through 0.45 V at rcell = 4*r2 - r1 - r2 = 200k - 70k = 130 kOhm.
V1 vdd 0 PULSE(0 1.8 1n 1n 1n 1 2)
Rcell vdd top {rcell}
Xl top tap 0 ladder r1=20k r2=50k
Ctap tap 0 1f
