* Known answers for the histories: the ladder's top resistor is a parameter, rtop, that a
* history sets. v(tap) = vdd*r2/(rcell + rtop + r2) falls through vdd/4 at
* rcell = 3*r2 - rtop = 60k - rtop: 47 kOhm with rtop = 13k, 37 kOhm with rtop = 23k.
.param rtop=13k
V1 vdd 0 PULSE(0 {vdd} 1n 1n 1n 1 2)
Rcell vdd top {rcell}
Xl top tap 0 ladder r1={rtop} r2=20k
Ctap tap 0 1f
