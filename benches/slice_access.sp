slice_access: word line to latched data, a 500 kOhm normal read, the drawn slice alone
* Column fixture (benches/column.inc): the slice (otp_slice, extracted from its layout once
* drawn) with the reference (otp_refgen) and the blocking-gate divider (otp_btdiv) as its
* schematic biases, driven through kit buffers as the sequencer drives it. Read 1 reads an
* unprogrammed cell (row 1, 1 GOhm: DOUT 0) in the normal range, read 2 the 500 kOhm cell of
* row 0 (DOUT 1), so DOUT toggles in the timed read; the other 14 cells are unprogrammed, so no
* neighbour's leakage helps the "1". The run goes on 100 ns past read 2's release.
* t_access_ns: from word line 0 at 50 % of VDD (rising, read 2, after 100 ns) to DOUT's last
* rise through 90 % of VDD, with DOUT checked high at the end (settled_dout_v).
.param r1=1G runs=1G vrs1=0 vrs=0
* The biases are schematics beside the drawn slice, not cells of its configuration.
.include $ROOT/build/netlist/otp_refgen.spice
.include $ROOT/build/netlist/otp_btdiv.spice
.include $ROOT/benches/column.inc
ROX0 af0 0 500k
.control
set num_threads=1
save v(wl0) v(dout) v(vddm)
tran 0.5n 300n
meas tran vdd_f FIND v(vddm) AT=110n
let vhalf = vdd_f / 2
let v90 = vdd_f * 0.9
meas tran t_wl WHEN v(wl0)=$&vhalf RISE=1 FROM=100n
meas tran t_dout WHEN v(dout)=$&v90 RISE=LAST FROM=100n
meas tran vdout_end FIND v(dout) AT=299n
let t_access_ns = (t_dout - t_wl) * 1e9
echo "t_access_ns = $&t_access_ns"
echo "settled_dout_v = $&vdout_end"
.endc
.end
