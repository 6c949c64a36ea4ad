* devfind test: clamp defined twice, the second unlike the first (ngspice would take the first).
.subckt clamp D G VSS
XMCL D G X VSS sky130_fd_pr__nfet_01v8 W=2 L=1
.ends clamp
.subckt col VD VG VSS
XCL VD VG VSS clamp
.ends col
.subckt clamp D G VSS
XMCL D G VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1
.ends clamp
