supply: VDD current of back-to-back reads at 10 MHz, the macro with the d_cosim sequencer
* Run 1 of bench supply (benches/supply.tcl, doc/tools.md): the macro fixture (macro.inc) from
* power-up with the mixed pattern (build/cases/mixed_rox.sp) and the reads of
* tests/cases/supply.sched: word 15 (all 5 kOhm) and word 0 (all 1 GOhm), each in the normal and
* the verify range, twice, one read every 10 cycles from the first read after warm-up (1490 ns).
* The sequencer is d_cosim, whose logic draws nothing: ivdd, the mean VDD current over the 8
* reads (1490-2290 ns), holds the core (array, decoder, reference, divider, 16 sense
* amplifiers), the wrapper's kit buffers that drive the core and the outputs, and the DOUT loads.
* Run 2 (benches/supply_logic.sp) adds the routed logic's own current under the same stimulus.
* Also measured: the idle current before the first read (1400-1480 ns) and I(VPP) in read.
* Written: VALID and DOUT for the pattern check, I(VDD), and the sequencer's outputs (the
* wrapper buffers' inputs), whose edges run 2's must follow.
* No device bypass: it left the bias nodes' slow settling behind by up to 5 % (VBT, read_checker
* at tt: 740 ns with bypass, 703 ns without, trtol 1 or 7 alike) for a few per cent of CPU time.
.option klu bypass=0
.include $ROOT/benches/macro.inc
.include $ROOT/build/cases/mixed_rox.sp
.include $ROOT/build/cases/supply_stim.sp
.control
set num_threads=1
* With any XSPICE 'A' device (the sequencer's bridges and d_cosim) ngspice lowers the truncation
* error tolerance of the whole circuit from 7 to 1; those devices hold no analog state, so the
* transistors keep the default of every other bench here (access, margin, leak, trip).
set xtrtol=7
save i(VDD) i(VPP) v(valid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6)
+ v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(xtop.xseq.q_a_q0) v(xtop.xseq.q_a_q1) v(xtop.xseq.q_a_q2) v(xtop.xseq.q_a_q3)
+ v(xtop.xseq.q_wlen) v(xtop.xseq.q_park) v(xtop.xseq.q_csel) v(xtop.xseq.q_pre_n)
+ v(xtop.xseq.q_sae) v(xtop.xseq.q_lat) v(xtop.xseq.q_rsel) v(xtop.xseq.q_busy)
+ v(xtop.xseq.q_valid)
tran 1n 2.3u 0 5n
let supply_tend = time[length(time)-1]
echo "SUPPLY_TEND $&supply_tend"
* The run's cost: time points (accepted, rejected), iterations, analysis time.
rusage time tranpoints accept rejected traniter
wrdata supply.txt v(valid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6)
+ v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
wrdata supply_ivdd.txt i(VDD)
wrdata supply_seq.txt v(xtop.xseq.q_a_q0) v(xtop.xseq.q_a_q1) v(xtop.xseq.q_a_q2)
+ v(xtop.xseq.q_a_q3) v(xtop.xseq.q_wlen) v(xtop.xseq.q_park) v(xtop.xseq.q_csel)
+ v(xtop.xseq.q_pre_n) v(xtop.xseq.q_sae) v(xtop.xseq.q_lat) v(xtop.xseq.q_rsel)
+ v(xtop.xseq.q_busy) v(xtop.xseq.q_valid)
* Each measure preset to a sentinel, which the bench refuses.
let ivdd = -1.5e30
let ivdd_idle = -1.5e30
let ivpp = -1.5e30
meas tran ivdd AVG i(VDD) FROM=1490n TO=2290n
meas tran ivdd_idle AVG i(VDD) FROM=1400n TO=1480n
meas tran ivpp AVG i(VPP) FROM=1490n TO=2290n
echo "ivdd = $&ivdd"
echo "ivdd_idle = $&ivdd_idle"
echo "ivpp = $&ivpp"
.endc
.end
