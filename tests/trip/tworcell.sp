* Test body: two resistors whose value is {rcell} (must fail: the search alters one element).
V1 vdd 0 PULSE(0 {vdd} 1n 1n 1n 1 2)
Rcell vdd top {rcell}
Rcell2 top mid {rcell}
Xl mid tap 0 ladder r1=13k r2=20k
Ctap tap 0 1f
