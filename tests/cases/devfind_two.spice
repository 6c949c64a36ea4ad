* devfind test: the clamp drawn as two parallel devices (two matches), flat.
.subckt col VD VG VSS
X0 VD VG XCL_X VSS sky130_fd_pr__nfet_01v8 W=1 L=1
X1 XCL_X VG VD VSS sky130_fd_pr__nfet_01v8 W=1 L=1
X2 XSA_MX VG VD VSS sky130_fd_pr__nfet_01v8 W=1 L=1
VX XCL_X VSS 0
VM XSA_MX VSS 0
R0 VD XSA_A 1k
R1 XSA_A VSS 1k
.ends col
