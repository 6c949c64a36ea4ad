* devfind test: a column stand-in "col" as a schematic (hierarchical). The clamp XCL's nfet
* XMCL (W 2, L 1) and the amplifier XSA's XMDC (W 1, L 1) share gate VG; with the header
* tests/devfind/header.spice (level 1, VTO 0.5 V, KP 100 uA/V^2) at VG = 1.5 V, VD = 1.8 V:
* 100 uA and 50 uA. XMDD has the same gate and drain as XMDC but another source. XSA's inner
* net A is VD/2 (two equal resistors).

.subckt clamp D G VSS
XMCL D G X VSS sky130_fd_pr__nfet_01v8 W=2 L=1 $ the device a bench reads
VX X VSS 0
.ends clamp

* parameters after the model name, quoted, and on continuation lines
.subckt amp D G VSS
XMDC D G
* a comment between continuation lines
+ MX VSS sky130_fd_pr__nfet_01v8
+ W=1 L='2*0.5'
VM MX VSS 0
XMDD D G MD VSS sky130_fd_pr__nfet_01v8 W = 1 L = 1 ; inline comment
VMD MD VSS 0
R1 D A 1k
R2 A VSS 1k
.ends amp

.SUBCKT COL VD VG VSS
XCL VD VG VSS clamp
XSA VD VG VSS AMP
.ENDS
