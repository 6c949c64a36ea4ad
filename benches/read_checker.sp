read_checker: the whole macro reads the checker pattern, 16 words in each range, from power-up
* The macro fixture (macro.inc) from power-up, the pattern tests/cases/checker.pat as the oxide
* resistors (build/cases/checker_rox.sp) and the reads of tests/cases/read_checker.sched as RD, A and
* VERIFY (build/cases/read_checker_stim.sp), one every 10 cycles (10 MHz), the first right after
* warm-up. The deck writes VALID and DOUT; tools/pattern.tcl (the bench's post command) checks
* each word against the pattern and prints errors. The deck itself prints, from the start of the
* supply ramp, the settling times of the bias nodes judged in the currents that they set: the last
* time before the first read (1485 ns) at which the current was more than 1 % off its value then.
* - VREFN: the drain current of one of the refgen's 64 diode units (xrg.xmdu1), the same device at
*   the same gate voltage as each column's mirror unit: the mirror's current, k_n * I_ref.
* - VCLAMP and VBT: the drain current of one of the refgen's four replica clamps (xrg.xmrcl1),
*   I_ref. A replica path (clamp, column select, AT, BT into R_ref) carries VCLAMP and VBT together as a
*   cell's read path does, so its current is the read current that both set; the measure does
*   not separate them, and both rows take it.
* - VBLD: the drain current of the bench's probe stack XPB1-XPB3, the devices of each column's
*   bleed MB1-MB3 (three 0.42 / 8 nfets in series, otp_clamp), gate on a copy of VBLD (EPB), drain
*   held at 0.4 V (VPB), where a parked bit line sits (0.31-0.46 V over the corners, schematic
*   column idle; the stack's current moves 0.5 % from 0.3 to 0.5 V). The slices are extracted,
*   so no column's own stack can be probed.
* Then ready_ns, the time at which BUSY falls after the warm-up count, and the warm-up's slack
* over each settling time; the nodes' own settling in voltage (below 99 % of their value at the
* first read) is printed for reference. For VBLD also: the probe's current at the first read
* (ibleed_na), VREFN - VBLD then (vbld_lag_mv; VBLD = VREFN in DC), and how far the probe's
* current is short of the same stack's on a copy of VREFN (XPR1-XPR3, EPR), ibleed_short_pct.
* A current still rising at the first read is within 1 % of its value there for at least its
* last few ns, however far it has yet to go: a slack reads no lower than ready_ns - 1485 ns
* (about -4.4 ns), and vbld_lag_mv and ibleed_short_pct say how far VBLD was from settled.
* No device bypass: it left the bias nodes' slow settling behind by up to 5 % (VBT, read_checker
* at tt: 740 ns with bypass, 703 ns without, trtol 1 or 7 alike) for a few per cent of CPU time.
.option klu bypass=0
.include $ROOT/benches/macro.inc
.include $ROOT/build/cases/checker_rox.sp
.include $ROOT/build/cases/read_checker_stim.sp
* ---- the bench's probes, not the macro's: bleed stacks at VBLD and at VREFN ------------------
* EPB and EPR copy VBLD and VREFN onto the probes' gates and put no load on either node. Tied to
* VBLD itself, the probe's three gates (61 fF at tt) would add a seventeenth stack to the 16
* columns' (0.98 pF) and slow VBLD as much: with the refgen and 16 schematic clamps alone at tt,
* the bleed current at the first read came out 2.8 % lower.
EPB pbg 0 xtop.xcore.vbld 0 1
EPR prg 0 xtop.xcore.vrefn 0 1
VPB pbd 0 0.4
XPB1 pbd pbg pb2 0 sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XPB2 pb2 pbg pb3 0 sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XPB3 pb3 pbg 0 0 sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XPR1 pbd prg pr2 0 sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XPR2 pr2 prg pr3 0 sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XPR3 pr3 prg 0 0 sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
.control
set num_threads=1
* With any XSPICE 'A' device (the sequencer's bridges and d_cosim) ngspice lowers the truncation
* error tolerance of the whole circuit from 7 to 1; those devices hold no analog state, so the
* transistors keep the default of every other bench here (access, margin, leak, trip).
set xtrtol=7
save v(valid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8)
+ v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(busy)
+ v(xtop.xcore.vrefn) v(xtop.xcore.vclamp) v(xtop.xcore.vbt) v(xtop.xcore.vbld) v(vddm)
+ @m.xtop.xcore.xrg.xmdu1.msky130_fd_pr__nfet_01v8[id]
+ @m.xtop.xcore.xrg.xmrcl1.msky130_fd_pr__nfet_01v8[id]
+ @m.xpb1.msky130_fd_pr__nfet_01v8[id] @m.xpr1.msky130_fd_pr__nfet_01v8[id]
tran 1n 4.7u 0 5n
* The run's cost: time points (accepted, rejected), iterations, analysis time.
rusage time tranpoints accept rejected traniter
wrdata read_checker.txt v(valid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6)
+ v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
meas tran vrefn_f FIND v(xtop.xcore.vrefn) AT=1485n
meas tran vclamp_f FIND v(xtop.xcore.vclamp) AT=1485n
meas tran vbt_f FIND v(xtop.xcore.vbt) AT=1485n
meas tran t_vrefn WHEN v(xtop.xcore.vrefn)=$&vrefn_f*0.99 RISE=LAST FROM=0 TO=1485n
meas tran t_vclamp WHEN v(xtop.xcore.vclamp)=$&vclamp_f*0.99 RISE=LAST FROM=0 TO=1485n
meas tran t_vbt WHEN v(xtop.xcore.vbt)=$&vbt_f*0.99 RISE=LAST FROM=0 TO=1485n
* Mirror unit and replica clamp: off by more than 1 % of the value at 1485 ns, either way.
meas tran imir_f FIND @m.xtop.xcore.xrg.xmdu1.msky130_fd_pr__nfet_01v8[id] AT=1485n
meas tran iref_f FIND @m.xtop.xcore.xrg.xmrcl1.msky130_fd_pr__nfet_01v8[id] AT=1485n
let imir_off = abs(@m.xtop.xcore.xrg.xmdu1.msky130_fd_pr__nfet_01v8[id] / imir_f - 1)
let iref_off = abs(@m.xtop.xcore.xrg.xmrcl1.msky130_fd_pr__nfet_01v8[id] / iref_f - 1)
meas tran t_imir WHEN imir_off=0.01 FALL=LAST FROM=0 TO=1485n
meas tran t_iref WHEN iref_off=0.01 FALL=LAST FROM=0 TO=1485n
meas tran vdd_f FIND v(vddm) AT=1485n
let vhalf = vdd_f / 2
meas tran t_busy WHEN v(busy)=$&vhalf FALL=1
let settle_vrefn_ns = t_vrefn * 1e9
let settle_vclamp_ns = t_vclamp * 1e9
let settle_vbt_ns = t_vbt * 1e9
let settle_imirror_ns = t_imir * 1e9
let settle_iref_ns = t_iref * 1e9
let imirror_na = imir_f * 1e9
let iref_na = iref_f * 1e9
let ready_ns = t_busy * 1e9
echo "settle_vrefn_ns = $&settle_vrefn_ns"
echo "settle_vclamp_ns = $&settle_vclamp_ns"
echo "settle_vbt_ns = $&settle_vbt_ns"
echo "imirror_na = $&imirror_na"
echo "iref_na = $&iref_na"
echo "settle_imirror_ns = $&settle_imirror_ns"
echo "settle_iref_ns = $&settle_iref_ns"
echo "ready_ns = $&ready_ns"
let slack_vrefn = ready_ns - settle_imirror_ns
let slack_vclamp = ready_ns - settle_iref_ns
let slack_vbt = ready_ns - settle_iref_ns
echo "warmup_slack_vrefn_ns = $&slack_vrefn"
echo "warmup_slack_vclamp_ns = $&slack_vclamp"
echo "warmup_slack_vbt_ns = $&slack_vbt"
* The bleed at VBLD, as the mirror unit. Each measure preset to a sentinel: if one is left, no
* VBLD figure is printed.
let vbld_f = -1
let t_vbld = -1
let ibld_f = -1
let ibrf_f = -1
let t_ibld = -1
let t_rdy = -1
meas tran vbld_f FIND v(xtop.xcore.vbld) AT=1485n
meas tran t_vbld WHEN v(xtop.xcore.vbld)=$&vbld_f*0.99 RISE=LAST FROM=0 TO=1485n
meas tran ibld_f FIND @m.xpb1.msky130_fd_pr__nfet_01v8[id] AT=1485n
meas tran ibrf_f FIND @m.xpr1.msky130_fd_pr__nfet_01v8[id] AT=1485n
let ibld_off = abs(@m.xpb1.msky130_fd_pr__nfet_01v8[id] / ibld_f - 1)
meas tran t_ibld WHEN ibld_off=0.01 FALL=LAST FROM=0 TO=1485n
meas tran t_rdy WHEN v(busy)=$&vhalf FALL=1
if vbld_f <= 0 | t_vbld <= 0 | ibld_f <= 0 | ibrf_f <= 0 | t_ibld <= 0 | t_rdy <= 0
  echo "read_checker: a VBLD measure failed: warmup_slack_vbld_ns not printed"
else
  let settle_vbld_ns = t_vbld * 1e9
  let settle_ibleed_ns = t_ibld * 1e9
  let ibleed_na = ibld_f * 1e9
  let vbld_lag_mv = (vrefn_f - vbld_f) * 1e3
  let ibleed_short_pct = (1 - ibld_f / ibrf_f) * 100
  let slack_vbld = t_rdy * 1e9 - settle_ibleed_ns
  echo "settle_vbld_ns = $&settle_vbld_ns"
  echo "ibleed_na = $&ibleed_na"
  echo "settle_ibleed_ns = $&settle_ibleed_ns"
  echo "vbld_lag_mv = $&vbld_lag_mv"
  echo "ibleed_short_pct = $&ibleed_short_pct"
  echo "warmup_slack_vbld_ns = $&slack_vbld"
end
.endc
.end
