v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {otp_wldec: word-line decoder, 4 address bits to 16 word lines} 0 -1900 0 0 0.6 0.6 {}
T {WL(r) = WLEN & (A = r), r = 8*A3 + 4*A2 + 2*A1 + A0. Static CMOS: 2+2 predecode (NOR2 of true and complement bits to
active-high PA0..PA3 from A1:A0 and PB0..PB3 from A3:A2), one NAND3 per row on PA(r mod 4), PB(r div 4) and WLEN, and an
inverter driver per row. WLEN enters every NAND3, so with WLEN low every WL is held low by its driver nfet whatever A does.
Each array instance below is 16 (or 4) devices, one per row (or predecoded line); its labels list the nets in bit order [15:0].
A3:A0 come from sky130_fd_sc_hd__buf_2 and WLEN from sky130_fd_sc_hd__buf_8 (the sequencer's output drivers, outside this cell).
Load of each WL (in the array and its bench, not here): 16 access-transistor gates nfet_01v8 W=0.42 L=0.5 and the wire estimate.
All L = 0.15 (minimum): in idle (WLEN low) the whole decoder draws 13 nA at tt (budget 100 nA), 7 uA at ff 125 C.} 0 -1820 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 -1400 0 0 {name=p1 lab=A0}
C {devices/ipin.sym} 0 -1360 0 0 {name=p2 lab=A1}
C {devices/ipin.sym} 0 -1320 0 0 {name=p3 lab=A2}
C {devices/ipin.sym} 0 -1280 0 0 {name=p4 lab=A3}
C {devices/ipin.sym} 0 -1240 0 0 {name=p5 lab=WLEN}
C {devices/opin.sym} 0 -1160 0 0 {name=p6 lab=WL0}
C {devices/opin.sym} 0 -1120 0 0 {name=p7 lab=WL1}
C {devices/opin.sym} 0 -1080 0 0 {name=p8 lab=WL2}
C {devices/opin.sym} 0 -1040 0 0 {name=p9 lab=WL3}
C {devices/opin.sym} 0 -1000 0 0 {name=p10 lab=WL4}
C {devices/opin.sym} 0 -960 0 0 {name=p11 lab=WL5}
C {devices/opin.sym} 0 -920 0 0 {name=p12 lab=WL6}
C {devices/opin.sym} 0 -880 0 0 {name=p13 lab=WL7}
C {devices/opin.sym} 0 -840 0 0 {name=p14 lab=WL8}
C {devices/opin.sym} 0 -800 0 0 {name=p15 lab=WL9}
C {devices/opin.sym} 0 -760 0 0 {name=p16 lab=WL10}
C {devices/opin.sym} 0 -720 0 0 {name=p17 lab=WL11}
C {devices/opin.sym} 0 -680 0 0 {name=p18 lab=WL12}
C {devices/opin.sym} 0 -640 0 0 {name=p19 lab=WL13}
C {devices/opin.sym} 0 -600 0 0 {name=p20 lab=WL14}
C {devices/opin.sym} 0 -560 0 0 {name=p21 lab=WL15}
C {devices/iopin.sym} 0 -480 0 0 {name=p22 lab=VDD}
C {devices/iopin.sym} 0 -440 0 0 {name=p23 lab=VSS}

T {Address complements} 560 -1620 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -1500 0 0 {name=MPI[3:0]
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -1530 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 -1500 0 0 {name=l2 sig_type=std_logic lab=A3,A2,A1,A0}
C {devices/lab_pin.sym} 720 -1470 0 1 {name=l3 sig_type=std_logic lab=AN3,AN2,AN1,AN0}
C {devices/lab_pin.sym} 720 -1500 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {W 0.84: twice the nfet, for about equal edges
(0.05 ns rise, 0.04 ns fall at tt).
Load: two NOR2 inputs (2.8 um of gate).
Off the critical path: A settles one state
(10 ns) before WLEN rises.} 560 -1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -1250 0 0 {name=MNI[3:0]
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -1280 0 1 {name=l5 sig_type=std_logic lab=AN3,AN2,AN1,AN0}
C {devices/lab_pin.sym} 680 -1250 0 0 {name=l6 sig_type=std_logic lab=A3,A2,A1,A0}
C {devices/lab_pin.sym} 720 -1220 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -1250 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {W 0.42: minimum width.} 560 -1190 0 0 0.2 0.2 {}

T {Predecode A1:A0 -> PA3..PA0 (NOR2)} 1560 -1620 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -1500 0 0 {name=MPA1[3:0]
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -1530 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1680 -1500 0 0 {name=l10 sig_type=std_logic lab=AN1,AN1,A1,A1}
C {devices/lab_pin.sym} 1720 -1470 0 1 {name=l11 sig_type=std_logic lab=PAM3,PAM2,PAM1,PAM0}
C {devices/lab_pin.sym} 1720 -1500 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {W 1.0 (2.4x minimum), both series pfets: a
predecoded line (4 NAND3 inputs, 5 um of gate)
rises 10-90 % in 0.26 ns at ss (falls in 0.09 ns),
far inside the 10 ns state before WLEN rises.} 1560 -1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -1250 0 0 {name=MPA0[3:0]
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -1280 0 1 {name=l13 sig_type=std_logic lab=PAM3,PAM2,PAM1,PAM0}
C {devices/lab_pin.sym} 1680 -1250 0 0 {name=l14 sig_type=std_logic lab=AN0,A0,AN0,A0}
C {devices/lab_pin.sym} 1720 -1220 0 1 {name=l15 sig_type=std_logic lab=PA3,PA2,PA1,PA0}
C {devices/lab_pin.sym} 1720 -1250 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {W 1.0: as MPA1, its series partner.} 1560 -1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -1000 0 0 {name=MNA1[3:0]
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -1030 0 1 {name=l17 sig_type=std_logic lab=PA3,PA2,PA1,PA0}
C {devices/lab_pin.sym} 1680 -1000 0 0 {name=l18 sig_type=std_logic lab=AN1,AN1,A1,A1}
C {devices/lab_pin.sym} 1720 -970 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 -1000 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {W 0.42: minimum; one nfet alone lowers the line.} 1560 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -750 0 0 {name=MNA0[3:0]
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -780 0 1 {name=l21 sig_type=std_logic lab=PA3,PA2,PA1,PA0}
C {devices/lab_pin.sym} 1680 -750 0 0 {name=l22 sig_type=std_logic lab=AN0,A0,AN0,A0}
C {devices/lab_pin.sym} 1720 -720 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 -750 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {W 0.42: as MNA1.} 1560 -690 0 0 0.2 0.2 {}

T {Predecode A3:A2 -> PB3..PB0 (NOR2)} 2560 -1620 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -1500 0 0 {name=MPB1[3:0]
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -1530 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2680 -1500 0 0 {name=l26 sig_type=std_logic lab=AN3,AN3,A3,A3}
C {devices/lab_pin.sym} 2720 -1470 0 1 {name=l27 sig_type=std_logic lab=PBM3,PBM2,PBM1,PBM0}
C {devices/lab_pin.sym} 2720 -1500 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {W 1.0: as MPA1 (same load).} 2560 -1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -1250 0 0 {name=MPB0[3:0]
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -1280 0 1 {name=l29 sig_type=std_logic lab=PBM3,PBM2,PBM1,PBM0}
C {devices/lab_pin.sym} 2680 -1250 0 0 {name=l30 sig_type=std_logic lab=AN2,A2,AN2,A2}
C {devices/lab_pin.sym} 2720 -1220 0 1 {name=l31 sig_type=std_logic lab=PB3,PB2,PB1,PB0}
C {devices/lab_pin.sym} 2720 -1250 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {W 1.0: as MPA0.} 2560 -1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -1000 0 0 {name=MNB1[3:0]
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -1030 0 1 {name=l33 sig_type=std_logic lab=PB3,PB2,PB1,PB0}
C {devices/lab_pin.sym} 2680 -1000 0 0 {name=l34 sig_type=std_logic lab=AN3,AN3,A3,A3}
C {devices/lab_pin.sym} 2720 -970 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 -1000 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {W 0.42: as MNA1.} 2560 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -750 0 0 {name=MNB0[3:0]
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -780 0 1 {name=l37 sig_type=std_logic lab=PB3,PB2,PB1,PB0}
C {devices/lab_pin.sym} 2680 -750 0 0 {name=l38 sig_type=std_logic lab=AN2,A2,AN2,A2}
C {devices/lab_pin.sym} 2720 -720 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 -750 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {W 0.42: as MNA1.} 2560 -690 0 0 0.2 0.2 {}

T {Row NAND3: NB(r) = !(PA(r mod 4) & PB(r div 4) & WLEN)} 3960 -1620 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -1500 0 0 {name=MPNE[15:0]
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 -1530 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4180 -1500 0 0 {name=l42 sig_type=std_logic lab=WLEN}
C {devices/lab_pin.sym} 4220 -1470 0 1 {name=l43 sig_type=std_logic lab=NB15,NB14,NB13,NB12,NB11,NB10,NB9,NB8,NB7,NB6,NB5,NB4,NB3,NB2,NB1,NB0}
C {devices/lab_pin.sym} 4220 -1500 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {W 0.42: minimum. WLEN falling raises NB of the selected row through
this pfet alone, into the driver's 3 um of gate: WLEN to WL 50 % is at
most 0.38 ns on either edge at any corner. Keeps WLEN's load small (16 rows).} 3960 -1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -1250 0 0 {name=MPNA[15:0]
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 -1280 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4180 -1250 0 0 {name=l46 sig_type=std_logic lab=PA3,PA2,PA1,PA0,PA3,PA2,PA1,PA0,PA3,PA2,PA1,PA0,PA3,PA2,PA1,PA0}
C {devices/lab_pin.sym} 4220 -1220 0 1 {name=l47 sig_type=std_logic lab=NB15,NB14,NB13,NB12,NB11,NB10,NB9,NB8,NB7,NB6,NB5,NB4,NB3,NB2,NB1,NB0}
C {devices/lab_pin.sym} 4220 -1250 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {W 0.42: minimum. A changes only while WLEN is low,
when MPNE already holds NB high: no timing role.} 3960 -1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -1000 0 0 {name=MPNB[15:0]
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 -1030 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4180 -1000 0 0 {name=l50 sig_type=std_logic lab=PB3,PB3,PB3,PB3,PB2,PB2,PB2,PB2,PB1,PB1,PB1,PB1,PB0,PB0,PB0,PB0}
C {devices/lab_pin.sym} 4220 -970 0 1 {name=l51 sig_type=std_logic lab=NB15,NB14,NB13,NB12,NB11,NB10,NB9,NB8,NB7,NB6,NB5,NB4,NB3,NB2,NB1,NB0}
C {devices/lab_pin.sym} 4220 -1000 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {W 0.42: as MPNA.} 3960 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -750 0 0 {name=MNNE[15:0]
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 -780 0 1 {name=l53 sig_type=std_logic lab=NB15,NB14,NB13,NB12,NB11,NB10,NB9,NB8,NB7,NB6,NB5,NB4,NB3,NB2,NB1,NB0}
C {devices/lab_pin.sym} 4180 -750 0 0 {name=l54 sig_type=std_logic lab=WLEN}
C {devices/lab_pin.sym} 4220 -720 0 1 {name=l55 sig_type=std_logic lab=NX15,NX14,NX13,NX12,NX11,NX10,NX9,NX8,NX7,NX6,NX5,NX4,NX3,NX2,NX1,NX0}
C {devices/lab_pin.sym} 4220 -750 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {W 0.84 (2x minimum), each of the three in series: NB falls
into the driver's 3 um of gate through a stack of three.
WLEN, the last input to arrive, sits next to NB: in the selected
row NX and NY are already low when WLEN rises.} 3960 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -500 0 0 {name=MNNA[15:0]
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 -530 0 1 {name=l57 sig_type=std_logic lab=NX15,NX14,NX13,NX12,NX11,NX10,NX9,NX8,NX7,NX6,NX5,NX4,NX3,NX2,NX1,NX0}
C {devices/lab_pin.sym} 4180 -500 0 0 {name=l58 sig_type=std_logic lab=PA3,PA2,PA1,PA0,PA3,PA2,PA1,PA0,PA3,PA2,PA1,PA0,PA3,PA2,PA1,PA0}
C {devices/lab_pin.sym} 4220 -470 0 1 {name=l59 sig_type=std_logic lab=NY15,NY14,NY13,NY12,NY11,NY10,NY9,NY8,NY7,NY6,NY5,NY4,NY3,NY2,NY1,NY0}
C {devices/lab_pin.sym} 4220 -500 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {W 0.84: as MNNE (same stack).} 3960 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -250 0 0 {name=MNNB[15:0]
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 -280 0 1 {name=l61 sig_type=std_logic lab=NY15,NY14,NY13,NY12,NY11,NY10,NY9,NY8,NY7,NY6,NY5,NY4,NY3,NY2,NY1,NY0}
C {devices/lab_pin.sym} 4180 -250 0 0 {name=l62 sig_type=std_logic lab=PB3,PB3,PB3,PB3,PB2,PB2,PB2,PB2,PB1,PB1,PB1,PB1,PB0,PB0,PB0,PB0}
C {devices/lab_pin.sym} 4220 -220 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4220 -250 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {W 0.84: as MNNE (same stack).} 3960 -190 0 0 0.2 0.2 {}

T {Row driver: WL(r) = !NB(r)} 6160 -1620 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 6400 -1500 0 0 {name=MPD[15:0]
W=2.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 6420 -1530 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 6380 -1500 0 0 {name=l66 sig_type=std_logic lab=NB15,NB14,NB13,NB12,NB11,NB10,NB9,NB8,NB7,NB6,NB5,NB4,NB3,NB2,NB1,NB0}
C {devices/lab_pin.sym} 6420 -1470 0 1 {name=l67 sig_type=std_logic lab=WL15,WL14,WL13,WL12,WL11,WL10,WL9,WL8,WL7,WL6,WL5,WL4,WL3,WL2,WL1,WL0}
C {devices/lab_pin.sym} 6420 -1500 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {W 2.0: WL rise, 10-90 %, into 16 access-transistor gates and 20 fF of
estimated wire: 0.41 ns at ss, the slowest corner (budget 1 ns); with
the wire at 40 fF, twice the estimate, 0.60 ns at ss.} 6160 -1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6400 -1250 0 0 {name=MND[15:0]
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 6420 -1280 0 1 {name=l69 sig_type=std_logic lab=WL15,WL14,WL13,WL12,WL11,WL10,WL9,WL8,WL7,WL6,WL5,WL4,WL3,WL2,WL1,WL0}
C {devices/lab_pin.sym} 6380 -1250 0 0 {name=l70 sig_type=std_logic lab=NB15,NB14,NB13,NB12,NB11,NB10,NB9,NB8,NB7,NB6,NB5,NB4,NB3,NB2,NB1,NB0}
C {devices/lab_pin.sym} 6420 -1220 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 6420 -1250 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {W 1.0: half the pfet (about twice the mobility). WL fall, 10-90 %:
0.24 ns at sf, the slowest corner for it. It holds every unselected
WL at VSS while A changes: peak 3.7 mV at ff, under 1.6 mV elsewhere.} 6160 -1190 0 0 0.2 0.2 {}
