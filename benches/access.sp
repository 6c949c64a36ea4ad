access: word line to latched data, a 500 kOhm cell and a 1 GOhm cell, normal range, whole core
* The core (otp_core: 16 columns, decoder, reference, divider) driven as the sequencer drives it:
* PWL sources through 100 Ohm into the kit buffers that stand for its output drivers (buf_8 on
* the array-wide lines, buf_2 on the address). Two normal reads at 100 MHz, 10 cycles apart:
* read 1 of word 4, read 2 of word 5. Word 5 holds 500 kOhm cells in the even columns and 1 GOhm
* cells in the odd ones, word 4 the complement, so every DOUT toggles in read 2. The other 14
* words are unprogrammed (1 GOhm), so no neighbour's leakage helps a "1".
* The run goes on 200 ns past read 2 with no further read, so that a slow DOUT is still timed.
* t_access_ns: from word line 5 at 50 % to the last even DOUT settled (within 10 % of VDD of its
* final level for good); t_access0_ns: the same for the odd ("0") columns. The extraction is
* tools/access.tcl, run on the waves this deck writes.
.option klu
.include $ROOT/spice/otp_core.spice
.param tck=10n e0=20n tr=0.2n e1={e0+10*tck}
* Supply nodes are vddm and vppm, never vdd or vpp: in a long subcircuit call ngspice takes a
* node named as a .param (vdd, vpp) for that parameter's value (design note N4).
* Supplies through a source impedance: 1 Ohm for VDD, 100 Ohm for VPP (a pin and its wire).
VDD vddm_s 0 {vdd}
RVDD vddm_s vddm 1
VPP vppm_s 0 {vpp}
RVPP vppm_s vppm 100
* address: word 4 (0100) for read 1 from e0 - tck/2, word 5 (0101) for read 2
VA0 a0_s 0 PWL(0 0 {e1-tck/2} 0 {e1-tck/2+tr} {vdd})
VA1 a1_s 0 0
VA2 a2_s 0 {vdd}
VA3 a3_s 0 0
VWE wlen_s 0 PWL(0 0 {e0+tck} 0 {e0+tck+tr} {vdd} {e0+7*tck} {vdd} {e0+7*tck+tr} 0
+ {e1+tck} 0 {e1+tck+tr} {vdd} {e1+7*tck} {vdd} {e1+7*tck+tr} 0)
VPK park_s 0 PWL(0 {vdd} {e0+tck} {vdd} {e0+tck+tr} 0 {e0+7*tck} 0 {e0+7*tck+tr} {vdd}
+ {e1+tck} {vdd} {e1+tck+tr} 0 {e1+7*tck} 0 {e1+7*tck+tr} {vdd})
VPR pre_s 0 PWL(0 0 {e0+2*tck} 0 {e0+2*tck+tr} {vdd} {e0+7*tck} {vdd} {e0+7*tck+tr} 0
+ {e1+2*tck} 0 {e1+2*tck+tr} {vdd} {e1+7*tck} {vdd} {e1+7*tck+tr} 0)
VSA sae_s 0 PWL(0 0 {e0+3*tck} 0 {e0+3*tck+tr} {vdd} {e0+7*tck} {vdd} {e0+7*tck+tr} 0
+ {e1+3*tck} 0 {e1+3*tck+tr} {vdd} {e1+7*tck} {vdd} {e1+7*tck+tr} 0)
VLA lat_s 0 PWL(0 0 {e0+4*tck} 0 {e0+4*tck+tr} {vdd} {e0+6*tck} {vdd} {e0+6*tck+tr} 0
+ {e1+4*tck} 0 {e1+4*tck+tr} {vdd} {e1+6*tck} {vdd} {e1+6*tck+tr} 0)
VRS rsel_s 0 0
VCS csel_s 0 {vdd}
RA0 a0_s a0_i 100
RA1 a1_s a1_i 100
RA2 a2_s a2_i 100
RA3 a3_s a3_i 100
RWE wlen_s wlen_i 100
RPK park_s park_i 100
RPR pre_s pre_i 100
RSA sae_s sae_i 100
RLA lat_s lat_i 100
RRS rsel_s rsel_i 100
RCS csel_s csel_i 100
XBA0 a0_i 0 0 vddm vddm a_q0 sky130_fd_sc_hd__buf_2
XBA1 a1_i 0 0 vddm vddm a_q1 sky130_fd_sc_hd__buf_2
XBA2 a2_i 0 0 vddm vddm a_q2 sky130_fd_sc_hd__buf_2
XBA3 a3_i 0 0 vddm vddm a_q3 sky130_fd_sc_hd__buf_2
XBWE wlen_i 0 0 vddm vddm wlen sky130_fd_sc_hd__buf_8
XBPK park_i 0 0 vddm vddm park sky130_fd_sc_hd__buf_8
XBPR pre_i 0 0 vddm vddm pre_n sky130_fd_sc_hd__buf_8
XBSA sae_i 0 0 vddm vddm sae sky130_fd_sc_hd__buf_8
XBLA lat_i 0 0 vddm vddm lat sky130_fd_sc_hd__buf_8
XBRS rsel_i 0 0 vddm vddm rsel sky130_fd_sc_hd__buf_8
XBCS csel_i 0 0 vddm vddm csel sky130_fd_sc_hd__buf_8
XCORE a_q0 a_q1 a_q2 a_q3 wlen csel park pre_n sae lat rsel
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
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
+ vppm vddm 0 otp_core
* DOUT loads: wire and the chip logic's input (estimate)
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
* the bench's oxide resistors: words 4 and 5 as above, every other cell unprogrammed
ROX0 af0 0 1G
ROX1 af1 0 1G
ROX2 af2 0 1G
ROX3 af3 0 1G
ROX4 af4 0 1G
ROX5 af5 0 1G
ROX6 af6 0 1G
ROX7 af7 0 1G
ROX8 af8 0 1G
ROX9 af9 0 1G
ROX10 af10 0 1G
ROX11 af11 0 1G
ROX12 af12 0 1G
ROX13 af13 0 1G
ROX14 af14 0 1G
ROX15 af15 0 1G
ROX16 af16 0 1G
ROX17 af17 0 1G
ROX18 af18 0 1G
ROX19 af19 0 1G
ROX20 af20 0 1G
ROX21 af21 0 1G
ROX22 af22 0 1G
ROX23 af23 0 1G
ROX24 af24 0 1G
ROX25 af25 0 1G
ROX26 af26 0 1G
ROX27 af27 0 1G
ROX28 af28 0 1G
ROX29 af29 0 1G
ROX30 af30 0 1G
ROX31 af31 0 1G
ROX32 af32 0 1G
ROX33 af33 0 1G
ROX34 af34 0 1G
ROX35 af35 0 1G
ROX36 af36 0 1G
ROX37 af37 0 1G
ROX38 af38 0 1G
ROX39 af39 0 1G
ROX40 af40 0 1G
ROX41 af41 0 1G
ROX42 af42 0 1G
ROX43 af43 0 1G
ROX44 af44 0 1G
ROX45 af45 0 1G
ROX46 af46 0 1G
ROX47 af47 0 1G
ROX48 af48 0 1G
ROX49 af49 0 1G
ROX50 af50 0 1G
ROX51 af51 0 1G
ROX52 af52 0 1G
ROX53 af53 0 1G
ROX54 af54 0 1G
ROX55 af55 0 1G
ROX56 af56 0 1G
ROX57 af57 0 1G
ROX58 af58 0 1G
ROX59 af59 0 1G
ROX60 af60 0 1G
ROX61 af61 0 1G
ROX62 af62 0 1G
ROX63 af63 0 1G
ROX64 af64 0 1G
ROX65 af65 0 500k
ROX66 af66 0 1G
ROX67 af67 0 500k
ROX68 af68 0 1G
ROX69 af69 0 500k
ROX70 af70 0 1G
ROX71 af71 0 500k
ROX72 af72 0 1G
ROX73 af73 0 500k
ROX74 af74 0 1G
ROX75 af75 0 500k
ROX76 af76 0 1G
ROX77 af77 0 500k
ROX78 af78 0 1G
ROX79 af79 0 500k
ROX80 af80 0 500k
ROX81 af81 0 1G
ROX82 af82 0 500k
ROX83 af83 0 1G
ROX84 af84 0 500k
ROX85 af85 0 1G
ROX86 af86 0 500k
ROX87 af87 0 1G
ROX88 af88 0 500k
ROX89 af89 0 1G
ROX90 af90 0 500k
ROX91 af91 0 1G
ROX92 af92 0 500k
ROX93 af93 0 1G
ROX94 af94 0 500k
ROX95 af95 0 1G
ROX96 af96 0 1G
ROX97 af97 0 1G
ROX98 af98 0 1G
ROX99 af99 0 1G
ROX100 af100 0 1G
ROX101 af101 0 1G
ROX102 af102 0 1G
ROX103 af103 0 1G
ROX104 af104 0 1G
ROX105 af105 0 1G
ROX106 af106 0 1G
ROX107 af107 0 1G
ROX108 af108 0 1G
ROX109 af109 0 1G
ROX110 af110 0 1G
ROX111 af111 0 1G
ROX112 af112 0 1G
ROX113 af113 0 1G
ROX114 af114 0 1G
ROX115 af115 0 1G
ROX116 af116 0 1G
ROX117 af117 0 1G
ROX118 af118 0 1G
ROX119 af119 0 1G
ROX120 af120 0 1G
ROX121 af121 0 1G
ROX122 af122 0 1G
ROX123 af123 0 1G
ROX124 af124 0 1G
ROX125 af125 0 1G
ROX126 af126 0 1G
ROX127 af127 0 1G
ROX128 af128 0 1G
ROX129 af129 0 1G
ROX130 af130 0 1G
ROX131 af131 0 1G
ROX132 af132 0 1G
ROX133 af133 0 1G
ROX134 af134 0 1G
ROX135 af135 0 1G
ROX136 af136 0 1G
ROX137 af137 0 1G
ROX138 af138 0 1G
ROX139 af139 0 1G
ROX140 af140 0 1G
ROX141 af141 0 1G
ROX142 af142 0 1G
ROX143 af143 0 1G
ROX144 af144 0 1G
ROX145 af145 0 1G
ROX146 af146 0 1G
ROX147 af147 0 1G
ROX148 af148 0 1G
ROX149 af149 0 1G
ROX150 af150 0 1G
ROX151 af151 0 1G
ROX152 af152 0 1G
ROX153 af153 0 1G
ROX154 af154 0 1G
ROX155 af155 0 1G
ROX156 af156 0 1G
ROX157 af157 0 1G
ROX158 af158 0 1G
ROX159 af159 0 1G
ROX160 af160 0 1G
ROX161 af161 0 1G
ROX162 af162 0 1G
ROX163 af163 0 1G
ROX164 af164 0 1G
ROX165 af165 0 1G
ROX166 af166 0 1G
ROX167 af167 0 1G
ROX168 af168 0 1G
ROX169 af169 0 1G
ROX170 af170 0 1G
ROX171 af171 0 1G
ROX172 af172 0 1G
ROX173 af173 0 1G
ROX174 af174 0 1G
ROX175 af175 0 1G
ROX176 af176 0 1G
ROX177 af177 0 1G
ROX178 af178 0 1G
ROX179 af179 0 1G
ROX180 af180 0 1G
ROX181 af181 0 1G
ROX182 af182 0 1G
ROX183 af183 0 1G
ROX184 af184 0 1G
ROX185 af185 0 1G
ROX186 af186 0 1G
ROX187 af187 0 1G
ROX188 af188 0 1G
ROX189 af189 0 1G
ROX190 af190 0 1G
ROX191 af191 0 1G
ROX192 af192 0 1G
ROX193 af193 0 1G
ROX194 af194 0 1G
ROX195 af195 0 1G
ROX196 af196 0 1G
ROX197 af197 0 1G
ROX198 af198 0 1G
ROX199 af199 0 1G
ROX200 af200 0 1G
ROX201 af201 0 1G
ROX202 af202 0 1G
ROX203 af203 0 1G
ROX204 af204 0 1G
ROX205 af205 0 1G
ROX206 af206 0 1G
ROX207 af207 0 1G
ROX208 af208 0 1G
ROX209 af209 0 1G
ROX210 af210 0 1G
ROX211 af211 0 1G
ROX212 af212 0 1G
ROX213 af213 0 1G
ROX214 af214 0 1G
ROX215 af215 0 1G
ROX216 af216 0 1G
ROX217 af217 0 1G
ROX218 af218 0 1G
ROX219 af219 0 1G
ROX220 af220 0 1G
ROX221 af221 0 1G
ROX222 af222 0 1G
ROX223 af223 0 1G
ROX224 af224 0 1G
ROX225 af225 0 1G
ROX226 af226 0 1G
ROX227 af227 0 1G
ROX228 af228 0 1G
ROX229 af229 0 1G
ROX230 af230 0 1G
ROX231 af231 0 1G
ROX232 af232 0 1G
ROX233 af233 0 1G
ROX234 af234 0 1G
ROX235 af235 0 1G
ROX236 af236 0 1G
ROX237 af237 0 1G
ROX238 af238 0 1G
ROX239 af239 0 1G
ROX240 af240 0 1G
ROX241 af241 0 1G
ROX242 af242 0 1G
ROX243 af243 0 1G
ROX244 af244 0 1G
ROX245 af245 0 1G
ROX246 af246 0 1G
ROX247 af247 0 1G
ROX248 af248 0 1G
ROX249 af249 0 1G
ROX250 af250 0 1G
ROX251 af251 0 1G
ROX252 af252 0 1G
ROX253 af253 0 1G
ROX254 af254 0 1G
ROX255 af255 0 1G
* The output latches need no initial condition: read 1 writes each one (the complement of
* read 2's word) before the timed read. An .ic would name the latch's inner node, whose name
* differs between the schematic and the extracted slice.
.control
set num_threads=1
save v(xcore.wl5) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
tran 1n 400n
wrdata access_waves.txt v(xcore.wl5) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5)
+ v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.endc
.end
