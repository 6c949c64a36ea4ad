* netcap test: a garbled value (line 4), which must fail.
.subckt g A VSS
C1 A VSS 1f
C2 A VSS 1.2.3f
.ends g
