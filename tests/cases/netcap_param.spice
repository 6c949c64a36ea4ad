* netcap test: a parameter the tool does not read (line 3), which must fail.
.subckt g A VSS
C1 A VSS 1f tc1=0.01
.ends g
