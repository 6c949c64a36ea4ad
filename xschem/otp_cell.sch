v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {otp_cell: three-transistor gate-oxide antifuse cell (read path BL -> AT -> BT -> AF -> oxide -> WP).
The oxide itself is not in this cell: the bench's resistor between WP and AF stands for it
(5 kOhm to 500 kOhm programmed, 1 GOhm not).} -40 -330 0 0 0.3 0.3 {}
C {devices/iopin.sym} -40 -200 0 0 {name=p1 lab=WL}
C {devices/iopin.sym} -40 -170 0 0 {name=p2 lab=BL}
C {devices/iopin.sym} -40 -140 0 0 {name=p3 lab=WP}
C {devices/iopin.sym} -40 -110 0 0 {name=p4 lab=VBT}
C {devices/iopin.sym} -40 -80 0 0 {name=p5 lab=AF}
C {devices/iopin.sym} -40 -50 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -150 0 0 {name=MAT L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -180 0 1 {name=l1 lab=BL}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l2 lab=WL}
C {devices/lab_pin.sym} 220 -120 0 1 {name=l3 lab=Y}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l4 lab=VSS}
T {AT access: W min for a small cell;
L 0.5, not 0.15, cuts the off current of the
15 unselected cells on a BL at 125 C
(the leak row); its R_on is in the replica.} 280 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=MBT L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=Y}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=VBT}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=AF}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=VSS}
T {BT blocking: thick oxide holds VPP off the AT
when a neighbour programs; L 0.5 is the kit's
minimum; gate at VPP/2 (VBT). Its R_on (about
16 kOhm at tt) is in the replica, so it cancels
in verify (k = 1).} 280 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=MAF L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 120 0 1 {name=l9 lab=AF}
C {devices/lab_pin.sym} 180 150 0 0 {name=l10 lab=WP}
C {devices/lab_pin.sym} 220 180 0 1 {name=l11 lab=AF}
C {devices/lab_pin.sym} 220 150 0 1 {name=l12 lab=VSS}
T {AF antifuse: thin gate oxide of minimum area
(0.42 x 0.15) so that breakdown lands in one
small spot; source and drain tied (AF node).} 280 110 0 0 0.2 0.2 {}
