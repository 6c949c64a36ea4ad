supply: VDD current of back-to-back reads at 10 MHz, whole macro
* The macro fixture (macro.inc) from power-up with the mixed pattern (build/cases/mixed_rox.sp)
* and the reads of tests/cases/supply.sched: word 15 (all 5 kOhm) and word 0 (all 1 GOhm), each
* in the normal and the verify range, twice, one read every 10 cycles from the first read after
* warm-up (1490 ns). i_read_ua is the mean VDD current over those 8 reads (1490-2290 ns): the
* core (array, decoder, reference, divider, 16 sense amplifiers), the kit buffers that stand
* for the sequencer's input and output drivers, and the DOUT loads. The sequencer's own logic
* runs by d_cosim and draws nothing here: it is left out of this figure until its routed netlist
* is simulated with the kit's cell SPICE. Also printed: the idle current before the first read
* (1400-1480 ns) and I(VPP) in read. The post command checks the 8 words read.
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
tran 1n 2.3u 0 5n
* The run's cost: time points (accepted, rejected), iterations, analysis time.
rusage time tranpoints accept rejected traniter
wrdata supply.txt v(valid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6)
+ v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
meas tran ivdd AVG i(VDD) FROM=1490n TO=2290n
meas tran ivdd_idle AVG i(VDD) FROM=1400n TO=1480n
meas tran ivpp AVG i(VPP) FROM=1490n TO=2290n
let i_read_ua = -ivdd * 1e6
let i_idle_ua = -ivdd_idle * 1e6
let i_vpp_ua = -ivpp * 1e6
echo "i_read_ua = $&i_read_ua"
echo "i_idle_ua = $&i_idle_ua"
echo "i_vpp_ua = $&i_vpp_ua"
.endc
.end
