* A ladder with no {rcell} resistor: nothing for the search to move.
V1 vdd 0 PULSE(0 {vdd} 1n 1n 1n 1 2)
Rfix vdd top 47k
Xl top tap 0 ladder r1=13k r2=20k
