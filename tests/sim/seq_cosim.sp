* seq_cosim: smoke test of otp_seq_cosim (the sequencer by d_cosim, kit output buffers)
*
* Typical models, 1.8 V, 27 C. CLK at 100 MHz from a pulse source through 100 Ohm with 200 ps
* edges (rising edge n, counted from 0, at 5.1 ns + n * 10 ns at 50 %); the other inputs through
* 100 Ohm with 200 ps edges, changed 2.9 ns after a rising edge; each output loaded with 50 fF.
* RST_N rises at 22 ns; the default warm-up (WARMUP = 128 edges: 2 .. 129, of which the reset
* synchroniser takes 2 and 3, so that csel rises at 4) runs in full.
* RD pulses, each over one rising edge:
*   edge  60  during warm-up, A = F, VERIFY = 1: ignored
*   edge 130  read 1: A = 5, normal (the first edge after warm-up)
*   edge 140  read 2: A = A, verify
*   edge 150  read 3: A = 0, normal
*   edge 153  during read 3, A = F, VERIFY = 1: ignored
*   edge 158  read 3's E8, after VALID has risen, BUSY still high: ignored
*   edge 160  read 4: A = F, verify (read 3's E10, the earliest)
* For every output edge, the .control part measures its time after the clock edge that should
* cause it (E0 .. E9 of each read, busy at the end of warm-up, csel after reset) and fails the
* run (exit 1) where that is not within the same clock cycle, or where the edge is missing; it
* also checks every output's level in reset and at the end.
* Run by `make test-seq` (mk/seq.mk), which replaces $ROOT and $PDK_ROOT and links the .vvp.
* The analog step is at most 1 ns (50 ps output points): the adc_bridge sees the clock cross
* vdd/2 at the first time point past it, so the printed delays carry some 50 ps of step error;
* the pass window is the whole cycle.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/otp_seq_cosim.spice

.param vdd=1.8
.temp 27

vvdd vdd 0 {vdd}
vvss vss 0 0

* Clock: 100 MHz, 200 ps edges, 100 Ohm source.
vclk clk_s 0 PULSE(0 {vdd} 5n 200p 200p 4.8n 10n)
rclk clk_s clk 100

* Reset, read strobe, range and address: 200 ps edges, 100 Ohm sources.
vrst rst_n_s 0 PWL(0 0 22n 0 22.2n {vdd})
rrst rst_n_s rst_n 100
vrd rd_s 0 PWL(0n 0 598n 0 598.2n {vdd} 608n {vdd} 608.2n 0 1298n 0 1298.2n {vdd} 1308n {vdd}
+ 1308.2n 0 1398n 0 1398.2n {vdd} 1408n {vdd} 1408.2n 0 1498n 0 1498.2n {vdd} 1508n {vdd}
+ 1508.2n 0 1528n 0 1528.2n {vdd} 1538n {vdd} 1538.2n 0 1578n 0 1578.2n {vdd} 1588n {vdd}
+ 1588.2n 0 1598n 0 1598.2n {vdd} 1608n {vdd} 1608.2n 0)
rrd rd_s rd 100
vverify verify_s 0 PWL(0n 0 598n 0 598.2n {vdd} 608n {vdd} 608.2n 0 1398n 0 1398.2n {vdd}
+ 1498n {vdd} 1498.2n 0 1528n 0 1528.2n {vdd} 1538n {vdd} 1538.2n 0 1598n 0 1598.2n {vdd})
rverify verify_s verify 100
va0 a0_s 0 PWL(0n 0 598n 0 598.2n {vdd} 608n {vdd} 608.2n 0 1298n 0 1298.2n {vdd} 1398n {vdd}
+ 1398.2n 0 1528n 0 1528.2n {vdd} 1538n {vdd} 1538.2n 0 1598n 0 1598.2n {vdd})
ra0 a0_s a0 100
va1 a1_s 0 PWL(0n 0 598n 0 598.2n {vdd} 608n {vdd} 608.2n 0 1398n 0 1398.2n {vdd} 1498n {vdd}
+ 1498.2n 0 1528n 0 1528.2n {vdd} 1538n {vdd} 1538.2n 0 1598n 0 1598.2n {vdd})
ra1 a1_s a1 100
va2 a2_s 0 PWL(0n 0 598n 0 598.2n {vdd} 608n {vdd} 608.2n 0 1298n 0 1298.2n {vdd} 1398n {vdd}
+ 1398.2n 0 1528n 0 1528.2n {vdd} 1538n {vdd} 1538.2n 0 1598n 0 1598.2n {vdd})
ra2 a2_s a2 100
va3 a3_s 0 PWL(0n 0 598n 0 598.2n {vdd} 608n {vdd} 608.2n 0 1398n 0 1398.2n {vdd} 1498n {vdd}
+ 1498.2n 0 1528n 0 1528.2n {vdd} 1538n {vdd} 1538.2n 0 1598n 0 1598.2n {vdd})
ra3 a3_s a3 100

xseq clk rst_n rd verify a0 a1 a2 a3 a_q0 a_q1 a_q2 a_q3 wlen park csel pre_n sae lat rsel busy
+ valid vdd vss otp_seq_cosim

* 50 fF on each output.
ca_q0 a_q0 0 50f
ca_q1 a_q1 0 50f
ca_q2 a_q2 0 50f
ca_q3 a_q3 0 50f
cwlen wlen 0 50f
cpark park 0 50f
ccsel csel 0 50f
cpre_n pre_n 0 50f
csae sae 0 50f
clat lat 0 50f
crsel rsel 0 50f
cbusy busy 0 50f
cvalid valid 0 50f

.save v(clk) v(rst_n) v(rd) v(a_q0) v(a_q1) v(a_q2) v(a_q3) v(wlen) v(park) v(csel) v(pre_n)
+ v(sae) v(lat) v(rsel) v(busy) v(valid) v(vdd)

.control
set num_threads=1
tran 50p 1720n 0 1n
let vh = mean(v(vdd)) / 2
let tck = 10n
let passed = 0
let failed = 0

* Output edges: measure, output, edge, its number among that output's edges after 1 ns (the
* first 0.3 ns are XSPICE's start, with every output at 0 V), and the clock edge (counted from
* 0) that should cause it. Each is timed from that clock edge, and must fall within its cycle.
* The entries numbered "last" check that no output has an edge beyond those listed.
set edges = ( csel_rise1 csel rise 1 4
+ busy_fall1 busy fall 1 129
+ a_q0_rise1 a_q0 rise 1 130 a_q2_rise1 a_q2 rise 1 130 busy_rise1 busy rise 1 130
+ wlen_rise1 wlen rise 1 131 park_fall1 park fall 1 131
+ pre_n_rise1 pre_n rise 1 132 lat_rise1 lat rise 1 134 sae_rise1 sae rise 1 133
+ lat_fall1 lat fall 1 136
+ wlen_fall1 wlen fall 1 137 park_rise1 park rise 1 137 pre_n_fall1 pre_n fall 1 137
+ sae_fall1 sae fall 1 137 busy_fall2 busy fall 2 139 valid_rise1 valid rise 1 137
+ a_q0_fall1 a_q0 fall 1 140 a_q1_rise1 a_q1 rise 1 140 a_q2_fall1 a_q2 fall 1 140
+ a_q3_rise1 a_q3 rise 1 140 rsel_rise1 rsel rise 1 140 busy_rise2 busy rise 2 140
+ valid_fall1 valid fall 1 140
+ wlen_rise2 wlen rise 2 141 park_fall2 park fall 2 141
+ pre_n_rise2 pre_n rise 2 142 lat_rise2 lat rise 2 144 sae_rise2 sae rise 2 143
+ lat_fall2 lat fall 2 146
+ wlen_fall2 wlen fall 2 147 park_rise2 park rise 2 147 pre_n_fall2 pre_n fall 2 147
+ sae_fall2 sae fall 2 147 busy_fall3 busy fall 3 149 valid_rise2 valid rise 2 147
+ a_q1_fall1 a_q1 fall 1 150 a_q3_fall1 a_q3 fall 1 150 rsel_fall1 rsel fall 1 150
+ busy_rise3 busy rise 3 150 valid_fall2 valid fall 2 150
+ wlen_rise3 wlen rise 3 151 park_fall3 park fall 3 151
+ pre_n_rise3 pre_n rise 3 152 lat_rise3 lat rise 3 154 sae_rise3 sae rise 3 153
+ lat_fall3 lat fall 3 156
+ wlen_fall3 wlen fall 3 157 park_rise3 park rise 3 157 pre_n_fall3 pre_n fall 3 157
+ sae_fall3 sae fall 3 157 busy_fall4 busy fall 4 159 valid_rise3 valid rise 3 157
+ a_q0_rise2 a_q0 rise 2 160 a_q1_rise2 a_q1 rise 2 160 a_q2_rise2 a_q2 rise 2 160
+ a_q3_rise2 a_q3 rise 2 160 rsel_rise2 rsel rise 2 160 busy_rise4 busy rise 4 160
+ valid_fall3 valid fall 3 160
+ wlen_rise4 wlen rise 4 161 park_fall4 park fall 4 161
+ pre_n_rise4 pre_n rise 4 162 lat_rise4 lat rise 4 164 sae_rise4 sae rise 4 163
+ lat_fall4 lat fall 4 166
+ wlen_fall4 wlen fall 4 167 park_rise4 park rise 4 167 pre_n_fall4 pre_n fall 4 167
+ sae_fall4 sae fall 4 167 busy_fall5 busy fall 5 169 valid_rise4 valid rise 4 167
+ csel_rise_last csel rise last 4 busy_rise_last busy rise last 160
+ busy_fall_last busy fall last 169 wlen_rise_last wlen rise last 161
+ wlen_fall_last wlen fall last 167 park_fall_last park fall last 161
+ park_rise_last park rise last 167 pre_n_rise_last pre_n rise last 162
+ pre_n_fall_last pre_n fall last 167 lat_rise_last lat rise last 164
+ lat_fall_last lat fall last 166 sae_rise_last sae rise last 163
+ sae_fall_last sae fall last 167 valid_rise_last valid rise last 167
+ valid_fall_last valid fall last 160 rsel_rise_last rsel rise last 160
+ rsel_fall_last rsel fall last 150 a_q0_rise_last a_q0 rise last 160
+ a_q0_fall_last a_q0 fall last 140 a_q1_rise_last a_q1 rise last 160
+ a_q1_fall_last a_q1 fall last 150 a_q2_rise_last a_q2 rise last 160
+ a_q2_fall_last a_q2 fall last 140 a_q3_rise_last a_q3 rise last 160
+ a_q3_fall_last a_q3 fall last 150 )

let n = $#edges / 5
let i = 0
while i < n
  let b = 5 * i
  let b1 = b + 1
  let b2 = b + 2
  let b3 = b + 3
  let b4 = b + 4
  let b5 = b + 5
  set name = $edges[$&b1]
  set node = $edges[$&b2]
  set dir = $edges[$&b3]
  set count = $edges[$&b4]
  let clock = $edges[$&b5] + 1
  let $name = -1
  meas tran $name trig v(clk) val=$&vh rise=$&clock targ v($node) val=$&vh $dir=$count td=1n
  if $name > 0 & $name < tck
    let passed = passed + 1
  else
    echo "FAIL: $name: $node $dir $count is not within the cycle of clock edge $edges[$&b5]"
    let failed = failed + 1
  end
  let i = i + 1
end

* Levels: in reset (15 ns) and idle after the last read (1715 ns). 1 = above 0.9 vdd, 0 = below
* 0.1 vdd; a mid-rail level (an unknown output) fails either way.
set levels = ( 15n csel 0 15n busy 1 15n valid 0 15n rsel 0 15n wlen 0 15n park 1 15n pre_n 0
+ 15n sae 0 15n lat 0 15n a_q0 0 15n a_q1 0 15n a_q2 0 15n a_q3 0
+ 1715n csel 1 1715n busy 0 1715n valid 1 1715n rsel 1 1715n wlen 0 1715n park 1 1715n pre_n 0
+ 1715n sae 0 1715n lat 0 1715n a_q0 1 1715n a_q1 1 1715n a_q2 1 1715n a_q3 1 )
let n = $#levels / 3
let i = 0
while i < n
  let b = 3 * i
  let b1 = b + 1
  let b2 = b + 2
  let b3 = b + 3
  set at = $levels[$&b1]
  set node = $levels[$&b2]
  let want = $levels[$&b3]
  let level = -1
  meas tran level find v($node) at=$at
  if (want = 1 & level > 0.9 * 2 * vh) | (want = 0 & level < 0.1 * 2 * vh & level > -0.5)
    let passed = passed + 1
  else
    echo "FAIL: $node at $at is $&level V, not logic $&want"
    let failed = failed + 1
  end
  let i = i + 1
end

echo "seq_cosim: $&passed passed, $&failed failed"
if failed > 0 | passed = 0
  quit 1
end
quit 0
.endc

.end
