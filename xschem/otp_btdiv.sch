v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {otp_btdiv: blocking-gate bias VBT = VPP / 2 from two equal res_high_po, with a thick-oxide MOS decap.} -40 -260 0 0 0.3 0.3 {}
C {devices/iopin.sym} -40 -200 0 0 {name=p1 lab=VPP}
C {devices/iopin.sym} -40 -170 0 0 {name=p2 lab=VBT}
C {devices/iopin.sym} -40 -140 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -120 0 0 {name=RTOP W=0.35 L=236 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -150 0 0 {name=l1 lab=VPP}
C {devices/lab_pin.sym} 200 -90 0 0 {name=l2 lab=VBT}
C {devices/lab_pin.sym} 180 -120 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 20 0 0 {name=RBOT W=0.35 L=236 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -10 0 0 {name=l4 lab=VBT}
C {devices/lab_pin.sym} 200 50 0 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 180 20 0 0 {name=l6 lab=VSS}
T {RTOP, RBOT: equal halves so VBT = VPP/2 whatever the
res corner; 236 um / 0.35 um = 674 squares, about 220 kOhm
each at 325 Ohm/sq: 440 kOhm in all (>= 400 kOhm), so
I(VPP) <= 10 uA even at res low and -40 C.} 280 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 170 0 0 {name=MDEC L=8 W=10 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 140 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 180 170 0 0 {name=l8 lab=VBT}
C {devices/lab_pin.sym} 220 200 0 1 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 220 170 0 1 {name=l10 lab=VSS}
T {MDEC: thick-oxide decap, 4 x 10 x 8 um (about 1 pF, inverted at
1.65 V): holds VBT against the kick of 256 BT gates when a word line
rises; tau = 110 kOhm x 1 pF = 0.11 us, inside the warm-up count.
Thick oxide because VBT reaches VPP/2 in programming.} 280 140 0 0 0.2 0.2 {}
