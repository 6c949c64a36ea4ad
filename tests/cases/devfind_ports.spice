* devfind test: an instance with one net fewer than its subcircuit's ports.
.subckt clamp D G VSS
XMCL D G X VSS sky130_fd_pr__nfet_01v8 W=2 L=1
.ends clamp
.subckt col VD VG VSS
XCL VD VG clamp
.ends col
