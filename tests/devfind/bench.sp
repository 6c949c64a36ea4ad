probed test: the column stand-in col, its two nfets' drain currents and XSA's inner net A
* Hand answers (header.spice): i_cl = 100 uA (W 2, L 1), i_dc = 50 uA (W 1, L 1), so
* ratio = 2; v_a = vdd/2 = 0.9 V. The same on the schematic and on the flat netlist.
*@ instance XS col
*@ device cl d=VD g=VG s=XCL/X model=sky130_fd_pr__nfet_01v8
*@ device dc d=VD g=VG s=XSA/MX model=sky130_fd_pr__nfet_01v8
*@ net a XSA/A
VD vd 0 {vdd}
VG vg 0 1.5
XS vd vg 0 col
.control
save {@cl}[id] {@dc}[id] v({@a})
tran 0.1n 10n
meas tran icl FIND {@cl}[id] AT=5n
meas tran idc FIND {@dc}[id] AT=5n
meas tran va FIND v({@a}) AT=5n
let ratio = icl / idc
echo "ratio = $&ratio"
.endc
.end
