* netcap test: a netlist with no capacitor (extracted without capacitance), which must fail.
.subckt g A VSS
M1 A A VSS VSS nfet w=1 l=1
.ends g
