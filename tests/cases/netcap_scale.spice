* netcap test: a value with an unknown scale (line 3), which must fail.
.subckt g A VSS
C1 A VSS 1q
.ends g
