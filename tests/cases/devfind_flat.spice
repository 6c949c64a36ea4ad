* devfind test: the same column stand-in "col" flat, named as signoff's extraction names it:
* devices X0, X1, ... in another order, inner nets from their path (xcl/x becomes xcl_x),
* capitals; X0 (XSA's XMDD) has source and drain exchanged. VX, VM and VMD stand for wires
* (ammeters) and have no place in a real extraction.
.subckt col VD VG VSS
X0 XSA_MD VG VD VSS sky130_fd_pr__nfet_01v8 W=1 L=1
X1 VD VG XSA_MX VSS sky130_fd_pr__nfet_01v8 W=1 L=1
X2 VD VG XCL_X VSS sky130_fd_pr__nfet_01v8 W=2 L=1
VX XCL_X VSS 0
VM XSA_MX VSS 0
VMD XSA_MD VSS 0
R0 VD XSA_A 1k
R1 XSA_A VSS 1k
C0 XSA_A VSS 1f
.ends col
