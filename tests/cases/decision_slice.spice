* Test input of bench decision (tests/decision/run.tcl): a stand-in for otp_slice as a schematic
* (hierarchical), holding only what the bench finds in it: the clamp XCL's nfet (SN, VCLAMP,
* XCL/X), the amplifier XSA's dummy clamp (XSA/SR, VCLAMP, XSA/MX) and XSA's nets A, B, Y1, Y2.
* Never simulated: the tests run the bench on a stand-in for ngspice.

.subckt otp_clamp BL VCLAMP SN VSS
XMCL SN VCLAMP X VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5
R0 X BL 1k
.ends otp_clamp

.subckt otp_sa SN VCLAMP VSS
XMDC SR VCLAMP MX VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5
R0 SN A 1k
R1 SR B 1k
R2 MX VSS 1k
R3 Y1 Y2 1k
.ends otp_sa

.subckt otp_slice BL VCLAMP VSS
XCL BL VCLAMP SN VSS otp_clamp
XSA SN VCLAMP VSS otp_sa
.ends otp_slice
