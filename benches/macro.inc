* Whole-macro fixture of the read benches (read_checker, read_mixed): otptrim (sequencer by
* d_cosim, core as transistors) from power-up. VDD and VPP ramp from 0 V to their corner values
* in 200 ns; RST_N stays low until both are in range and rises at 205 ns, between clock edges;
* the sequencer then holds BUSY for its 128 warm-up cycles while VREFN, VCLAMP and VBT settle,
* and takes the first read at 1490 ns (the stimulus file's tfirst). Every input comes from a
* source through 100 Ohm into the macro's pin; the clock has 200 ps edges. Every edge, the clock's
* and the inputs', is centred on its time (50 % there), and the inputs change with the clock's
* falling edge (reset at 205 ns, the stimulus at E0 - tck/2), so that they add no breakpoints of
* their own (after each breakpoint ngspice restarts the step at a tenth of the last step or of the
* gap to the next breakpoint, whichever is less).
* The including deck adds the pattern's oxide resistors and the read stimulus (build/cases).
* Supply nodes are vddm and vppm, never vdd or vpp: in a long subcircuit call ngspice takes a
* node named as a .param (vdd, vpp) for that parameter's value (design note N4).
.include $ROOT/spice/otptrim.spice
.param tck=10n tramp=200n trst=205n
* Supplies through a source impedance: 1 Ohm for VDD, 100 Ohm for VPP (a pin and its wire).
VDD vddm_s 0 PWL(0 0 {tramp} {vdd})
RVDD vddm_s vddm 1
VPP vppm_s 0 PWL(0 0 {tramp} {vpp})
RVPP vppm_s vppm 100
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
XTOP clk rst_n rd verify a0 a1 a2 a3
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ busy valid
+ af0 af1 af2 af3 af4 af5 af6 af7 af8 af9 af10 af11 af12 af13 af14 af15
+ af16 af17 af18 af19 af20 af21 af22 af23 af24 af25 af26 af27 af28 af29 af30 af31
+ af32 af33 af34 af35 af36 af37 af38 af39 af40 af41 af42 af43 af44 af45 af46 af47
+ af48 af49 af50 af51 af52 af53 af54 af55 af56 af57 af58 af59 af60 af61 af62 af63
+ af64 af65 af66 af67 af68 af69 af70 af71 af72 af73 af74 af75 af76 af77 af78 af79
+ af80 af81 af82 af83 af84 af85 af86 af87 af88 af89 af90 af91 af92 af93 af94 af95
+ af96 af97 af98 af99 af100 af101 af102 af103 af104 af105 af106 af107 af108 af109 af110 af111
+ af112 af113 af114 af115 af116 af117 af118 af119 af120 af121 af122 af123 af124 af125 af126 af127
+ af128 af129 af130 af131 af132 af133 af134 af135 af136 af137 af138 af139 af140 af141 af142 af143
+ af144 af145 af146 af147 af148 af149 af150 af151 af152 af153 af154 af155 af156 af157 af158 af159
+ af160 af161 af162 af163 af164 af165 af166 af167 af168 af169 af170 af171 af172 af173 af174 af175
+ af176 af177 af178 af179 af180 af181 af182 af183 af184 af185 af186 af187 af188 af189 af190 af191
+ af192 af193 af194 af195 af196 af197 af198 af199 af200 af201 af202 af203 af204 af205 af206 af207
+ af208 af209 af210 af211 af212 af213 af214 af215 af216 af217 af218 af219 af220 af221 af222 af223
+ af224 af225 af226 af227 af228 af229 af230 af231 af232 af233 af234 af235 af236 af237 af238 af239
+ af240 af241 af242 af243 af244 af245 af246 af247 af248 af249 af250 af251 af252 af253 af254 af255
+ vppm vddm 0 otptrim
* DOUT, BUSY and VALID loads: wire and the chip logic's input (estimate)
CD0 dout0 0 20f
CD1 dout1 0 20f
CD2 dout2 0 20f
CD3 dout3 0 20f
CD4 dout4 0 20f
CD5 dout5 0 20f
CD6 dout6 0 20f
CD7 dout7 0 20f
CD8 dout8 0 20f
CD9 dout9 0 20f
CD10 dout10 0 20f
CD11 dout11 0 20f
CD12 dout12 0 20f
CD13 dout13 0 20f
CD14 dout14 0 20f
CD15 dout15 0 20f
CBUSY busy 0 20f
CVALID valid 0 20f
