* Test netlist: a ladder whose tap is an inner net of a subcircuit one level down (xh.mid).
.subckt half top bot r1=10k r2=10k
R1 top mid {r1}
R2 mid bot {r2}
.ends half
.subckt ladderi top bot
Xh top bot half r1=13k r2=20k
.ends ladderi
