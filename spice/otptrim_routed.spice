* otptrim_routed: the macro with the read sequencer as its routed netlist (transistors), in place
* of otptrim's d_cosim sequencer: the same ports, core and output drivers as otptrim
* (spice/otptrim.spice), so that a bench takes either view by its name.
* The sequencer is otp_seq_routed (build/netlist/otp_seq_routed.spice, `make flow-netlist`): the
* stock ORFS flow's routed otp_seq on sky130hd (mk/flow.mk), written by OpenROAD's write_cdl with
* every instance (logic, clock tree, port and hold buffers, tap and fill cells), each kit cell
* simulated from the kit's cell SPICE; its VPWR, VPB go to VDDM and VGND, VNB to VSS. No wire
* parasitics: the routed wires are left out.
* The sequencer's own port buffers drive the kit buffers of otptrim's wrapper
* (spice/otp_seq_cosim.spice), which drive the core as in otptrim; the flow's SDC loads each
* output with that buffer's input (flow/otp_seq/constraint.sdc). The input pins see the routed
* design's input buffers, so the estimated pin capacitors of otptrim are not here.
* Power-up: RST_N low clears the reset synchroniser and, through it, every flip-flop (asynchronous
* reset), as in the RTL; benches hold RST_N low while the supplies ramp (benches/macro.inc).
* Ports: as otptrim. Supply ports VDDM, VPPM, VSS (design note N4).
.include $ROOT/spice/otp_core.spice
.include $ROOT/build/netlist/otp_seq_routed.spice
.subckt otptrim_routed CLK RST_N RD VERIFY A0 A1 A2 A3
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ BUSY VALID
+ AF0 AF1 AF2 AF3 AF4 AF5 AF6 AF7 AF8 AF9 AF10 AF11 AF12 AF13 AF14 AF15
+ AF16 AF17 AF18 AF19 AF20 AF21 AF22 AF23 AF24 AF25 AF26 AF27 AF28 AF29 AF30 AF31
+ AF32 AF33 AF34 AF35 AF36 AF37 AF38 AF39 AF40 AF41 AF42 AF43 AF44 AF45 AF46 AF47
+ AF48 AF49 AF50 AF51 AF52 AF53 AF54 AF55 AF56 AF57 AF58 AF59 AF60 AF61 AF62 AF63
+ AF64 AF65 AF66 AF67 AF68 AF69 AF70 AF71 AF72 AF73 AF74 AF75 AF76 AF77 AF78 AF79
+ AF80 AF81 AF82 AF83 AF84 AF85 AF86 AF87 AF88 AF89 AF90 AF91 AF92 AF93 AF94 AF95
+ AF96 AF97 AF98 AF99 AF100 AF101 AF102 AF103 AF104 AF105 AF106 AF107 AF108 AF109 AF110 AF111
+ AF112 AF113 AF114 AF115 AF116 AF117 AF118 AF119 AF120 AF121 AF122 AF123 AF124 AF125 AF126 AF127
+ AF128 AF129 AF130 AF131 AF132 AF133 AF134 AF135 AF136 AF137 AF138 AF139 AF140 AF141 AF142 AF143
+ AF144 AF145 AF146 AF147 AF148 AF149 AF150 AF151 AF152 AF153 AF154 AF155 AF156 AF157 AF158 AF159
+ AF160 AF161 AF162 AF163 AF164 AF165 AF166 AF167 AF168 AF169 AF170 AF171 AF172 AF173 AF174 AF175
+ AF176 AF177 AF178 AF179 AF180 AF181 AF182 AF183 AF184 AF185 AF186 AF187 AF188 AF189 AF190 AF191
+ AF192 AF193 AF194 AF195 AF196 AF197 AF198 AF199 AF200 AF201 AF202 AF203 AF204 AF205 AF206 AF207
+ AF208 AF209 AF210 AF211 AF212 AF213 AF214 AF215 AF216 AF217 AF218 AF219 AF220 AF221 AF222 AF223
+ AF224 AF225 AF226 AF227 AF228 AF229 AF230 AF231 AF232 AF233 AF234 AF235 AF236 AF237 AF238 AF239
+ AF240 AF241 AF242 AF243 AF244 AF245 AF246 AF247 AF248 AF249 AF250 AF251 AF252 AF253 AF254 AF255
+ VPPM VDDM VSS
XSEQ CLK RST_N RD VERIFY A0 A1 A2 A3 q_a_q0 q_a_q1 q_a_q2 q_a_q3 q_wlen q_park q_csel q_pre_n
+ q_sae q_lat q_rsel q_busy q_valid VDDM VSS otp_seq_routed
* Output drivers, kit cells as transistors (A VGND VNB VPB VPWR X), as in otp_seq_cosim.
* buf_8: the lines that fan out across the array. PRE_N, SAE and LAT each reach the 16 sense
* amplifiers, CSEL and PARK the 16 column clamps, RSEL the 16 columns' mirror switches; WLEN
* enables the word-line decoder's 16 row gates.
xseq_wlen q_wlen VSS VSS VDDM VDDM WLEN sky130_fd_sc_hd__buf_8
xseq_park q_park VSS VSS VDDM VDDM PARK sky130_fd_sc_hd__buf_8
xseq_csel q_csel VSS VSS VDDM VDDM CSEL sky130_fd_sc_hd__buf_8
xseq_pre_n q_pre_n VSS VSS VDDM VDDM PRE_N sky130_fd_sc_hd__buf_8
xseq_sae q_sae VSS VSS VDDM VDDM SAE sky130_fd_sc_hd__buf_8
xseq_lat q_lat VSS VSS VDDM VDDM LAT sky130_fd_sc_hd__buf_8
xseq_rsel q_rsel VSS VSS VDDM VDDM RSEL sky130_fd_sc_hd__buf_8
* buf_2: light loads. A_Q0..3 each feed the decoder's predecode gates only; BUSY and VALID leave
* the macro to the chip's logic.
xseq_a_q0 q_a_q0 VSS VSS VDDM VDDM A_Q0 sky130_fd_sc_hd__buf_2
xseq_a_q1 q_a_q1 VSS VSS VDDM VDDM A_Q1 sky130_fd_sc_hd__buf_2
xseq_a_q2 q_a_q2 VSS VSS VDDM VDDM A_Q2 sky130_fd_sc_hd__buf_2
xseq_a_q3 q_a_q3 VSS VSS VDDM VDDM A_Q3 sky130_fd_sc_hd__buf_2
xseq_busy q_busy VSS VSS VDDM VDDM BUSY sky130_fd_sc_hd__buf_2
xseq_valid q_valid VSS VSS VDDM VDDM VALID sky130_fd_sc_hd__buf_2
XCORE A_Q0 A_Q1 A_Q2 A_Q3 WLEN CSEL PARK PRE_N SAE LAT RSEL
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ AF0 AF1 AF2 AF3 AF4 AF5 AF6 AF7 AF8 AF9 AF10 AF11 AF12 AF13 AF14 AF15
+ AF16 AF17 AF18 AF19 AF20 AF21 AF22 AF23 AF24 AF25 AF26 AF27 AF28 AF29 AF30 AF31
+ AF32 AF33 AF34 AF35 AF36 AF37 AF38 AF39 AF40 AF41 AF42 AF43 AF44 AF45 AF46 AF47
+ AF48 AF49 AF50 AF51 AF52 AF53 AF54 AF55 AF56 AF57 AF58 AF59 AF60 AF61 AF62 AF63
+ AF64 AF65 AF66 AF67 AF68 AF69 AF70 AF71 AF72 AF73 AF74 AF75 AF76 AF77 AF78 AF79
+ AF80 AF81 AF82 AF83 AF84 AF85 AF86 AF87 AF88 AF89 AF90 AF91 AF92 AF93 AF94 AF95
+ AF96 AF97 AF98 AF99 AF100 AF101 AF102 AF103 AF104 AF105 AF106 AF107 AF108 AF109 AF110 AF111
+ AF112 AF113 AF114 AF115 AF116 AF117 AF118 AF119 AF120 AF121 AF122 AF123 AF124 AF125 AF126 AF127
+ AF128 AF129 AF130 AF131 AF132 AF133 AF134 AF135 AF136 AF137 AF138 AF139 AF140 AF141 AF142 AF143
+ AF144 AF145 AF146 AF147 AF148 AF149 AF150 AF151 AF152 AF153 AF154 AF155 AF156 AF157 AF158 AF159
+ AF160 AF161 AF162 AF163 AF164 AF165 AF166 AF167 AF168 AF169 AF170 AF171 AF172 AF173 AF174 AF175
+ AF176 AF177 AF178 AF179 AF180 AF181 AF182 AF183 AF184 AF185 AF186 AF187 AF188 AF189 AF190 AF191
+ AF192 AF193 AF194 AF195 AF196 AF197 AF198 AF199 AF200 AF201 AF202 AF203 AF204 AF205 AF206 AF207
+ AF208 AF209 AF210 AF211 AF212 AF213 AF214 AF215 AF216 AF217 AF218 AF219 AF220 AF221 AF222 AF223
+ AF224 AF225 AF226 AF227 AF228 AF229 AF230 AF231 AF232 AF233 AF234 AF235 AF236 AF237 AF238 AF239
+ AF240 AF241 AF242 AF243 AF244 AF245 AF246 AF247 AF248 AF249 AF250 AF251 AF252 AF253 AF254 AF255
+ VPPM VDDM VSS otp_core
.ends
