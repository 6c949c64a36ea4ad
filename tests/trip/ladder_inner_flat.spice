* Test netlist: the same ladder flat, as an extraction names it: the inner net is xh_mid.
.subckt ladderi top bot
R0 top xh_mid 13k
R1 xh_mid bot 20k
.ends ladderi
