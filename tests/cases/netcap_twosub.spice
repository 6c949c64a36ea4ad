* netcap test: capacitors in two subcircuits; one must be named (-subckt). In two: A 3 fF.
.subckt one A VSS
C1 A VSS 1f
.ends one
.subckt two A VSS
C1 A VSS 3f
.ends two
