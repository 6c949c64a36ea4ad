* The 47 kOhm ladder with a resistor line that ngspice rejects (one value too many).
V1 vdd 0 PULSE(0 {vdd} 1n 1n 1n 1 2)
Rcell vdd top {rcell}
Xl top tap 0 ladder r1=13k r2=20k
Rbad tap 0 10k 20k 30k
