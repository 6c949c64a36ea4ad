* devfind test: a file cut short, its .subckt with no .ends.
.subckt col VD VG VSS
X0 VD VG XCL_X VSS sky130_fd_pr__nfet_01v8 W=2 L=1
X1 XSA_MX VG VD VSS sky130_fd_pr__nfet_01v8 W=1 L=1
