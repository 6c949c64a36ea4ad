* The 47 kOhm ladder with its own .param vdd, which the header sets.
.param vdd=1.2
V1 vdd 0 PULSE(0 {vdd} 1n 1n 1n 1 2)
Rcell vdd top {rcell}
Xl top tap 0 ladder r1=13k r2=20k
