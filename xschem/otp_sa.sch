v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {otp_sa: current-mode latched sense amplifier. Precharge (PRE_N low) holds A and B at VDD; at release the cell
current (from SN, through cascode N1) and k * I_ref (from SR, through N2) discharge A and B for one cycle, on equal
capacitance; SAE then cuts the cascodes (ISO low) and fires the latch P1/P2 + NA/NB, which regenerates the difference
to the rails. RSEL adds 15 mirror units (k_v = 16/16) and the verify capacitors CA/CB. The LAT-gated output latch reads
A and B through equal gates and holds DOUT when LAT falls. Read "1" (cell current above k * I_ref): A low, DOUT high.} -40 -560 0 0 0.3 0.3 {}
C {devices/iopin.sym} -40 -460 0 0 {name=p1 lab=SN}
C {devices/iopin.sym} -40 -430 0 0 {name=p2 lab=VCLAMP}
C {devices/iopin.sym} -40 -400 0 0 {name=p3 lab=VREFN}
C {devices/iopin.sym} -40 -370 0 0 {name=p4 lab=RSEL}
C {devices/iopin.sym} -40 -340 0 0 {name=p5 lab=PRE_N}
C {devices/iopin.sym} -40 -310 0 0 {name=p6 lab=SAE}
C {devices/iopin.sym} -40 -280 0 0 {name=p7 lab=LAT}
C {devices/iopin.sym} -40 -250 0 0 {name=p8 lab=DOUT}
C {devices/iopin.sym} -40 -220 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -40 -190 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=MPP1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l2 lab=PRE_N}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l3 lab=A}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MPEQ L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l5 lab=A}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l6 lab=PRE_N}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l7 lab=B}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=MPP2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l10 lab=PRE_N}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l11 lab=B}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l12 lab=VDD}
T {MPP1, MPP2, MPEQ precharge and equalise: minimum size; they
refill a 60 fF verify node in a few ns (by hand), well inside the
idle cycles.} 200 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=MP1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 180 100 0 0 {name=l14 lab=B}
C {devices/lab_pin.sym} 220 130 0 1 {name=l15 lab=A}
C {devices/lab_pin.sym} 220 100 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 100 0 0 {name=MP2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 980 100 0 0 {name=l18 lab=A}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l19 lab=B}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l20 lab=VDD}
T {MP1/MP2 cross-coupled pfets: minimum size keeps each latch
node near 8 fF in normal reads; off while both nodes sit above
VDD - |V_TP|, so they add no gain until one node has fallen.} 300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MNA L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 1 {name=l21 lab=A}
C {devices/lab_pin.sym} 180 300 0 0 {name=l22 lab=B}
C {devices/lab_pin.sym} 220 330 0 1 {name=l23 lab=T}
C {devices/lab_pin.sym} 220 300 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MNB L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l25 lab=B}
C {devices/lab_pin.sym} 980 300 0 0 {name=l26 lab=A}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l27 lab=T}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l28 lab=VSS}
T {MNA/MNB regenerative pair: 1 / 0.5 um (0.5 um2), for a smaller
offset than a minimum pair; by hand, a 10 % step of cell resistance
near the verify trip puts about 30 mV between A and B.} 300 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 450 0 0 {name=MNT L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 420 0 1 {name=l29 lab=T}
C {devices/lab_pin.sym} 580 450 0 0 {name=l30 lab=TEN}
C {devices/lab_pin.sym} 620 480 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 620 450 0 1 {name=l32 lab=VSS}
T {MNT tail: 0.84 / 0.15; in the column bench the latch reached the
rails about 1 ns after TEN.
Its gate TEN follows ISO through one more inverter, so the
cascodes are off before the latch pulls its nodes down.} 660 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 1 {name=l33 lab=A}
C {devices/lab_pin.sym} 180 600 0 0 {name=l34 lab=ISO}
C {devices/lab_pin.sym} 220 630 0 1 {name=l35 lab=SN}
C {devices/lab_pin.sym} 220 600 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l37 lab=B}
C {devices/lab_pin.sym} 980 600 0 0 {name=l38 lab=ISO}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l39 lab=SR}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l40 lab=VSS}
T {MN1/MN2 input cascodes (gate ISO = not SAE): they hold SN and SR
near VDD - V_GS while A and B integrate, so both clamps stay in
saturation whatever the latch nodes do, and they cut the latch
off the bit line while it regenerates (BL is not pulled to 0).} 300 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=MIP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l42 lab=SAE}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l43 lab=ISO}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 750 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 720 0 1 {name=l45 lab=ISO}
C {devices/lab_pin.sym} 1380 750 0 0 {name=l46 lab=SAE}
C {devices/lab_pin.sym} 1420 780 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1420 750 0 1 {name=l48 lab=VSS}
T {MIP/MIN: local inverter for ISO, minimum size (two small gates).} 1460 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 900 0 0 {name=MEP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 870 0 1 {name=l181 lab=VDD}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l182 lab=ISO}
C {devices/lab_pin.sym} 1420 930 0 1 {name=l183 lab=TEN}
C {devices/lab_pin.sym} 1420 900 0 1 {name=l184 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1050 0 0 {name=MEN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1020 0 1 {name=l185 lab=TEN}
C {devices/lab_pin.sym} 1380 1050 0 0 {name=l186 lab=ISO}
C {devices/lab_pin.sym} 1420 1080 0 1 {name=l187 lab=VSS}
C {devices/lab_pin.sym} 1420 1050 0 1 {name=l188 lab=VSS}
T {MEP/MEN: TEN = not ISO, the tail's enable, one gate delay after the
cascodes open: a node that has integrated more must not take charge
back from SN while the latch pulls it down.} 1460 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1080 0 0 {name=CCA model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1050 0 0 {name=l49 lab=KA}
C {devices/lab_pin.sym} 200 1110 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 950 0 0 {name=MKA L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 920 0 1 {name=l51 lab=A}
C {devices/lab_pin.sym} 180 950 0 0 {name=l52 lab=RSN}
C {devices/lab_pin.sym} 220 980 0 1 {name=l53 lab=KA}
C {devices/lab_pin.sym} 220 950 0 1 {name=l54 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1080 0 0 {name=CCB model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1050 0 0 {name=l55 lab=KB}
C {devices/lab_pin.sym} 1000 1110 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 950 0 0 {name=MKB L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 920 0 1 {name=l57 lab=B}
C {devices/lab_pin.sym} 980 950 0 0 {name=l58 lab=RSN}
C {devices/lab_pin.sym} 1020 980 0 1 {name=l59 lab=KB}
C {devices/lab_pin.sym} 1020 950 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 1250 0 0 {name=MSR L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1220 0 1 {name=l205 lab=VDD}
C {devices/lab_pin.sym} 580 1250 0 0 {name=l206 lab=ISO}
C {devices/lab_pin.sym} 620 1280 0 1 {name=l207 lab=SR}
C {devices/lab_pin.sym} 620 1250 0 1 {name=l208 lab=VDD}
T {MSR: holds SR at VDD while the cascodes are cut (ISO low), so the dummy
clamp and the mirror units under it stay in saturation through the latch
phase. Left floating, SR fell to M, the units' drains collapsed and VREFN
dipped 13 mV, and took 100 ns and more to recover: a 5-7 % error in the
next read's reference. Minimum size: it carries k * I_ref, at most 2 uA.
The cell side has none: there the clamp may drain SN, and the bleed
re-parks BL between reads.} 660 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1200 0 0 {name=MRP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1170 0 1 {name=l189 lab=VDD}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l190 lab=RSEL}
C {devices/lab_pin.sym} 1420 1230 0 1 {name=l191 lab=RSN}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=l192 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1350 0 0 {name=MRN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1320 0 1 {name=l193 lab=RSN}
C {devices/lab_pin.sym} 1380 1350 0 0 {name=l194 lab=RSEL}
C {devices/lab_pin.sym} 1420 1380 0 1 {name=l195 lab=VSS}
C {devices/lab_pin.sym} 1420 1350 0 1 {name=l196 lab=VSS}
T {MRP/MRN: RSN = not RSEL, minimum size, for the pfet cap switches.} 1460 1280 0 0 0.2 0.2 {}
T {CCA/CCB verify capacitors, MIM 5 x 5 um (about 50 fF) to VSS,
joined to the latch nodes by pfet switches MKA/MKB (0.42 / 0.15,
on when RSEL is high; a pfet passes the 1-1.8 V that the nodes
hold while they integrate). Verify currents are 16 times the normal
ones, so the nodes get about 7 times the capacitance and integrate
a similar swing (0.2-0.3 V) in one cycle instead of bottoming out.
Off, only the switch's drain (about 0.3 fF) loads each node; on, its
5 kOhm with 50 fF is a 0.25 ns time constant. A switch
between the cap and VSS instead would leave the cap's lower plate
to be clamped by a junction once the node falls: a load on the node
that has fallen further, which flips the latch.} 300 860 0 0 0.2 0.2 {} 300 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=MDC L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l61 lab=SR}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l62 lab=VCLAMP}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l63 lab=MX}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 250 0 0 {name=MDS L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 220 0 1 {name=l65 lab=MX}
C {devices/lab_pin.sym} 1780 250 0 0 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 1820 280 0 1 {name=l67 lab=M}
C {devices/lab_pin.sym} 1820 250 0 1 {name=l68 lab=VSS}
T {MDC dummy clamp (same device as the column clamp) and MDS dummy
column select: the reference current meets the latch through the
same path as the cell current, and MDC cascodes the mirror, so a
falling SR does not kick VREFN (R6).} 1860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MU0 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l69 lab=M}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l70 lab=VREFN}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 550 0 0 {name=MRS L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 520 0 1 {name=l73 lab=M}
C {devices/lab_pin.sym} 1780 550 0 0 {name=l74 lab=RSEL}
C {devices/lab_pin.sym} 1820 580 0 1 {name=l75 lab=MV}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 700 0 0 {name=MRD L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 670 0 1 {name=l197 lab=MD}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l198 lab=RSN}
C {devices/lab_pin.sym} 1820 730 0 1 {name=l199 lab=MV}
C {devices/lab_pin.sym} 1820 700 0 1 {name=l200 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 850 0 0 {name=MDD L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 820 0 1 {name=l201 lab=VDD}
C {devices/lab_pin.sym} 1780 850 0 0 {name=l202 lab=VCLAMP}
C {devices/lab_pin.sym} 1820 880 0 1 {name=l203 lab=MD}
C {devices/lab_pin.sym} 1820 850 0 1 {name=l204 lab=VSS}
T {MRD/MDD: in the normal range the 15 verify units' current is steered
to a dump clamp (MDD, the clamp's twin, drain at VDD) instead of being
cut: their drains stay near V_BL in both ranges, so a range change
moves neither their gate charge (a 13 mV dip of VREFN when they were
cut and their drains fell to 0 V) nor node M. Cost: 15 units' current,
about 1.6 uA a column, in the normal range.} 1860 760 0 0 0.2 0.2 {}
T {Mirror units: 0.5 / 8 um (4 um2, long L) each, separate matched
instances, the same unit as the 16 of the refgen's diode. MU0 alone
gives k_n = 1/16 (normal); MRS, in series with the drains of MU1-MU15
and never with their gates (R2), adds them for k_v = 16/16 (verify).
RSEL reaches the column only through drain switches: VREFN and the
refgen do not depend on the range.} 1860 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 100 0 0 {name=MU1 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 70 0 1 {name=l81 lab=MV}
C {devices/lab_pin.sym} 2280 100 0 0 {name=l82 lab=VREFN}
C {devices/lab_pin.sym} 2320 130 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 2320 100 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 200 0 0 {name=MU2 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 170 0 1 {name=l85 lab=MV}
C {devices/lab_pin.sym} 2280 200 0 0 {name=l86 lab=VREFN}
C {devices/lab_pin.sym} 2320 230 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 2320 200 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 300 0 0 {name=MU3 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 270 0 1 {name=l89 lab=MV}
C {devices/lab_pin.sym} 2280 300 0 0 {name=l90 lab=VREFN}
C {devices/lab_pin.sym} 2320 330 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 2320 300 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 400 0 0 {name=MU4 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 370 0 1 {name=l93 lab=MV}
C {devices/lab_pin.sym} 2280 400 0 0 {name=l94 lab=VREFN}
C {devices/lab_pin.sym} 2320 430 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 2320 400 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 500 0 0 {name=MU5 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 470 0 1 {name=l97 lab=MV}
C {devices/lab_pin.sym} 2280 500 0 0 {name=l98 lab=VREFN}
C {devices/lab_pin.sym} 2320 530 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 2320 500 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 600 0 0 {name=MU6 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 570 0 1 {name=l101 lab=MV}
C {devices/lab_pin.sym} 2280 600 0 0 {name=l102 lab=VREFN}
C {devices/lab_pin.sym} 2320 630 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 2320 600 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 700 0 0 {name=MU7 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 670 0 1 {name=l105 lab=MV}
C {devices/lab_pin.sym} 2280 700 0 0 {name=l106 lab=VREFN}
C {devices/lab_pin.sym} 2320 730 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 2320 700 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 800 0 0 {name=MU8 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 770 0 1 {name=l109 lab=MV}
C {devices/lab_pin.sym} 2280 800 0 0 {name=l110 lab=VREFN}
C {devices/lab_pin.sym} 2320 830 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 2320 800 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 900 0 0 {name=MU9 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 870 0 1 {name=l113 lab=MV}
C {devices/lab_pin.sym} 2280 900 0 0 {name=l114 lab=VREFN}
C {devices/lab_pin.sym} 2320 930 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 2320 900 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1000 0 0 {name=MU10 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 970 0 1 {name=l117 lab=MV}
C {devices/lab_pin.sym} 2280 1000 0 0 {name=l118 lab=VREFN}
C {devices/lab_pin.sym} 2320 1030 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 2320 1000 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1100 0 0 {name=MU11 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 1070 0 1 {name=l121 lab=MV}
C {devices/lab_pin.sym} 2280 1100 0 0 {name=l122 lab=VREFN}
C {devices/lab_pin.sym} 2320 1130 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 2320 1100 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1200 0 0 {name=MU12 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 1170 0 1 {name=l125 lab=MV}
C {devices/lab_pin.sym} 2280 1200 0 0 {name=l126 lab=VREFN}
C {devices/lab_pin.sym} 2320 1230 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 2320 1200 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1300 0 0 {name=MU13 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 1270 0 1 {name=l129 lab=MV}
C {devices/lab_pin.sym} 2280 1300 0 0 {name=l130 lab=VREFN}
C {devices/lab_pin.sym} 2320 1330 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 2320 1300 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1400 0 0 {name=MU14 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 1370 0 1 {name=l133 lab=MV}
C {devices/lab_pin.sym} 2280 1400 0 0 {name=l134 lab=VREFN}
C {devices/lab_pin.sym} 2320 1430 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 2320 1400 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1500 0 0 {name=MU15 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 1470 0 1 {name=l137 lab=MV}
C {devices/lab_pin.sym} 2280 1500 0 0 {name=l138 lab=VREFN}
C {devices/lab_pin.sym} 2320 1530 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 2320 1500 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 100 0 0 {name=MM1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 70 0 1 {name=l141 lab=N1}
C {devices/lab_pin.sym} 2780 100 0 0 {name=l142 lab=B}
C {devices/lab_pin.sym} 2820 130 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 2820 100 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 250 0 0 {name=MM1L L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 220 0 1 {name=l145 lab=Y1}
C {devices/lab_pin.sym} 2780 250 0 0 {name=l146 lab=LAT}
C {devices/lab_pin.sym} 2820 280 0 1 {name=l147 lab=N1}
C {devices/lab_pin.sym} 2820 250 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 100 0 0 {name=MM2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 70 0 1 {name=l149 lab=N2}
C {devices/lab_pin.sym} 3180 100 0 0 {name=l150 lab=A}
C {devices/lab_pin.sym} 3220 130 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 3220 100 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 250 0 0 {name=MM2L L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 220 0 1 {name=l153 lab=Y2}
C {devices/lab_pin.sym} 3180 250 0 0 {name=l154 lab=LAT}
C {devices/lab_pin.sym} 3220 280 0 1 {name=l155 lab=N2}
C {devices/lab_pin.sym} 3220 250 0 1 {name=l156 lab=VSS}
T {Output latch inputs: one minimum nfet gate on A and one on B
(equal loads, R11), source at VSS, under a LAT switch on the drain
side. Each input's channel is on from VSS while its node sits high,
so the gate load on A and B is the same whatever the latch stores:
with the switch at the source instead, the stored level set each
channel (0 V or floating at VDD - V_T) and moved the verify trip by
18 % with the previous read's data (sf). No other gate reads A or
B, so none idles at mid-rail on a slow node (R8).} 2860 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 450 0 0 {name=MK1P L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 420 0 1 {name=l157 lab=VDD}
C {devices/lab_pin.sym} 2780 450 0 0 {name=l158 lab=Y2}
C {devices/lab_pin.sym} 2820 480 0 1 {name=l159 lab=Y1}
C {devices/lab_pin.sym} 2820 450 0 1 {name=l160 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=MK1N L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 570 0 1 {name=l161 lab=Y1}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l162 lab=Y2}
C {devices/lab_pin.sym} 2820 630 0 1 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 2820 600 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3200 450 0 0 {name=MK2P L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 420 0 1 {name=l165 lab=VDD}
C {devices/lab_pin.sym} 3180 450 0 0 {name=l166 lab=Y1}
C {devices/lab_pin.sym} 3220 480 0 1 {name=l167 lab=Y2}
C {devices/lab_pin.sym} 3220 450 0 1 {name=l168 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3200 600 0 0 {name=MK2N L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 570 0 1 {name=l169 lab=Y2}
C {devices/lab_pin.sym} 3180 600 0 0 {name=l170 lab=Y1}
C {devices/lab_pin.sym} 3220 630 0 1 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 3220 600 0 1 {name=l172 lab=VSS}
T {MK1/MK2 keeper: cross-coupled inverters with L 0.5, weak enough
for the LAT pull-downs to overwrite while LAT is high; they hold
DOUT once LAT falls.} 3260 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 450 0 0 {name=MOP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 420 0 1 {name=l173 lab=VDD}
C {devices/lab_pin.sym} 3580 450 0 0 {name=l174 lab=Y1}
C {devices/lab_pin.sym} 3620 480 0 1 {name=l175 lab=DOUT}
C {devices/lab_pin.sym} 3620 450 0 1 {name=l176 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3600 600 0 0 {name=MON L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 570 0 1 {name=l177 lab=DOUT}
C {devices/lab_pin.sym} 3580 600 0 0 {name=l178 lab=Y1}
C {devices/lab_pin.sym} 3620 630 0 1 {name=l179 lab=VSS}
C {devices/lab_pin.sym} 3620 600 0 1 {name=l180 lab=VSS}
T {MOP/MON output inverter: 0.84 / 0.42 um drives DOUT and its
wire out of the macro (about 20 fF): DOUT settled within about 1 ns
of LAT in the access bench.} 3660 520 0 0 0.2 0.2 {}
