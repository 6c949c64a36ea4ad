* netcap test: a capacitor with no value (line 4), which must fail.
.subckt g A VSS
C1 A VSS 1f
C2 A VSS
.ends g
