* Test input of bench model (tests/model/run.tcl): a stand-in for otp_slice as extracted, flat,
* holding only what the bench finds in it: the clamp (SN, VCLAMP, XCL/X), the dummy clamp
* (XSA/SR, VCLAMP, XSA/MX) and the nets BL, XSA/A, XSA/B, XSA/Y1, XSA/Y2. It is never simulated:
* the tests put a stand-in for ngspice on PATH.
.subckt otp_slice BL VCLAMP VSS
X0 SN VCLAMP XCL_X VSS sky130_fd_pr__nfet_01v8 W=1 L=1
X1 XSA_SR VCLAMP XSA_MX VSS sky130_fd_pr__nfet_01v8 W=1 L=1
R0 XCL_X BL 1k
R1 XSA_A XSA_B 1k
R2 XSA_Y1 XSA_Y2 1k
.ends otp_slice
