* otp_wldec: word-line rise, fall and delay, unselected rows, idle current

* ---- stimulus: 10 ns states, as in the read sequence (A settles a state before WLEN) -----
* Read k = 0..3 selects row 0, 5, 10, 15: A changes at tk = 5 + 40k ns with WLEN low, and
* WLEN is high from tk + 10 ns to tk + 30 ns. At 165 ns A moves to row 6 with WLEN low.
* The decoder's idle current is averaged over 185-205 ns. Edges are 200 ps.
*            row:   0     5     10    15    6
*   A3 A2 A1 A0:   0000  0101  1010  1111  0110
VA0 a0s 0 PWL(0 0 45n 0 45.2n {vdd} 85n {vdd} 85.2n 0 125n 0 125.2n {vdd} 165n {vdd} 165.2n 0)
VA1 a1s 0 PWL(0 0 85n 0 85.2n {vdd})
VA2 a2s 0 PWL(0 0 45n 0 45.2n {vdd} 85n {vdd} 85.2n 0 125n 0 125.2n {vdd})
VA3 a3s 0 PWL(0 0 85n 0 85.2n {vdd} 165n {vdd} 165.2n 0)
VEN ens 0 PWL(0 0 15n 0 15.2n {vdd} 35n {vdd} 35.2n 0 55n 0 55.2n {vdd} 75n {vdd} 75.2n 0
+ 95n 0 95.2n {vdd} 115n {vdd} 115.2n 0 135n 0 135.2n {vdd} 155n {vdd} 155.2n 0)

* 100 Ohm source resistance into the kit buffers that stand for the sequencer's output
* drivers: buf_2 on each address bit, buf_8 on WLEN (16 NAND3 inputs). Own supply.
RA0 a0s a0b 100
RA1 a1s a1b 100
RA2 a2s a2b 100
RA3 a3s a3b 100
REN ens enb 100
VDDB vddb 0 {vdd}
XBA0 a0b 0 0 vddb vddb a0 sky130_fd_sc_hd__buf_2
XBA1 a1b 0 0 vddb vddb a1 sky130_fd_sc_hd__buf_2
XBA2 a2b 0 0 vddb vddb a2 sky130_fd_sc_hd__buf_2
XBA3 a3b 0 0 vddb vddb a3 sky130_fd_sc_hd__buf_2
XBEN enb 0 0 vddb vddb wlen sky130_fd_sc_hd__buf_8

* ---- the decoder, on its own supply so that its current is measured alone ---------------
VDDD vddd 0 {vdd}
XDUT a0 a1 a2 a3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vddd 0 otp_wldec

* ---- each word line's load: the gates of its 16 access transistors (nfet_01v8 W=0.42
* ---- L=0.5, drain at 0.3 V, source at 0 V; one device of m=16, the same gates at a sixteenth
* ---- of the cost) and an estimated wire of 20 fF to ground.
* Junction areas as the kit's xschem symbol computes them for nf=1: ad = as = W*0.29,
* pd = ps = 2*(W + 0.29), nrd = nrs = 0.29/W.
VBL bl 0 0.3
.subckt wldec_load WL BL VSS
XA BL WL VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=16 m=16
CW WL VSS 20f
.ends
XL0  wl0  bl 0 wldec_load
XL1  wl1  bl 0 wldec_load
XL2  wl2  bl 0 wldec_load
XL3  wl3  bl 0 wldec_load
XL4  wl4  bl 0 wldec_load
XL5  wl5  bl 0 wldec_load
XL6  wl6  bl 0 wldec_load
XL7  wl7  bl 0 wldec_load
XL8  wl8  bl 0 wldec_load
XL9  wl9  bl 0 wldec_load
XL10 wl10 bl 0 wldec_load
XL11 wl11 bl 0 wldec_load
XL12 wl12 bl 0 wldec_load
XL13 wl13 bl 0 wldec_load
XL14 wl14 bl 0 wldec_load
XL15 wl15 bl 0 wldec_load

.csparam vdd_run={vdd}

* ---- figures ------------------------------------------------------------------------------
* wl_rise_ns, wl_fall_ns   slowest 10-90 % edge of the four selected rows
* wl_delay_ns              slowest of WLEN 50 % (at the decoder's pin) to WL 50 %, both edges
* wl_sel_high_pct          lowest peak of a selected row while WLEN is high, % of vdd
* wl_unsel_peak_v, _pct    highest level of any row while it is not selected: the 12 rows
*                          never selected over the whole run, and rows 0, 5, 10, 15 outside
*                          their own read (A changes with WLEN low in between)
* i_idle_na                decoder supply current, WLEN low, A static
* A measure that fails leaves its -1 in place; then no figure is printed and ngspice exits 1.
* Time steps: a 0.2 ns ceiling, the edges held by truncation error (trtol 0.5, reltol 1e-4):
* at tt within 0.3 % of a 20 ps ceiling on rise, fall and delay, 1.3 % on the unselected peak,
* at a fifth of its cost.
.option trtol=0.5 reltol=1e-4
.control
set num_threads=1
save v(wlen) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10)
+ v(wl11) v(wl12) v(wl13) v(wl14) v(wl15) i(vddd)
tran 10p 205n 0 0.2n
let v10 = 0.1*vdd_run
let v50 = 0.5*vdd_run
let v90 = 0.9*vdd_run
let failed = 0
let wl_rise_ns = 0
let wl_fall_ns = 0
let wl_delay_ns = 0
let sel_peak = vdd_run
let unsel_peak = 0
let k = 0
foreach r 0 5 10 15
  let tk = 5e-9 + 40e-9*k
  let ton = tk + 10e-9
  let toff = tk + 30e-9
  let tbefore = tk + 9e-9
  let tafter = tk + 36e-9
  let tr_$r = -1
  let tf_$r = -1
  let dr_$r = -1
  let df_$r = -1
  let pk_$r = -1
  let pb_$r = -1
  let pa_$r = -1
  meas tran tr_$r TRIG v(wl$r) VAL=$&v10 RISE=1 TD=$&ton TARG v(wl$r) VAL=$&v90 RISE=1 TD=$&ton
  meas tran tf_$r TRIG v(wl$r) VAL=$&v90 FALL=1 TD=$&toff TARG v(wl$r) VAL=$&v10 FALL=1 TD=$&toff
  meas tran dr_$r TRIG v(wlen) VAL=$&v50 RISE=1 TD=$&tk TARG v(wl$r) VAL=$&v50 RISE=1 TD=$&tk
  meas tran df_$r TRIG v(wlen) VAL=$&v50 FALL=1 TD=$&ton TARG v(wl$r) VAL=$&v50 FALL=1 TD=$&ton
  meas tran pk_$r MAX v(wl$r) FROM=$&ton TO=$&toff
  meas tran pb_$r MAX v(wl$r) FROM=0 TO=$&tbefore
  meas tran pa_$r MAX v(wl$r) FROM=$&tafter TO=205e-9
  if tr_$r <= 0 | tf_$r <= 0 | dr_$r <= 0 | df_$r <= 0 | pk_$r < 0 | pb_$r < 0 | pa_$r < 0
    echo "wldec: a measure failed on row $r"
    let failed = failed + 1
  end
  let wl_rise_ns = max(wl_rise_ns, 1e9*tr_$r)
  let wl_fall_ns = max(wl_fall_ns, 1e9*tf_$r)
  let wl_delay_ns = max(wl_delay_ns, max(1e9*dr_$r, 1e9*df_$r))
  let sel_peak = min(sel_peak, pk_$r)
  let unsel_peak = max(unsel_peak, max(pb_$r, pa_$r))
  let k = k + 1
end
foreach r 1 2 3 4 6 7 8 9 11 12 13 14
  let pu_$r = -1
  meas tran pu_$r MAX v(wl$r) FROM=0 TO=205e-9
  if pu_$r < 0
    echo "wldec: a measure failed on row $r"
    let failed = failed + 1
  end
  let unsel_peak = max(unsel_peak, pu_$r)
end
let iavg = 1
meas tran iavg AVG i(vddd) FROM=185e-9 TO=205e-9
if iavg > 0.5
  echo "wldec: the idle current measure failed"
  let failed = failed + 1
end
if failed > 0
  echo "wldec: $&failed measure(s) failed: no figure printed"
  quit 1
end
let i_idle_na = -1e9*iavg
let wl_sel_high_pct = 100*sel_peak/vdd_run
let wl_unsel_peak_v = unsel_peak
let wl_unsel_peak_pct = 100*unsel_peak/vdd_run
print wl_rise_ns wl_fall_ns wl_delay_ns wl_sel_high_pct wl_unsel_peak_v wl_unsel_peak_pct i_idle_na
.endc
.end
