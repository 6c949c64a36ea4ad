* devfind test: the clamp's source wired to VSS, not to its own net XCL_X (no match); the
* amplifier's device is a pfet (no match by model).
.subckt col VD VG VSS
X0 VD VG VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1
X1 VD VG XSA_MX VSS sky130_fd_pr__pfet_01v8 W=1 L=1
VM XSA_MX VSS 0
.ends col
