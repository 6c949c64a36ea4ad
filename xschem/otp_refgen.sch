v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {otp_refgen: always-on tracking reference, no amplifier and no loop with gain.
VCLAMP = V_R + V_GS(diode): the diode is the clamp's twin, so every clamp holds its BL near V_R.
The replica path (clamp, column select, AT, BT: the column's own devices, gates on) drives R_ref, so
I_ref = V_BLr / (R_ref + R_on); the pfet fold hands I_ref to 16 mirror units in diode (VREFN).
The SA trips where I_cell = k * I_ref: V_BL and VDD cancel, and in verify (k = 1) R_on too.} -40 -560 0 0 0.3 0.3 {}
C {devices/iopin.sym} -40 -420 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -40 -390 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -40 -360 0 0 {name=p3 lab=VBT}
C {devices/iopin.sym} -40 -330 0 0 {name=p4 lab=VCLAMP}
C {devices/iopin.sym} -40 -300 0 0 {name=p5 lab=VREFN}
C {sky130_fd_pr/res_high_po.sym} 200 -300 0 0 {name=RT1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -330 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 200 -270 0 0 {name=l2 lab=T1}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -180 0 0 {name=RT2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -210 0 0 {name=l4 lab=T1}
C {devices/lab_pin.sym} 200 -150 0 0 {name=l5 lab=T2}
C {devices/lab_pin.sym} 180 -180 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -60 0 0 {name=RT3 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -90 0 0 {name=l7 lab=T2}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l8 lab=T3}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 60 0 0 {name=RT4 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 30 0 0 {name=l10 lab=T3}
C {devices/lab_pin.sym} 200 90 0 0 {name=l11 lab=VCLAMP}
C {devices/lab_pin.sym} 180 60 0 0 {name=l12 lab=VSS}
T {RT1-RT4: four units of 100 / 0.35 um (about 93 kOhm each) from
VDD set I_b of about 2.3 uA, so V_R = R_C * I_b is about 0.21 V
at 1.8 V. Only a fifth of the VDD swing reaches V_R (R_C over
R_top + R_C): V_BL measured 0.21-0.34 V over the corners, and every
poly unit is alike, so the res corner cancels in V_R.} 260 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 220 0 0 {name=MD L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 190 0 1 {name=l13 lab=VCLAMP}
C {devices/lab_pin.sym} 180 220 0 0 {name=l14 lab=VCLAMP}
C {devices/lab_pin.sym} 220 250 0 1 {name=l15 lab=VR}
C {devices/lab_pin.sym} 220 220 0 1 {name=l16 lab=VSS}
T {MD: diode twin of the clamp (1 / 0.5 um) at about the replica's
current, body at VSS with its source at V_R like a clamp on BL.} 260 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 360 0 0 {name=RC W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 330 0 0 {name=l17 lab=VR}
C {devices/lab_pin.sym} 200 390 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 180 360 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 220 0 0 {name=CCL model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 190 0 0 {name=l20 lab=VCLAMP}
C {devices/lab_pin.sym} 500 250 0 0 {name=l21 lab=VSS}
T {CCL: MIM 20 x 20 um (about 0.8 pF) on VCLAMP: 33 clamp gates kick it
when 16 columns decide at once (R6); tau with the diode about 15 ns
by hand (0.8 pF against about 16 kOhm).} 560 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -300 0 0 {name=MRCL L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l22 lab=RD}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l23 lab=VCLAMP}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l24 lab=RX}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l25 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -150 0 0 {name=MRCS L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -180 0 1 {name=l26 lab=RX}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l28 lab=RB}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l29 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MRAT L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l30 lab=RB}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l32 lab=RY}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l33 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 150 0 0 {name=MRBT L=0.5 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l34 lab=RY}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l35 lab=VBT}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l36 lab=RAF}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l37 lab=VSS}
T {Replica path, each device the column's own: MRCL clamp, MRCS
column select and MRAT access (gates at VDD, as CSEL and a word
line are when on), MRBT blocking (gate VBT).} 1260 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1220 300 0 0 {name=RREF W=0.35 L=84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l38 lab=RAF}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1200 300 0 0 {name=l40 lab=VSS}
T {RREF: 84 / 0.35 um, the width of RC and RT1-RT4 (about 78 kOhm
at tt). With the k = 1 verify mirror the verify trip is about R_ref;
the res corner and the tc (+0.51e-3/K) move it by -18 % (res low,
-40 C) to +20 % (res high, 125 C), R10. The length centres the
3-sigma spread of the trip in 60-160 kOhm on the extracted slice:
at 88 um 30 samples gave 68.3 kOhm (fs) and 153.5 kOhm (sf) at 3
sigma; at 84 um the README's run gave 62.5 kOhm (ss) to 146.6 kOhm
(sf).} 1280 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=MP1 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -330 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l42 lab=RD}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l43 lab=RD}
C {devices/lab_pin.sym} 1820 -300 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -300 0 0 {name=MP2A L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -330 0 1 {name=l301 lab=VDD}
C {devices/lab_pin.sym} 2180 -300 0 0 {name=l302 lab=RD}
C {devices/lab_pin.sym} 2220 -270 0 1 {name=l303 lab=VREFN}
C {devices/lab_pin.sym} 2220 -300 0 1 {name=l304 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -300 0 0 {name=MP2B L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -330 0 1 {name=l305 lab=VDD}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l306 lab=RD}
C {devices/lab_pin.sym} 2420 -270 0 1 {name=l307 lab=VREFN}
C {devices/lab_pin.sym} 2420 -300 0 1 {name=l308 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -300 0 0 {name=MP2C L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -330 0 1 {name=l309 lab=VDD}
C {devices/lab_pin.sym} 2580 -300 0 0 {name=l310 lab=RD}
C {devices/lab_pin.sym} 2620 -270 0 1 {name=l311 lab=VREFN}
C {devices/lab_pin.sym} 2620 -300 0 1 {name=l312 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -300 0 0 {name=MP2D L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -330 0 1 {name=l313 lab=VDD}
C {devices/lab_pin.sym} 2780 -300 0 0 {name=l314 lab=RD}
C {devices/lab_pin.sym} 2820 -270 0 1 {name=l315 lab=VREFN}
C {devices/lab_pin.sym} 2820 -300 0 1 {name=l316 lab=VDD}
T {MP1 and MP2A-MP2D pfet fold, 4 / 4 um units (16 um2): their mismatch
moves every column's trip alike, so they are large. 1:4, into a diode of
64 units (4 x 16, so a unit still carries I_ref / 16): VREFN holds about
320 unit gates (7-8 pF), and from power-up it rises at I / C. At 1:1
(1.7 uA) it took 2.7 us to reach its level, longer than the warm-up
count; at 1:4 (6.8 uA) VREFN settled 0.97-1.34 us after the start
of the supply ramp (read_checker, all corners).} 1860 -380 0 0 0.2 0.2 {}
T {MDU1-MDU64: the mirror's diode, 64 separate units of 0.5 / 8 um, the same
unit as the SA's mirror, each at I_ref / 16 (MU0 alone: k_n = 1/16; all 16:
k_v = 1). VREFN needs no decap of its own: the 320 unit gates on it (about
7.5 pF) hold it against the 16 columns' kick (R6).} 1860 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -100 0 0 {name=MDU1 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -130 0 1 {name=l55 lab=VREFN}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l56 lab=VREFN}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 1820 -100 0 1 {name=l58 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MDU2 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l59 lab=VREFN}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l60 lab=VREFN}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l62 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=MDU3 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l63 lab=VREFN}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l64 lab=VREFN}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l66 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MDU4 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l67 lab=VREFN}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l68 lab=VREFN}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l70 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MDU5 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l71 lab=VREFN}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l72 lab=VREFN}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l74 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MDU6 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l75 lab=VREFN}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l76 lab=VREFN}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l78 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=MDU7 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l79 lab=VREFN}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l80 lab=VREFN}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l82 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MDU8 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l83 lab=VREFN}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l84 lab=VREFN}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l86 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -100 0 0 {name=MDU9 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -130 0 1 {name=l87 lab=VREFN}
C {devices/lab_pin.sym} 2180 -100 0 0 {name=l88 lab=VREFN}
C {devices/lab_pin.sym} 2220 -70 0 1 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 2220 -100 0 1 {name=l90 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=MDU10 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l91 lab=VREFN}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l92 lab=VREFN}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l94 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 100 0 0 {name=MDU11 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 70 0 1 {name=l95 lab=VREFN}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l96 lab=VREFN}
C {devices/lab_pin.sym} 2220 130 0 1 {name=l97 lab=VSS}
C {devices/lab_pin.sym} 2220 100 0 1 {name=l98 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=MDU12 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 170 0 1 {name=l99 lab=VREFN}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l100 lab=VREFN}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l102 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 300 0 0 {name=MDU13 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 270 0 1 {name=l103 lab=VREFN}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l104 lab=VREFN}
C {devices/lab_pin.sym} 2220 330 0 1 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 2220 300 0 1 {name=l106 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 400 0 0 {name=MDU14 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 370 0 1 {name=l107 lab=VREFN}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l108 lab=VREFN}
C {devices/lab_pin.sym} 2220 430 0 1 {name=l109 lab=VSS}
C {devices/lab_pin.sym} 2220 400 0 1 {name=l110 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 500 0 0 {name=MDU15 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 470 0 1 {name=l111 lab=VREFN}
C {devices/lab_pin.sym} 2180 500 0 0 {name=l112 lab=VREFN}
C {devices/lab_pin.sym} 2220 530 0 1 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 2220 500 0 1 {name=l114 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 600 0 0 {name=MDU16 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 570 0 1 {name=l115 lab=VREFN}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l116 lab=VREFN}
C {devices/lab_pin.sym} 2220 630 0 1 {name=l117 lab=VSS}
C {devices/lab_pin.sym} 2220 600 0 1 {name=l118 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -100 0 0 {name=MDU17 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -130 0 1 {name=l401 lab=VREFN}
C {devices/lab_pin.sym} 3180 -100 0 0 {name=l402 lab=VREFN}
C {devices/lab_pin.sym} 3220 -70 0 1 {name=l403 lab=VSS}
C {devices/lab_pin.sym} 3220 -100 0 1 {name=l404 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=MDU18 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -30 0 1 {name=l405 lab=VREFN}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l406 lab=VREFN}
C {devices/lab_pin.sym} 3220 30 0 1 {name=l407 lab=VSS}
C {devices/lab_pin.sym} 3220 0 0 1 {name=l408 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 100 0 0 {name=MDU19 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 70 0 1 {name=l409 lab=VREFN}
C {devices/lab_pin.sym} 3180 100 0 0 {name=l410 lab=VREFN}
C {devices/lab_pin.sym} 3220 130 0 1 {name=l411 lab=VSS}
C {devices/lab_pin.sym} 3220 100 0 1 {name=l412 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 200 0 0 {name=MDU20 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 170 0 1 {name=l413 lab=VREFN}
C {devices/lab_pin.sym} 3180 200 0 0 {name=l414 lab=VREFN}
C {devices/lab_pin.sym} 3220 230 0 1 {name=l415 lab=VSS}
C {devices/lab_pin.sym} 3220 200 0 1 {name=l416 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 300 0 0 {name=MDU21 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 270 0 1 {name=l417 lab=VREFN}
C {devices/lab_pin.sym} 3180 300 0 0 {name=l418 lab=VREFN}
C {devices/lab_pin.sym} 3220 330 0 1 {name=l419 lab=VSS}
C {devices/lab_pin.sym} 3220 300 0 1 {name=l420 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 400 0 0 {name=MDU22 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 370 0 1 {name=l421 lab=VREFN}
C {devices/lab_pin.sym} 3180 400 0 0 {name=l422 lab=VREFN}
C {devices/lab_pin.sym} 3220 430 0 1 {name=l423 lab=VSS}
C {devices/lab_pin.sym} 3220 400 0 1 {name=l424 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 500 0 0 {name=MDU23 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 470 0 1 {name=l425 lab=VREFN}
C {devices/lab_pin.sym} 3180 500 0 0 {name=l426 lab=VREFN}
C {devices/lab_pin.sym} 3220 530 0 1 {name=l427 lab=VSS}
C {devices/lab_pin.sym} 3220 500 0 1 {name=l428 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 600 0 0 {name=MDU24 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 570 0 1 {name=l429 lab=VREFN}
C {devices/lab_pin.sym} 3180 600 0 0 {name=l430 lab=VREFN}
C {devices/lab_pin.sym} 3220 630 0 1 {name=l431 lab=VSS}
C {devices/lab_pin.sym} 3220 600 0 1 {name=l432 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -100 0 0 {name=MDU25 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -130 0 1 {name=l433 lab=VREFN}
C {devices/lab_pin.sym} 3580 -100 0 0 {name=l434 lab=VREFN}
C {devices/lab_pin.sym} 3620 -70 0 1 {name=l435 lab=VSS}
C {devices/lab_pin.sym} 3620 -100 0 1 {name=l436 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=MDU26 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -30 0 1 {name=l437 lab=VREFN}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l438 lab=VREFN}
C {devices/lab_pin.sym} 3620 30 0 1 {name=l439 lab=VSS}
C {devices/lab_pin.sym} 3620 0 0 1 {name=l440 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 100 0 0 {name=MDU27 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 70 0 1 {name=l441 lab=VREFN}
C {devices/lab_pin.sym} 3580 100 0 0 {name=l442 lab=VREFN}
C {devices/lab_pin.sym} 3620 130 0 1 {name=l443 lab=VSS}
C {devices/lab_pin.sym} 3620 100 0 1 {name=l444 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 200 0 0 {name=MDU28 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 170 0 1 {name=l445 lab=VREFN}
C {devices/lab_pin.sym} 3580 200 0 0 {name=l446 lab=VREFN}
C {devices/lab_pin.sym} 3620 230 0 1 {name=l447 lab=VSS}
C {devices/lab_pin.sym} 3620 200 0 1 {name=l448 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 300 0 0 {name=MDU29 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 270 0 1 {name=l449 lab=VREFN}
C {devices/lab_pin.sym} 3580 300 0 0 {name=l450 lab=VREFN}
C {devices/lab_pin.sym} 3620 330 0 1 {name=l451 lab=VSS}
C {devices/lab_pin.sym} 3620 300 0 1 {name=l452 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 400 0 0 {name=MDU30 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 370 0 1 {name=l453 lab=VREFN}
C {devices/lab_pin.sym} 3580 400 0 0 {name=l454 lab=VREFN}
C {devices/lab_pin.sym} 3620 430 0 1 {name=l455 lab=VSS}
C {devices/lab_pin.sym} 3620 400 0 1 {name=l456 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 500 0 0 {name=MDU31 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 470 0 1 {name=l457 lab=VREFN}
C {devices/lab_pin.sym} 3580 500 0 0 {name=l458 lab=VREFN}
C {devices/lab_pin.sym} 3620 530 0 1 {name=l459 lab=VSS}
C {devices/lab_pin.sym} 3620 500 0 1 {name=l460 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 600 0 0 {name=MDU32 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 570 0 1 {name=l461 lab=VREFN}
C {devices/lab_pin.sym} 3580 600 0 0 {name=l462 lab=VREFN}
C {devices/lab_pin.sym} 3620 630 0 1 {name=l463 lab=VSS}
C {devices/lab_pin.sym} 3620 600 0 1 {name=l464 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -100 0 0 {name=MDU33 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 -130 0 1 {name=l465 lab=VREFN}
C {devices/lab_pin.sym} 3980 -100 0 0 {name=l466 lab=VREFN}
C {devices/lab_pin.sym} 4020 -70 0 1 {name=l467 lab=VSS}
C {devices/lab_pin.sym} 4020 -100 0 1 {name=l468 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4000 0 0 0 {name=MDU34 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 -30 0 1 {name=l469 lab=VREFN}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l470 lab=VREFN}
C {devices/lab_pin.sym} 4020 30 0 1 {name=l471 lab=VSS}
C {devices/lab_pin.sym} 4020 0 0 1 {name=l472 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4000 100 0 0 {name=MDU35 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 70 0 1 {name=l473 lab=VREFN}
C {devices/lab_pin.sym} 3980 100 0 0 {name=l474 lab=VREFN}
C {devices/lab_pin.sym} 4020 130 0 1 {name=l475 lab=VSS}
C {devices/lab_pin.sym} 4020 100 0 1 {name=l476 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4000 200 0 0 {name=MDU36 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 170 0 1 {name=l477 lab=VREFN}
C {devices/lab_pin.sym} 3980 200 0 0 {name=l478 lab=VREFN}
C {devices/lab_pin.sym} 4020 230 0 1 {name=l479 lab=VSS}
C {devices/lab_pin.sym} 4020 200 0 1 {name=l480 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4000 300 0 0 {name=MDU37 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 270 0 1 {name=l481 lab=VREFN}
C {devices/lab_pin.sym} 3980 300 0 0 {name=l482 lab=VREFN}
C {devices/lab_pin.sym} 4020 330 0 1 {name=l483 lab=VSS}
C {devices/lab_pin.sym} 4020 300 0 1 {name=l484 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4000 400 0 0 {name=MDU38 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 370 0 1 {name=l485 lab=VREFN}
C {devices/lab_pin.sym} 3980 400 0 0 {name=l486 lab=VREFN}
C {devices/lab_pin.sym} 4020 430 0 1 {name=l487 lab=VSS}
C {devices/lab_pin.sym} 4020 400 0 1 {name=l488 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4000 500 0 0 {name=MDU39 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 470 0 1 {name=l489 lab=VREFN}
C {devices/lab_pin.sym} 3980 500 0 0 {name=l490 lab=VREFN}
C {devices/lab_pin.sym} 4020 530 0 1 {name=l491 lab=VSS}
C {devices/lab_pin.sym} 4020 500 0 1 {name=l492 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4000 600 0 0 {name=MDU40 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 570 0 1 {name=l493 lab=VREFN}
C {devices/lab_pin.sym} 3980 600 0 0 {name=l494 lab=VREFN}
C {devices/lab_pin.sym} 4020 630 0 1 {name=l495 lab=VSS}
C {devices/lab_pin.sym} 4020 600 0 1 {name=l496 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4400 -100 0 0 {name=MDU41 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 -130 0 1 {name=l497 lab=VREFN}
C {devices/lab_pin.sym} 4380 -100 0 0 {name=l498 lab=VREFN}
C {devices/lab_pin.sym} 4420 -70 0 1 {name=l499 lab=VSS}
C {devices/lab_pin.sym} 4420 -100 0 1 {name=l500 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4400 0 0 0 {name=MDU42 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 -30 0 1 {name=l501 lab=VREFN}
C {devices/lab_pin.sym} 4380 0 0 0 {name=l502 lab=VREFN}
C {devices/lab_pin.sym} 4420 30 0 1 {name=l503 lab=VSS}
C {devices/lab_pin.sym} 4420 0 0 1 {name=l504 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4400 100 0 0 {name=MDU43 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 70 0 1 {name=l505 lab=VREFN}
C {devices/lab_pin.sym} 4380 100 0 0 {name=l506 lab=VREFN}
C {devices/lab_pin.sym} 4420 130 0 1 {name=l507 lab=VSS}
C {devices/lab_pin.sym} 4420 100 0 1 {name=l508 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4400 200 0 0 {name=MDU44 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 170 0 1 {name=l509 lab=VREFN}
C {devices/lab_pin.sym} 4380 200 0 0 {name=l510 lab=VREFN}
C {devices/lab_pin.sym} 4420 230 0 1 {name=l511 lab=VSS}
C {devices/lab_pin.sym} 4420 200 0 1 {name=l512 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4400 300 0 0 {name=MDU45 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 270 0 1 {name=l513 lab=VREFN}
C {devices/lab_pin.sym} 4380 300 0 0 {name=l514 lab=VREFN}
C {devices/lab_pin.sym} 4420 330 0 1 {name=l515 lab=VSS}
C {devices/lab_pin.sym} 4420 300 0 1 {name=l516 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4400 400 0 0 {name=MDU46 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 370 0 1 {name=l517 lab=VREFN}
C {devices/lab_pin.sym} 4380 400 0 0 {name=l518 lab=VREFN}
C {devices/lab_pin.sym} 4420 430 0 1 {name=l519 lab=VSS}
C {devices/lab_pin.sym} 4420 400 0 1 {name=l520 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4400 500 0 0 {name=MDU47 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 470 0 1 {name=l521 lab=VREFN}
C {devices/lab_pin.sym} 4380 500 0 0 {name=l522 lab=VREFN}
C {devices/lab_pin.sym} 4420 530 0 1 {name=l523 lab=VSS}
C {devices/lab_pin.sym} 4420 500 0 1 {name=l524 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4400 600 0 0 {name=MDU48 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 570 0 1 {name=l525 lab=VREFN}
C {devices/lab_pin.sym} 4380 600 0 0 {name=l526 lab=VREFN}
C {devices/lab_pin.sym} 4420 630 0 1 {name=l527 lab=VSS}
C {devices/lab_pin.sym} 4420 600 0 1 {name=l528 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4800 -100 0 0 {name=MDU49 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 -130 0 1 {name=l529 lab=VREFN}
C {devices/lab_pin.sym} 4780 -100 0 0 {name=l530 lab=VREFN}
C {devices/lab_pin.sym} 4820 -70 0 1 {name=l531 lab=VSS}
C {devices/lab_pin.sym} 4820 -100 0 1 {name=l532 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4800 0 0 0 {name=MDU50 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 -30 0 1 {name=l533 lab=VREFN}
C {devices/lab_pin.sym} 4780 0 0 0 {name=l534 lab=VREFN}
C {devices/lab_pin.sym} 4820 30 0 1 {name=l535 lab=VSS}
C {devices/lab_pin.sym} 4820 0 0 1 {name=l536 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4800 100 0 0 {name=MDU51 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 70 0 1 {name=l537 lab=VREFN}
C {devices/lab_pin.sym} 4780 100 0 0 {name=l538 lab=VREFN}
C {devices/lab_pin.sym} 4820 130 0 1 {name=l539 lab=VSS}
C {devices/lab_pin.sym} 4820 100 0 1 {name=l540 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4800 200 0 0 {name=MDU52 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 170 0 1 {name=l541 lab=VREFN}
C {devices/lab_pin.sym} 4780 200 0 0 {name=l542 lab=VREFN}
C {devices/lab_pin.sym} 4820 230 0 1 {name=l543 lab=VSS}
C {devices/lab_pin.sym} 4820 200 0 1 {name=l544 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4800 300 0 0 {name=MDU53 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 270 0 1 {name=l545 lab=VREFN}
C {devices/lab_pin.sym} 4780 300 0 0 {name=l546 lab=VREFN}
C {devices/lab_pin.sym} 4820 330 0 1 {name=l547 lab=VSS}
C {devices/lab_pin.sym} 4820 300 0 1 {name=l548 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4800 400 0 0 {name=MDU54 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 370 0 1 {name=l549 lab=VREFN}
C {devices/lab_pin.sym} 4780 400 0 0 {name=l550 lab=VREFN}
C {devices/lab_pin.sym} 4820 430 0 1 {name=l551 lab=VSS}
C {devices/lab_pin.sym} 4820 400 0 1 {name=l552 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4800 500 0 0 {name=MDU55 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 470 0 1 {name=l553 lab=VREFN}
C {devices/lab_pin.sym} 4780 500 0 0 {name=l554 lab=VREFN}
C {devices/lab_pin.sym} 4820 530 0 1 {name=l555 lab=VSS}
C {devices/lab_pin.sym} 4820 500 0 1 {name=l556 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4800 600 0 0 {name=MDU56 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 570 0 1 {name=l557 lab=VREFN}
C {devices/lab_pin.sym} 4780 600 0 0 {name=l558 lab=VREFN}
C {devices/lab_pin.sym} 4820 630 0 1 {name=l559 lab=VSS}
C {devices/lab_pin.sym} 4820 600 0 1 {name=l560 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5200 -100 0 0 {name=MDU57 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5220 -130 0 1 {name=l561 lab=VREFN}
C {devices/lab_pin.sym} 5180 -100 0 0 {name=l562 lab=VREFN}
C {devices/lab_pin.sym} 5220 -70 0 1 {name=l563 lab=VSS}
C {devices/lab_pin.sym} 5220 -100 0 1 {name=l564 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5200 0 0 0 {name=MDU58 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5220 -30 0 1 {name=l565 lab=VREFN}
C {devices/lab_pin.sym} 5180 0 0 0 {name=l566 lab=VREFN}
C {devices/lab_pin.sym} 5220 30 0 1 {name=l567 lab=VSS}
C {devices/lab_pin.sym} 5220 0 0 1 {name=l568 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5200 100 0 0 {name=MDU59 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5220 70 0 1 {name=l569 lab=VREFN}
C {devices/lab_pin.sym} 5180 100 0 0 {name=l570 lab=VREFN}
C {devices/lab_pin.sym} 5220 130 0 1 {name=l571 lab=VSS}
C {devices/lab_pin.sym} 5220 100 0 1 {name=l572 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5200 200 0 0 {name=MDU60 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5220 170 0 1 {name=l573 lab=VREFN}
C {devices/lab_pin.sym} 5180 200 0 0 {name=l574 lab=VREFN}
C {devices/lab_pin.sym} 5220 230 0 1 {name=l575 lab=VSS}
C {devices/lab_pin.sym} 5220 200 0 1 {name=l576 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5200 300 0 0 {name=MDU61 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5220 270 0 1 {name=l577 lab=VREFN}
C {devices/lab_pin.sym} 5180 300 0 0 {name=l578 lab=VREFN}
C {devices/lab_pin.sym} 5220 330 0 1 {name=l579 lab=VSS}
C {devices/lab_pin.sym} 5220 300 0 1 {name=l580 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5200 400 0 0 {name=MDU62 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5220 370 0 1 {name=l581 lab=VREFN}
C {devices/lab_pin.sym} 5180 400 0 0 {name=l582 lab=VREFN}
C {devices/lab_pin.sym} 5220 430 0 1 {name=l583 lab=VSS}
C {devices/lab_pin.sym} 5220 400 0 1 {name=l584 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5200 500 0 0 {name=MDU63 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5220 470 0 1 {name=l585 lab=VREFN}
C {devices/lab_pin.sym} 5180 500 0 0 {name=l586 lab=VREFN}
C {devices/lab_pin.sym} 5220 530 0 1 {name=l587 lab=VSS}
C {devices/lab_pin.sym} 5220 500 0 1 {name=l588 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5200 600 0 0 {name=MDU64 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5220 570 0 1 {name=l589 lab=VREFN}
C {devices/lab_pin.sym} 5180 600 0 0 {name=l590 lab=VREFN}
C {devices/lab_pin.sym} 5220 630 0 1 {name=l591 lab=VSS}
C {devices/lab_pin.sym} 5220 600 0 1 {name=l592 lab=VSS}
