leak: column current of a 1 GOhm read after a 5 kOhm read, over the normal reference current
* Column fixture (column.inc): every cell but row 0 is programmed to 5 kOhm; read 1 reads row 1
* (5 kOhm) in the verify range, read 2 the unprogrammed cell of row 0 (1 GOhm) in the normal
* range: a strong "1" and a range change right before the weakest "0". The row runs at 125 C at every corner (the specification's),
* where the 15 unselected access transistors leak most.
* ratio_leak is taken at read 2's decision (SAE at E3): the drain current of the column clamp,
* which carries the selected cell's current, the unselected cells' leakage and the bit line's
* tail current while the cascode holds SN, over the SA's dummy-clamp current (k_n * I_ref).
* Also printed: DOUT after read 2 (a check that the 1 GOhm cell read 0).
* Run by benches/probed.tcl, which finds the probed devices and nets (the "*@" lines) in the
* netlist that it simulates, the schematic or the extracted slice, and writes their names in
* place of the {@...} placeholders.
*@ instance XS otp_slice
*@ device cl d=SN g=VCLAMP s=XCL/X model=sky130_fd_pr__nfet_01v8
*@ device dc d=XSA/SR g=VCLAMP s=XSA/MX model=sky130_fd_pr__nfet_01v8
*@ net bl BL
*@ net y1 XSA/Y1
*@ net y2 XSA/Y2
.param r1=5k runs=5k vrs1=1 vrs=0
.include $ROOT/benches/column.inc
ROX0 af0 0 1G
* The output latch starts in a defined state (DOUT low), as after a reset.
.ic v({@y1})={vdd} v({@y2})=0
.control
set num_threads=1
save v(dout) v({@bl}) {@cl}[id] {@dc}[id]
tran 0.5n 200n 0 1n
* read 2: E0 = 120 ns, SAE at 150 ns, DOUT held from 170 ns
meas tran icol FIND {@cl}[id] AT=149.9n
meas tran iref FIND {@dc}[id] AT=149.9n
meas tran vbl FIND v({@bl}) AT=149.9n
meas tran vdout FIND v(dout) AT=185n
let ratio = icol / iref
let icol_na = icol * 1e9
let iref_ua = iref * 1e6
echo "ratio_leak = $&ratio"
echo "i_col_na = $&icol_na"
echo "i_ref_n_ua = $&iref_ua"
echo "v_bl_decision_v = $&vbl"
echo "dout_v = $&vdout"
.endc
.end
