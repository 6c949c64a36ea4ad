* otp_core: the Otptrim array and its analog periphery, hand-written above the leaf cells.
* 16 columns (otp_slice: 16 cells, clamp, sense amplifier), the word-line decoder (otp_wldec), the
* tracking reference (otp_refgen) and the blocking-gate divider (otp_btdiv). WP, the antifuse gate
* line, is tied to VSS for reading (its program driver is later work). AF0..AF255 bring out each
* cell's antifuse node for the bench's oxide resistors only: cell (word r, bit c) is AF<16r+c>.
* The control lines arrive from the sequencer's output drivers (kit buffers, in otp_seq_cosim).
* Inside the array every line is the drawn slices' own: word lines, control and bias lines run
* across each slice from edge to edge and join by abutment, and the benches simulate the slices
* as extracted. The wire loads below are estimates of the runs outside the array only: from the
* decoder to the array's edge (about 20 um) and from the sequencer's drivers, the reference and
* the divider to it (about 50 um), at 0.13 fF/um.
* Supply ports are VDDM, VPPM and VSS: in a long subcircuit call ngspice takes a node named vdd or
* vpp for the .param of that name (design note N4), so no hand-written level uses those names.
.subckt otp_core A0 A1 A2 A3 WLEN CSEL PARK PRE_N SAE LAT RSEL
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
+ VPPM VDDM VSS
XDEC A0 A1 A2 A3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDM VSS otp_wldec
XBT VPPM VBT VSS otp_btdiv
XRG VDDM VSS VBT VCLAMP VREFN VBLD otp_refgen
XS0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ AF0 AF16 AF32 AF48 AF64 AF80 AF96 AF112 AF128 AF144 AF160 AF176 AF192 AF208 AF224 AF240
+ VSS VBT CSEL PARK VCLAMP VREFN VBLD RSEL PRE_N SAE LAT DOUT0 VDDM VSS otp_slice
XS1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ AF1 AF17 AF33 AF49 AF65 AF81 AF97 AF113 AF129 AF145 AF161 AF177 AF193 AF209 AF225 AF241
+ VSS VBT CSEL PARK VCLAMP VREFN VBLD RSEL PRE_N SAE LAT DOUT1 VDDM VSS otp_slice
XS2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ AF2 AF18 AF34 AF50 AF66 AF82 AF98 AF114 AF130 AF146 AF162 AF178 AF194 AF210 AF226 AF242
+ VSS VBT CSEL PARK VCLAMP VREFN VBLD RSEL PRE_N SAE LAT DOUT2 VDDM VSS otp_slice
XS3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ AF3 AF19 AF35 AF51 AF67 AF83 AF99 AF115 AF131 AF147 AF163 AF179 AF195 AF211 AF227 AF243
+ VSS VBT CSEL PARK VCLAMP VREFN VBLD RSEL PRE_N SAE LAT DOUT3 VDDM VSS otp_slice
XS4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ AF4 AF20 AF36 AF52 AF68 AF84 AF100 AF116 AF132 AF148 AF164 AF180 AF196 AF212 AF228 AF244
+ VSS VBT CSEL PARK VCLAMP VREFN VBLD RSEL PRE_N SAE LAT DOUT4 VDDM VSS otp_slice
XS5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ AF5 AF21 AF37 AF53 AF69 AF85 AF101 AF117 AF133 AF149 AF165 AF181 AF197 AF213 AF229 AF245
+ VSS VBT CSEL PARK VCLAMP VREFN VBLD RSEL PRE_N SAE LAT DOUT5 VDDM VSS otp_slice
XS6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ AF6 AF22 AF38 AF54 AF70 AF86 AF102 AF118 AF134 AF150 AF166 AF182 AF198 AF214 AF230 AF246
+ VSS VBT CSEL PARK VCLAMP VREFN VBLD RSEL PRE_N SAE LAT DOUT6 VDDM VSS otp_slice
XS7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ AF7 AF23 AF39 AF55 AF71 AF87 AF103 AF119 AF135 AF151 AF167 AF183 AF199 AF215 AF231 AF247
+ VSS VBT CSEL PARK VCLAMP VREFN VBLD RSEL PRE_N SAE LAT DOUT7 VDDM VSS otp_slice
XS8 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ AF8 AF24 AF40 AF56 AF72 AF88 AF104 AF120 AF136 AF152 AF168 AF184 AF200 AF216 AF232 AF248
+ VSS VBT CSEL PARK VCLAMP VREFN VBLD RSEL PRE_N SAE LAT DOUT8 VDDM VSS otp_slice
XS9 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ AF9 AF25 AF41 AF57 AF73 AF89 AF105 AF121 AF137 AF153 AF169 AF185 AF201 AF217 AF233 AF249
+ VSS VBT CSEL PARK VCLAMP VREFN VBLD RSEL PRE_N SAE LAT DOUT9 VDDM VSS otp_slice
XS10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ AF10 AF26 AF42 AF58 AF74 AF90 AF106 AF122 AF138 AF154 AF170 AF186 AF202 AF218 AF234 AF250
+ VSS VBT CSEL PARK VCLAMP VREFN VBLD RSEL PRE_N SAE LAT DOUT10 VDDM VSS otp_slice
XS11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ AF11 AF27 AF43 AF59 AF75 AF91 AF107 AF123 AF139 AF155 AF171 AF187 AF203 AF219 AF235 AF251
+ VSS VBT CSEL PARK VCLAMP VREFN VBLD RSEL PRE_N SAE LAT DOUT11 VDDM VSS otp_slice
XS12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ AF12 AF28 AF44 AF60 AF76 AF92 AF108 AF124 AF140 AF156 AF172 AF188 AF204 AF220 AF236 AF252
+ VSS VBT CSEL PARK VCLAMP VREFN VBLD RSEL PRE_N SAE LAT DOUT12 VDDM VSS otp_slice
XS13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ AF13 AF29 AF45 AF61 AF77 AF93 AF109 AF125 AF141 AF157 AF173 AF189 AF205 AF221 AF237 AF253
+ VSS VBT CSEL PARK VCLAMP VREFN VBLD RSEL PRE_N SAE LAT DOUT13 VDDM VSS otp_slice
XS14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ AF14 AF30 AF46 AF62 AF78 AF94 AF110 AF126 AF142 AF158 AF174 AF190 AF206 AF222 AF238 AF254
+ VSS VBT CSEL PARK VCLAMP VREFN VBLD RSEL PRE_N SAE LAT DOUT14 VDDM VSS otp_slice
XS15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ AF15 AF31 AF47 AF63 AF79 AF95 AF111 AF127 AF143 AF159 AF175 AF191 AF207 AF223 AF239 AF255
+ VSS VBT CSEL PARK VCLAMP VREFN VBLD RSEL PRE_N SAE LAT DOUT15 VDDM VSS otp_slice
* estimated wire: each word line from its driver to the array (about 20 um)
CWWL0 WL0 VSS 3f
CWWL1 WL1 VSS 3f
CWWL2 WL2 VSS 3f
CWWL3 WL3 VSS 3f
CWWL4 WL4 VSS 3f
CWWL5 WL5 VSS 3f
CWWL6 WL6 VSS 3f
CWWL7 WL7 VSS 3f
CWWL8 WL8 VSS 3f
CWWL9 WL9 VSS 3f
CWWL10 WL10 VSS 3f
CWWL11 WL11 VSS 3f
CWWL12 WL12 VSS 3f
CWWL13 WL13 VSS 3f
CWWL14 WL14 VSS 3f
CWWL15 WL15 VSS 3f
* estimated wire: control and bias lines from their drivers to the array (about 50 um)
CWCSEL CSEL VSS 6.5f
CWPARK PARK VSS 6.5f
CWPRE PRE_N VSS 6.5f
CWSAE SAE VSS 6.5f
CWLAT LAT VSS 6.5f
CWRSEL RSEL VSS 6.5f
CWVREFN VREFN VSS 6.5f
CWVCLAMP VCLAMP VSS 6.5f
CWVBT VBT VSS 6.5f
.ends
