* Column fixture without reference or divider (column.inc, trip_ends.sp)
.param tck=10n e0=20n tr=0.2n e1={e0+10*tck}
* Supply nodes are vddm and vppm, never vdd or vpp: in a long subcircuit call ngspice takes a
* node named as a .param (vdd, vpp) for that parameter's value (design note N4).
* Supplies through a source impedance: 1 Ohm for VDD, 100 Ohm for VPP (a pin and its wire).
VDD vddm_s 0 {vdd}
RVDD vddm_s vddm 1
VPP vppm_s 0 {vpp}
RVPP vppm_s vppm 100
* Controls: PWL sources through 100 Ohm into kit buffers, which stand for the sequencer's output
* drivers (and, on the word lines, for the decoder's driver).
VWL1 wl1_s 0 PWL(0 0 {e0+tck} 0 {e0+tck+tr} {vdd} {e0+7*tck} {vdd} {e0+7*tck+tr} 0)
VWL0 wl0_s 0 PWL(0 0 {e1+tck} 0 {e1+tck+tr} {vdd} {e1+7*tck} {vdd} {e1+7*tck+tr} 0)
VPK park_s 0 PWL(0 {vdd} {e0+tck} {vdd} {e0+tck+tr} 0 {e0+7*tck} 0 {e0+7*tck+tr} {vdd}
+ {e1+tck} {vdd} {e1+tck+tr} 0 {e1+7*tck} 0 {e1+7*tck+tr} {vdd})
VPR pre_s 0 PWL(0 0 {e0+2*tck} 0 {e0+2*tck+tr} {vdd} {e0+7*tck} {vdd} {e0+7*tck+tr} 0
+ {e1+2*tck} 0 {e1+2*tck+tr} {vdd} {e1+7*tck} {vdd} {e1+7*tck+tr} 0)
VSA sae_s 0 PWL(0 0 {e0+3*tck} 0 {e0+3*tck+tr} {vdd} {e0+7*tck} {vdd} {e0+7*tck+tr} 0
+ {e1+3*tck} 0 {e1+3*tck+tr} {vdd} {e1+7*tck} {vdd} {e1+7*tck+tr} 0)
VLA lat_s 0 PWL(0 0 {e0+4*tck} 0 {e0+4*tck+tr} {vdd} {e0+6*tck} {vdd} {e0+6*tck+tr} 0
+ {e1+4*tck} 0 {e1+4*tck+tr} {vdd} {e1+6*tck} {vdd} {e1+6*tck+tr} 0)
VRS rsel_s 0 PWL(0 {vrs1*vdd} {e1} {vrs1*vdd} {e1+tr} {vrs*vdd})
VCS csel_s 0 {vdd}
RWL1 wl1_s wl1_i 100
RWL0 wl0_s wl0_i 100
RPK park_s park_i 100
RPR pre_s pre_i 100
RSA sae_s sae_i 100
RLA lat_s lat_i 100
RRS rsel_s rsel_i 100
RCS csel_s csel_i 100
XBWL1 wl1_i 0 0 vddm vddm wl1 sky130_fd_sc_hd__buf_8
XBWL0 wl0_i 0 0 vddm vddm wl0 sky130_fd_sc_hd__buf_8
XBPK park_i 0 0 vddm vddm park sky130_fd_sc_hd__buf_8
XBPR pre_i 0 0 vddm vddm pre_n sky130_fd_sc_hd__buf_8
XBSA sae_i 0 0 vddm vddm sae sky130_fd_sc_hd__buf_8
XBLA lat_i 0 0 vddm vddm lat sky130_fd_sc_hd__buf_8
XBRS rsel_i 0 0 vddm vddm rsel sky130_fd_sc_hd__buf_8
XBCS csel_i 0 0 vddm vddm csel sky130_fd_sc_hd__buf_8
* Word-line load of the other 15 columns' access gates and the row wire (estimate).
CWWL0 wl0 0 40f
CWWL1 wl1 0 40f
XS wl0 wl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ af0 af1 af2 af3 af4 af5 af6 af7 af8 af9 af10 af11 af12 af13 af14 af15
+ 0 vbt csel park vclamp vrefn vbld rsel pre_n sae lat dout vddm 0 otp_slice
* DOUT's load: its wire and the sequencer's input (estimate).
CDOUT dout 0 20f
* The bench's oxide resistors (WP is VSS); the including deck writes ROX0, the cell under test.
ROX1 af1 0 {r1}
ROX2 af2 0 {runs}
ROX3 af3 0 {runs}
ROX4 af4 0 {runs}
ROX5 af5 0 {runs}
ROX6 af6 0 {runs}
ROX7 af7 0 {runs}
ROX8 af8 0 {runs}
ROX9 af9 0 {runs}
ROX10 af10 0 {runs}
ROX11 af11 0 {runs}
ROX12 af12 0 {runs}
ROX13 af13 0 {runs}
ROX14 af14 0 {runs}
ROX15 af15 0 {runs}
