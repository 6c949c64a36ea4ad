margin: 500 kOhm cell current over the normal reference current at the sense amplifier's inputs
* Column fixture (column.inc), both reads in the normal range:
* - read 1 reads a 500 kOhm cell (row 1) straight out of a long idle (the operating point: BL
*   parked by its bleed); ratio_500k_idle is taken at its release (E2, 40 ns);
* - read 2 reads the 500 kOhm cell of row 0 right after it; ratio_500k at its release (140 ns).
* The other 14 cells are unprogrammed (1 GOhm): their leakage would only help a "1", so this is
* the margin's worst case. Each ratio is the drain current of the column clamp (cell side) over
* that of the SA's dummy clamp (reference side, k_n * I_ref): the two transistors that feed the
* latch's inputs. Also printed at read 2's release: the cell current, k_n * I_ref, V_BL and the
* selected BT's overdrive V_GS - V_T (R5); DOUT after each read (both must read 1); and the
* capacitance of each latch node (R3), its current times 9 ns over its fall from 0.5 ns after
* release to 0.5 ns before SAE (the currents are taken as constant over the 9 ns).
* Run by benches/probed.tcl, which finds the probed devices and nets (the "*@" lines) in the
* netlist that it simulates, the schematic or the extracted slice, and writes their names in
* place of the {@...} placeholders.
*@ instance XS otp_slice
*@ device cl d=SN g=VCLAMP s=XCL/X model=sky130_fd_pr__nfet_01v8
*@ device dc d=XSA/SR g=VCLAMP s=XSA/MX model=sky130_fd_pr__nfet_01v8
*@ device bt0 d=XC0/Y g=VBT s=AF0 model=sky130_fd_pr__nfet_g5v0d10v5
*@ net bl BL
*@ net a XSA/A
*@ net b XSA/B
*@ net y1 XSA/Y1
*@ net y2 XSA/Y2
.param r1=500k runs=1G vrs1=0 vrs=0
.include $ROOT/benches/column.inc
ROX0 af0 0 500k
* The output latch starts in a defined state (DOUT low), as after a reset.
.ic v({@y1})={vdd} v({@y2})=0
.control
set num_threads=1
save v(dout) v({@bl}) v(vbt) v(af0) v({@a}) v({@b}) {@cl}[id]
+ {@dc}[id] {@bt0}[vth]
tran 0.5n 200n 0 1n
meas tran icell1 FIND {@cl}[id] AT=39.9n
meas tran iref1 FIND {@dc}[id] AT=39.9n
meas tran vdout1 FIND v(dout) AT=85n
meas tran icell FIND {@cl}[id] AT=139.9n
meas tran iref FIND {@dc}[id] AT=139.9n
meas tran vbl FIND v({@bl}) AT=139.9n
meas tran vaf FIND v(af0) AT=139.9n
meas tran vbtg FIND v(vbt) AT=139.9n
meas tran vthbt FIND {@bt0}[vth] AT=139.9n
meas tran vdout FIND v(dout) AT=185n
meas tran va1 FIND v({@a}) AT=140.5n
meas tran va2 FIND v({@a}) AT=149.5n
meas tran vb1 FIND v({@b}) AT=140.5n
meas tran vb2 FIND v({@b}) AT=149.5n
let ratio1 = icell1 / iref1
let ratio = icell / iref
let ov = vbtg - vaf - vthbt
let icell_ua = icell * 1e6
let c_a_ff = icell * 9n / (va1 - va2) * 1e15
let c_b_ff = iref * 9n / (vb1 - vb2) * 1e15
let iref_ua = iref * 1e6
echo "ratio_500k = $&ratio"
echo "ratio_500k_idle = $&ratio1"
echo "i_cell_ua = $&icell_ua"
echo "i_ref_n_ua = $&iref_ua"
echo "v_bl_v = $&vbl"
echo "bt_overdrive_v = $&ov"
echo "dout_idle_read_v = $&vdout1"
echo "c_latch_a_ff = $&c_a_ff"
echo "c_latch_b_ff = $&c_b_ff"
echo "dout_v = $&vdout"
.endc
.end
