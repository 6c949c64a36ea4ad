* devfind test: clamp defined twice alike, as signoff's netlist holds a listed cell once alone
* and once under the cell that contains it: read once.
.subckt clamp D G VSS
XMCL D G X VSS sky130_fd_pr__nfet_01v8 W=2 L=1
VX X VSS 0
.ends clamp
.subckt col VD VG VSS
XCL VD VG VSS clamp
.ends col
.subckt clamp D G VSS
XMCL D G X VSS sky130_fd_pr__nfet_01v8 W=2 L=1
VX X VSS 0
.ends clamp
