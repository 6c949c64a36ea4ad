* Test netlist: a two-resistor ladder, top to tap (r1) and tap to bottom (r2).
.subckt ladder top tap bot r1=10k r2=10k
R1 top tap {r1}
R2 tap bot {r2}
.ends ladder
