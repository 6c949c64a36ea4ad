* The 47 kOhm ladder of low47.sp with its tap load in a file included by a path relative to
* this folder.
V1 vdd 0 PULSE(0 {vdd} 1n 1n 1n 1 2)
Rcell vdd top {rcell}
Xl top tap 0 ladder r1=13k r2=20k
.include tap_load.spice
