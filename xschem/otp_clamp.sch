v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {otp_clamp: column select, nfet source-follower bit-line clamp, and the idle bleed that parks BL.
V_BL = VCLAMP - V_GS(clamp); the refgen's diode and replica and the SA's dummy clamp are the same device.} -40 -330 0 0 0.3 0.3 {}
C {devices/iopin.sym} -40 -260 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -40 -230 0 0 {name=p2 lab=CSEL}
C {devices/iopin.sym} -40 -200 0 0 {name=p3 lab=VCLAMP}
C {devices/iopin.sym} -40 -170 0 0 {name=p4 lab=SN}
C {devices/iopin.sym} -40 -140 0 0 {name=p5 lab=PARK}
C {devices/iopin.sym} -40 -110 0 0 {name=p6 lab=VBLD}
C {devices/iopin.sym} -40 -80 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -150 0 0 {name=MCL L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -180 0 1 {name=l1 lab=SN}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l2 lab=VCLAMP}
C {devices/lab_pin.sym} 220 -120 0 1 {name=l3 lab=X}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l4 lab=VSS}
T {MCL clamp: 1 / 0.5 um, the same device as the refgen's
VCLAMP diode, its replica clamp and the SA's dummy clamp,
so that their V_GS track; L 0.5 for matching and low DIBL
(SN moves by a volt while BL must not).} 280 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MCS L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=CSEL}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=BL}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=VSS}
T {MCS column select: 0.84 / 0.15, about 2 kOhm on, small
beside the 100 kOhm trip; copied in the replica path and
on the SA's reference side.} 280 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=MPK L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 120 0 1 {name=l9 lab=BL}
C {devices/lab_pin.sym} 180 150 0 0 {name=l10 lab=PARK}
C {devices/lab_pin.sym} 220 180 0 1 {name=l11 lab=B1}
C {devices/lab_pin.sym} 220 150 0 1 {name=l12 lab=VSS}
T {MPK park switch: minimum size; on only between reads
(PARK falls with the word line), so the bleed never
adds to the cell current that is sensed.} 280 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MB1 L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 1 {name=l13 lab=B1}
C {devices/lab_pin.sym} 180 300 0 0 {name=l14 lab=VBLD}
C {devices/lab_pin.sym} 220 330 0 1 {name=l15 lab=B2}
C {devices/lab_pin.sym} 220 300 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 420 0 0 {name=MB2 L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 390 0 1 {name=l17 lab=B2}
C {devices/lab_pin.sym} 180 420 0 0 {name=l18 lab=VBLD}
C {devices/lab_pin.sym} 220 450 0 1 {name=l19 lab=B3}
C {devices/lab_pin.sym} 220 420 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 540 0 0 {name=MB3 L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 510 0 1 {name=l21 lab=B3}
C {devices/lab_pin.sym} 180 540 0 0 {name=l22 lab=VBLD}
C {devices/lab_pin.sym} 220 570 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 220 540 0 1 {name=l24 lab=VSS}
T {MB1-MB3 bleed: three 0.42 / 8 in series off VBLD (VREFN through the
refgen's RB, so that their gate charge at PARK's edges stays off VREFN), about
1/4 of a mirror unit (25-30 nA at tt). BL then parks near the
level of a 1 GOhm read instead of creeping up to VCLAMP - V_T
in a long idle, and the tail current that a parked BL hands a
1 GOhm read stays a small share of k_n * I_ref (R4).} 280 390 0 0 0.2 0.2 {}
