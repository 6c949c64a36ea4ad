+ XMCL D G X VSS sky130_fd_pr__nfet_01v8 W=2 L=1
* devfind test: a continuation line with no line to continue (the first line lost).
.subckt col VD VG VSS
X0 VD VG XCL_X VSS sky130_fd_pr__nfet_01v8 W=2 L=1
.ends col
