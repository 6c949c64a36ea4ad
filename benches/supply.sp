supply: VDD current of back-to-back reads at 10 MHz, whole macro with the routed sequencer
* The macro fixture (macro.inc) from power-up with the mixed pattern (build/cases/mixed_rox.sp)
* and the reads of tests/cases/supply.sched: word 15 (all 5 kOhm) and word 0 (all 1 GOhm), each
* in the normal and the verify range, twice, one read every 10 cycles from the first read after
* warm-up (1490 ns). The macro is otptrim_routed (spice/otptrim_routed.spice, through
* build/cases/macro_routed.inc, macro.inc with that view; both from `make build`): the read
* sequencer is the stock flow's routed netlist of kit cells as transistors, so i_read_ua, the
* mean VDD current over those 8 reads (1490-2290 ns), holds the logic (flip-flops, clock tree,
* port and hold buffers; no wire capacitance), the core (array, decoder, reference, divider, 16
* sense amplifiers), the kit buffers that drive the core and the outputs, and the DOUT loads.
* Also printed: the idle current before the first read (1400-1480 ns), the clock running, and
* I(VPP) in read. The post command checks the 8 words read.
* At tt (signoff sim signoff/otptrim.toml supply --corner tt --samples 0): i_read_ua 153.2 and
* i_idle_ua 94.6, against 93.6 and 42.8 with the d_cosim sequencer, whose logic drew nothing:
* the logic's clock tree and flip-flops draw about 52 uA at 100 MHz idle, 60 uA in read.
* No device bypass: it left the bias nodes' slow settling behind by up to 5 % (VBT, read_checker
* at tt: 740 ns with bypass, 703 ns without, trtol 1 or 7 alike) for a few per cent of CPU time.
.option klu bypass=0
.include $ROOT/build/cases/macro_routed.inc
.include $ROOT/build/cases/mixed_rox.sp
.include $ROOT/build/cases/supply_stim.sp
.control
set num_threads=1
* No XSPICE device in this view: ngspice keeps its default truncation error tolerance (7), as
* every other bench here (access, margin, leak, trip).
save i(VDD) i(VPP) v(valid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6)
+ v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
tran 1n 2.3u 0 5n
* The run's cost: time points (accepted, rejected), iterations, analysis time.
rusage time tranpoints accept rejected traniter
wrdata supply.txt v(valid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6)
+ v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
* The VDD current for the datasheet's plot of the current a cycle (make datasheet).
wrdata supply_ivdd.txt i(VDD)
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
