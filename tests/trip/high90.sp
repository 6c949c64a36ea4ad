* Known answer 90 kOhm, read 1 below the threshold (the decision node rises with rcell), with an
* empty netlist. A ladder of 50k over 10k from VDD onto rcell to ground:
* v(tap) = vdd*(r2 + rcell)/(r1 + r2 + rcell), which rises through 2/3 vdd = 1.2 V at
* rcell = 2*r1 - r2 = 100k - 10k = 90 kOhm.
V1 vdd 0 PULSE(0 {vdd} 1n 1n 1n 1 2)
R1 vdd tap 50k
R2 tap bot 10k
Rcell bot 0 {rcell}
Ctap tap 0 1f
