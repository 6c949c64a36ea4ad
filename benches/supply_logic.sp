supply_logic: VDD current of the routed read sequencer alone, under bench supply's stimulus
* Run 2 of bench supply (benches/supply.tcl, doc/tools.md): otp_seq_routed
* (build/netlist/otp_seq_routed.spice, kit cells as transistors, no routed wires) from power-up
* with macro.inc's supply ramp, clock, reset and sources, and the reads of
* tests/cases/supply.sched (build/cases/supply_stim.sp). ivdd over the 8 reads (1490-2290 ns)
* holds the logic alone: flip-flops, clock tree, port and hold buffers, and the charge of the
* loads that its outputs drive in the macro (otptrim_routed): the wrapper's kit buffers' inputs
* (spice/otp_seq_cosim.spice), here on a supply of their own (VDDB), and 5 fF of wire each, as
* the flow's SDC loads them (flow/otp_seq/constraint.sdc). Run 1 (benches/supply.sp) holds the
* rest of the macro; the bench adds the two.
* Written: I(VDD), and the logic's outputs, whose edges must follow run 1's.
.option klu bypass=0
.include $ROOT/build/netlist/otp_seq_routed.spice
.param tck=10n tramp=200n trst=205n
* As macro.inc: VDD through 1 Ohm, 200 ps clock edges, every input through 100 Ohm.
VDD vddm_s 0 PWL(0 0 {tramp} {vdd})
RVDD vddm_s vddm 1
VDDB vddb_s 0 PWL(0 0 {tramp} {vdd})
RVDDB vddb_s vddb 1
VCLK clk_s 0 PULSE(0 {vdd} {tck-0.1n} 0.2n 0.2n {tck/2-0.2n} {tck})
VRST rst_s 0 PWL(0 0 {trst-0.1n} 0 {trst+0.1n} {vdd})
RCLK clk_s clk 100
RRST rst_s rst_n 100
RRD rd_s rd 100
RVER verify_s verify 100
RA0 a0_s a0 100
RA1 a1_s a1 100
RA2 a2_s a2 100
RA3 a3_s a3 100
XSEQ clk rst_n rd verify a0 a1 a2 a3 q_a_q0 q_a_q1 q_a_q2 q_a_q3 q_wlen q_park q_csel q_pre_n
+ q_sae q_lat q_rsel q_busy q_valid vddm 0 otp_seq_routed
* Loads: the wrapper's buffers (A VGND VNB VPB VPWR X), outputs open
xseq_wlen q_wlen 0 0 vddb vddb wlen sky130_fd_sc_hd__buf_8
xseq_park q_park 0 0 vddb vddb park sky130_fd_sc_hd__buf_8
xseq_csel q_csel 0 0 vddb vddb csel sky130_fd_sc_hd__buf_8
xseq_pre_n q_pre_n 0 0 vddb vddb pre_n sky130_fd_sc_hd__buf_8
xseq_sae q_sae 0 0 vddb vddb sae sky130_fd_sc_hd__buf_8
xseq_lat q_lat 0 0 vddb vddb lat sky130_fd_sc_hd__buf_8
xseq_rsel q_rsel 0 0 vddb vddb rsel sky130_fd_sc_hd__buf_8
xseq_a_q0 q_a_q0 0 0 vddb vddb a_q0 sky130_fd_sc_hd__buf_2
xseq_a_q1 q_a_q1 0 0 vddb vddb a_q1 sky130_fd_sc_hd__buf_2
xseq_a_q2 q_a_q2 0 0 vddb vddb a_q2 sky130_fd_sc_hd__buf_2
xseq_a_q3 q_a_q3 0 0 vddb vddb a_q3 sky130_fd_sc_hd__buf_2
xseq_busy q_busy 0 0 vddb vddb busy sky130_fd_sc_hd__buf_2
xseq_valid q_valid 0 0 vddb vddb valid sky130_fd_sc_hd__buf_2
* Wire from each output to its buffer (estimate, as the SDC's)
CWWLEN q_wlen 0 5f
CWPARK q_park 0 5f
CWCSEL q_csel 0 5f
CWPRE q_pre_n 0 5f
CWSAE q_sae 0 5f
CWLAT q_lat 0 5f
CWRSEL q_rsel 0 5f
CWA0 q_a_q0 0 5f
CWA1 q_a_q1 0 5f
CWA2 q_a_q2 0 5f
CWA3 q_a_q3 0 5f
CWBUSY q_busy 0 5f
CWVALID q_valid 0 5f
.include $ROOT/build/cases/supply_stim.sp
.control
set num_threads=1
save i(VDD) v(q_a_q0) v(q_a_q1) v(q_a_q2) v(q_a_q3) v(q_wlen) v(q_park) v(q_csel) v(q_pre_n)
+ v(q_sae) v(q_lat) v(q_rsel) v(q_busy) v(q_valid)
tran 1n 2.3u 0 5n
let supply_tend = time[length(time)-1]
echo "SUPPLY_TEND $&supply_tend"
* The run's cost: time points (accepted, rejected), iterations, analysis time.
rusage time tranpoints accept rejected traniter
wrdata supply_ivdd.txt i(VDD)
wrdata supply_seq.txt v(q_a_q0) v(q_a_q1) v(q_a_q2) v(q_a_q3) v(q_wlen) v(q_park) v(q_csel)
+ v(q_pre_n) v(q_sae) v(q_lat) v(q_rsel) v(q_busy) v(q_valid)
* Each measure preset to a sentinel, which the bench refuses.
let ivdd = -1.5e30
let ivdd_idle = -1.5e30
meas tran ivdd AVG i(VDD) FROM=1490n TO=2290n
meas tran ivdd_idle AVG i(VDD) FROM=1400n TO=1480n
echo "ivdd = $&ivdd"
echo "ivdd_idle = $&ivdd_idle"
.endc
.end
