# otp_slice drawn in Magic: one column of Otptrim (spice/otp_slice.spice): 16 otp_cell on the
# bit line BL, otp_clamp and otp_sa. Run headless by `make layout` (mk/layout.mk); writes the GDS
# named by $env(GDS) and the .mag files into the folder $env(MAG).
#
# Devices come from Magic's sky130 generators (magic::gencell); this script paints the wires.
# Units: um. x = 0 and x = W are the edges where slices abut (16 in a row in otp_core); y = 0 is
# the bottom edge, where DOUT leaves. Rows, from the bottom up:
#   the verify capacitors CCA, CCB (MIM, metal3/metal4)
#   VSS rail | N1: output latch, SAE and RSEL inverters, ISO->TEN inverter (gates up)
#   C1: metal1 tracks; metal3 buses LAT and SAE
#   P1: the pfets of those inverters and MSR (gates down) | VDDM rail
#   P2: latch pfets MP1/MP2 between dummies, precharge, verify switches (gates up); bus PRE_N
#   C2: metal1 tracks
#   N2: latch nfets MNA/MNB between dummies, cascodes MN1/MN2, tail MNT (gates down) | VSS rail
#   N3: clamp MCL and dummy clamp MDC between dummies, dump path (gates up)
#   C3: metal1 tracks; buses VCLAMP and RSEL | VSS rail
#   mirror: 16 units MU0..MU15 (0.5/8, turned so that L runs along y) in one row, a dummy unit
#           at each end; bus VREFN over it | VSS rail
#   bleed MB1..MB3, column select MCS and park switch MPK; buses CSEL, PARK, WP, VBT
#   the 16 cells, cell 15 at the bottom, one word line WLr on metal1 over each
# Wiring: metal1 for pads, short stubs to the rails, the rails and horizontal tracks; metal2 for
# the vertical runs ("lanes", on the x of a gate, of a source or drain jog at +-0.55, or midway
# between two columns); metal3 for the buses that cross the slice; metal4 for the capacitor
# plates' leads.
drc off
units microns
cellname create otp_slice
load otp_slice

# Column pitch: the mirror row, 18 units at 1.05 um (a poly contact fits in the gap between two
# units), and ten columns of 2 um in the sense-amplifier rows (a device, its two source/drain
# jogs and a free metal2 lane midway to the next column). Slices abut at x = 0 and x = W.
set W 20.0

# ---- painting ---------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}
# horizontal and vertical wires: centre line, ends, width
proc hw {layer y x1 x2 {w 0.2}} { set h [expr {$w/2.0}]; rect $layer $x1 [expr {$y-$h}] $x2 [expr {$y+$h}] }
proc vw {layer x y1 y2 {w 0.2}} { set h [expr {$w/2.0}]; rect $layer [expr {$x-$h}] $y1 [expr {$x+$h}] $y2 }
proc sq {layer x y s} { set h [expr {$s/2.0}]; rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
# vias with their landing pads: v1 joins metal1 and metal2, v2 metal2 and metal3, v3 metal3 and 4
proc v1 {x y} { sq m1 $x $y 0.32; sq m2 $x $y 0.32; sq via1 $x $y 0.26 }
proc v2 {x y} { sq m2 $x $y 0.37; sq m3 $x $y 0.37; sq via2 $x $y 0.28 }
proc v3 {x y} { sq m3 $x $y 0.6; sq m4 $x $y 0.6; sq via3 $x $y 0.32 }
proc pinlabel {name layer x y} { box values $x $y $x $y; label $name c $layer; port make }

# ---- devices ----------------------------------------------------------------------------
# dev NAME TYPE W L X Y GATE: one transistor from Magic's generator, its channel centred at X Y,
# gate contact on top (t) or at the bottom (b). Pins: pin(NAME,s|d|g) are the centres of the
# left, right and gate pads; pin(NAME,gv) is where a via on the gate goes (0.05 further out,
# clear of the source and drain pads).
array set pin {}
array set made {}
# the generator draws each device once; placed copies share its cell
proc gen {name type args} {
    global made
    set key [list $type {*}$args]
    if {![info exists made($key)]} {
        box values 0 0 0 0
        magic::gencell sky130::$type $name {*}$args
        set made($key) [instance list celldef $name]
        select cell $name; delete
    }
    return $made($key)
}
proc place {cd name orient x y} {
    box values 0 0 0 0
    getcell $cd $orient child 0 0 parent $x $y
    identify $name
}
proc dev {name type w l x y gate} {
    global pin
    set top [expr {$gate eq "t"}]
    set cd [gen $name sky130_fd_pr__$type w $w l $l nf 1 m 1 guard 0 topc $top botc [expr {!$top}]]
    # the generator centres its drawing, so the channel sits off centre by half the contact
    set p [string match pfet* $type]
    set dc [expr {$p ? 0.18 : 0.155}]
    set gc [expr {$p ? 0.32 : 0.275}]
    place $cd $name 0 $x [expr {$top ? $y + $dc : $y - $dc}]
    set sd [expr {$l/2.0 + 0.145}]
    set pin($name,s) [list [expr {$x-$sd}] $y]
    set pin($name,d) [list [expr {$x+$sd}] $y]
    set gy [expr {$top ? $y + $w/2.0 + $gc : $y - $w/2.0 - $gc}]
    set pin($name,g) [list $x $gy]
    set pin($name,gv) [list $x [expr {$top ? $gy + 0.05 : $gy - 0.05}]]
    set pin($name,w) $w
}
# a mirror or bleed unit turned by 90 degrees: L runs along y, source at the bottom, drain on
# top; no gate contact (its gate is joined by poly in the gaps beside it)
proc devr {name w l x y} {
    global pin
    set cd [gen $name sky130_fd_pr__nfet_01v8 w $w l $l nf 1 m 1 guard 0 topc 0 botc 0]
    place $cd $name 90 $x $y
    set sd [expr {$l/2.0 + 0.145}]
    set pin($name,s) [list $x [expr {$y-$sd}]]
    set pin($name,d) [list $x [expr {$y+$sd}]]
}
proc px {name t} { global pin; lindex $pin($name,$t) 0 }
proc py {name t} { global pin; lindex $pin($name,$t) 1 }
# gate via
proc gv {name} { global pin; v1 {*}$pin($name,gv) }
# source or drain pad: jog along metal1 to X and drop a via there; returns nothing
proc jv {name t x} { hw m1 [py $name $t] [px $name $t] $x 0.32; v1 $x [py $name $t] }
# source or drain pad: straight down or up on metal1 to a rail at Y
proc stub {name t y} { vw m1 [px $name $t] [py $name $t] $y 0.23 }
# a dummy: gate tied to its left pad on metal1 (the pads go to the rail by stub)
proc tie {name} {
    set gx [px $name g]; set gy [py $name g]; set sx [px $name s]; set sy [py $name s]
    hw m1 $gy $sx $gx 0.23
    vw m1 $sx $sy $gy 0.23
}
# metal1 track with vias at the listed x
proc trk {y xs} {
    set xs [lsort -real $xs]
    hw m1 $y [expr {[lindex $xs 0]-0.1}] [expr {[lindex $xs end]+0.1}] 0.2
    foreach x $xs { v1 $x $y }
    # vias closer than their pads allow share one metal2 pad
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a < 0.5} { hw m1 $y $a $b 0.32; hw m2 $y $a $b 0.32 }
    }
}
# metal2 lane
proc lane {x y1 y2} { vw m2 $x $y1 $y2 0.2 }
# metal3 bus across the slice, labelled at the left edge, with via2 at the listed x
proc bus {name y xs} {
    global W
    hw m3 $y 0 $W 0.4
    foreach x $xs { v2 $x $y }
    pinlabel $name m3 0.2 $y
}
# supply rail across the slice: metal1 over a tap strip (p: VSS, n: VDDM)
proc rail {kind y} {
    global W
    hw m1 $y 0 $W 0.48
    if {$kind eq "p"} { set d psd; set c psc } else { set d nsd; set c nsc }
    # taps stop 0.32 short of the edges, so that the implants around them (0.125) keep their
    # 0.38 spacing to the next slice's; the n-well runs from edge to edge
    hw $d $y 0.32 [expr {$W-0.32}] 0.41
    hw $c $y 0.45 [expr {$W-0.45}] 0.17
    hw li $y 0.22 [expr {$W-0.22}] 0.33
    hw mcon $y 0.35 [expr {$W-0.35}] 0.17
}

# ---- floor plan (y) ---------------------------------------------------------------------
set Y0 8.5
set yVSS0 [expr {$Y0+0.5}];  set yN1 [expr {$Y0+1.7}]
set yY1 [expr {$Y0+2.95}];   set yY2 [expr {$Y0+3.45}]
set yTEN1 [expr {$Y0+3.95}]; set yISO1 [expr {$Y0+4.45}]
set yLAT $yY1;               set ySAE [expr {$Y0+4.95}]
set yP1 [expr {$Y0+6.3}];    set yVDD [expr {$Y0+7.5}];  set yP2 [expr {$Y0+8.7}]
set yPRE [expr {$Y0+9.6}]
set yA [expr {$Y0+9.9}];     set yB [expr {$Y0+10.4}];   set ySR [expr {$Y0+10.9}]
set yISO2 [expr {$Y0+11.4}]; set yT [expr {$Y0+11.9}]
set yN2 [expr {$Y0+13.7}];   set yVSS1 [expr {$Y0+14.9}]; set yN3 [expr {$Y0+16.1}]
set yVDD3 [expr {$Y0+17.4}]; set yRSN3 [expr {$Y0+17.9}]; set yM [expr {$Y0+18.4}]
set yMX [expr {$Y0+18.9}];   set yVCL [expr {$Y0+17.65}]; set yRSEL [expr {$Y0+18.65}]
set yVSS2 [expr {$Y0+20.1}]; set yMU [expr {$Y0+25.0}];  set yVSS3 [expr {$Y0+30.0}]
set yMCS [expr {$Y0+31.6}];  set yMB3 [expr {$Y0+31.4}]
set yBL [expr {$Y0+35.0}]
set yCSEL [expr {$Y0+35.6}]; set yPARK [expr {$Y0+36.4}]
set yWP [expr {$Y0+37.2}];   set yVBT [expr {$Y0+38.0}]
# cell pitch along BL: the word line on metal1 over the access gate's pad, 0.14 um from the
# vias on the blocking and antifuse gates of the cell above (1.44 um at least)
set yCell15 [expr {$Y0+39.5}]; set cellpitch 1.5
# columns of the sense-amplifier rows
proc col {k} { expr {1.0 + 2.0*$k} }

# ---- the 16 cells on BL ------------------------------------------------------------------
# Cell r: MAT (access, gate WLr) - Y - MBT (blocking, thick oxide, gate VBT) - AF - MAF
# (antifuse, gate WP, source and drain both AF). WLr runs on metal1 over the row; BL, VBT and
# WP run down the column on metal2; a p-tap strip in local interconnect at the left holds VSS.
set xa 1.8; set xb 3.6; set xf 5.2
for {set r 0} {$r < 16} {incr r} {
    set y [expr {$yCell15 + (15-$r)*$cellpitch}]
    dev MAT$r nfet_01v8 0.42 0.5 $xa $y t
    dev MBT$r nfet_g5v0d10v5 0.42 0.5 $xb $y b
    dev MAF$r nfet_01v8 0.42 0.15 $xf $y b
    hw m1 [py MAT$r g] 0 $W 0.23                                        ;# WLr
    hw m1 $y [px MAT$r d] [px MBT$r s] 0.23                             ;# Y
    hw m1 $y [expr {[px MBT$r d]-0.1}] [expr {[px MAF$r d]+0.1}] 0.23   ;# AF
    v1 [px MAT$r s] $y
    gv MBT$r
    gv MAF$r
    pinlabel WL$r m1 0.1 [py MAT$r g]
    pinlabel AF$r m1 [px MAF$r d] $y
}
set ytop [expr {[py MAT0 g] + 0.3}]
lane [px MAT0 s] $yBL $ytop        ;# BL
lane [px MBT0 g] $yVBT $ytop       ;# VBT
lane [px MAF0 g] $yWP $ytop        ;# WP
set ycb [expr {$yCell15 - 0.9}]
rect psd 0.45 $ycb 0.8 $ytop
rect psc 0.54 [expr {$ycb+0.15}] 0.71 [expr {$ytop-0.15}]
rect li 0.5 $yVSS3 0.75 $ytop
sq mcon 0.625 $yVSS3 0.17

# ---- supply rails and the n-well ------------------------------------------------------------
rail p $yVSS0
rail n $yVDD
rail p $yVSS1
rail p $yVSS2
rail p $yVSS3
rect nwell 0 [expr {$yP1-1.1}] $W [expr {$yP2+1.0}]
pinlabel VSS m1 0.2 $yVSS0
pinlabel VDDM m1 0.2 $yVDD
# VSS rails joined on one lane
lane 6.0 $yVSS0 $yVSS3
foreach y [list $yVSS0 $yVSS1 $yVSS2 $yVSS3] { v1 6.0 $y }

# ---- N1 and P1: output latch and the inverters for SAE, RSEL and ISO -----------------------------
dev MON  nfet_01v8 0.42 0.15 [col 0] $yN1 t
dev MK1N nfet_01v8 0.42 0.5  [col 1] $yN1 t
dev MK2N nfet_01v8 0.42 0.5  [col 2] $yN1 t
dev MM1  nfet_01v8 0.42 0.15 [col 3] $yN1 t
dev MM1L nfet_01v8 0.42 0.15 [col 4] $yN1 t
dev MM2L nfet_01v8 0.42 0.15 [col 5] $yN1 t
dev MM2  nfet_01v8 0.42 0.15 [col 6] $yN1 t
dev MEN  nfet_01v8 0.42 0.15 [col 7] $yN1 t
dev MIN  nfet_01v8 0.42 0.15 [col 8] $yN1 t
dev MRN  nfet_01v8 0.42 0.15 [col 9] $yN1 t
dev MOP  pfet_01v8 0.84 0.15 [col 0] $yP1 b
dev MK1P pfet_01v8 0.42 0.5  [col 1] $yP1 b
dev MK2P pfet_01v8 0.42 0.5  [col 2] $yP1 b
dev MSR  pfet_01v8 0.42 0.15 [col 4] $yP1 b
dev MEP  pfet_01v8 0.42 0.15 [col 7] $yP1 b
dev MIP  pfet_01v8 0.42 0.15 [col 8] $yP1 b
dev MRP  pfet_01v8 0.42 0.15 [col 9] $yP1 b
foreach {n t} {MON s MK1N s MK2N s MM1 s MM2 d MEN d MIN s MRN s} { stub $n $t $yVSS0 }
foreach {n t} {MOP s MK1P s MK2P s MSR d MEP d MIP s MRP s} { stub $n $t $yVDD }
foreach n {MON MK1N MK2N MM1L MM2L MEN MIN MRN MOP MK1P MK2P MSR MEP MIP MRP} { gv $n }
# inverter pairs: gates on the gate lane, drains on the drain lane
foreach {n p k} {MON MOP 0 MK1N MK1P 1 MK2N MK2P 2 MIN MIP 8 MRN MRP 9} {
    lane [col $k] [py $n gv] [py $p gv]
    jv $n d [expr {[col $k]+0.55}]; jv $p d [expr {[col $k]+0.55}]
    lane [expr {[col $k]+0.55}] $yN1 $yP1
}
lane [col 7] [py MEN gv] [py MEP gv]
jv MEN s [expr {[col 7]-0.55}]; jv MEP s [expr {[col 7]-0.55}]
lane [expr {[col 7]-0.55}] $yN1 $yP1                              ;# TEN
# DOUT leaves at the bottom edge
lane 1.55 0 $yP1
pinlabel DOUT m2 1.55 0.1
# N1, N2 of the output latch: pull-down and LAT switch joined on metal1
hw m1 $yN1 [px MM1 d] [px MM1L s] 0.23
hw m1 $yN1 [px MM2L d] [px MM2 s] 0.23
jv MM1L d 9.55; lane 9.55 $yN1 $yY1
jv MM2L s 10.45; lane 10.45 $yN1 $yY2
# MM1 gate (B) and MM2 gate (A) jog to the lanes midway between columns
hw m1 [py MM1 g] [col 3] 8.0 0.23; v1 8.0 [py MM1 gv]
hw m1 [py MM2 g] [col 6] 14.0 0.23; v1 14.0 [py MM2 gv]
trk $yY1 {1.0 3.55 5.0 9.55}                  ;# Y1
trk $yY2 {3.0 5.55 10.45}                     ;# Y2
trk $yTEN1 {12.0 14.45}                       ;# TEN
trk $yTEN1 {18.0 19.55}                       ;# RSN
trk $yISO1 {9.0 10.0 15.0 17.55}              ;# ISO
lane 9.0 [py MM1L gv] $yLAT; lane 11.0 [py MM2L gv] $yLAT
lane 9.0 $yISO1 [py MSR gv]
bus LAT $yLAT {9.0 11.0}
bus SAE $ySAE {17.0}
# MSR: drain SR on the lane at 8.45
jv MSR s 8.45

# ---- P2: latch pfets between dummies, precharge and equaliser, verify switches -----------------
dev DP0  pfet_01v8 0.42 0.15 [col 0] $yP2 t
dev MP1  pfet_01v8 0.42 0.15 [col 1] $yP2 t
dev MP2  pfet_01v8 0.42 0.15 [col 2] $yP2 t
dev DP1  pfet_01v8 0.42 0.15 [col 3] $yP2 t
dev MPP1 pfet_01v8 0.42 0.15 [col 4] $yP2 t
dev MPP2 pfet_01v8 0.42 0.15 [col 5] $yP2 t
dev MPEQ pfet_01v8 0.42 0.15 [col 6] $yP2 t
dev MKA  pfet_01v8 0.42 0.15 [col 7] $yP2 t
dev MKB  pfet_01v8 0.42 0.15 [col 8] $yP2 t
foreach {n t} {DP0 s DP0 d MP1 d MP2 s DP1 s DP1 d MPP1 s MPP2 d} { stub $n $t $yVDD }
tie DP0; tie DP1
foreach n {MP1 MP2 MPP1 MPP2 MPEQ MKA MKB} { gv $n }
jv MP1 s 2.45; jv MP2 d 5.55; jv MPP1 d 9.55; jv MPP2 s 10.45
jv MPEQ s 12.45; jv MPEQ d 13.55; jv MKA s 14.45; jv MKA d 15.75
jv MKB s 16.45; jv MKB d 17.55
bus PRE_N $yPRE {9.0 11.0 13.0}
lane 9.0 [py MPP1 gv] $yPRE; lane 11.0 [py MPP2 gv] $yPRE; lane 13.0 [py MPEQ gv] $yPRE

# ---- N2: latch nfets between dummies, cascodes, tail --------------------------------------------
dev DN0  nfet_01v8 1.0 0.5   [col 0] $yN2 b
dev MNA  nfet_01v8 1.0 0.5   [col 1] $yN2 b
dev MNB  nfet_01v8 1.0 0.5   [col 2] $yN2 b
dev DN1  nfet_01v8 1.0 0.5   [col 3] $yN2 b
dev MN1  nfet_01v8 0.42 0.15 [col 4] $yN2 b
dev MN2  nfet_01v8 0.42 0.15 [col 5] $yN2 b
dev MNT  nfet_01v8 0.84 0.15 [col 6] $yN2 b
foreach {n t} {DN0 s DN0 d DN1 s DN1 d MNT d} { stub $n $t $yVSS1 }
tie DN0; tie DN1
foreach n {MNA MNB MN1 MN2 MNT} { gv $n }
jv MNA s 2.45; jv MNB d 5.55; jv MN1 s 8.45; jv MN1 d 9.55; jv MN2 s 10.45; jv MN2 d 11.55
jv MNT s 12.45
hw m1 $yN2 [px MNA d] [px MNB s] 0.23; v1 4.0 $yN2      ;# T
# lanes between P2 and N2 (C2); A and B tracks
lane 2.45 $yP2 $yN2; lane 5.55 $yP2 $yN2; lane 9.55 $yP2 $yN2; lane 10.45 $yP2 $yN2
lane [col 1] [py MP1 gv] [py MNA gv]                     ;# B: MP1, MNA gates
lane [col 2] [py MP2 gv] [py MNB gv]                     ;# A: MP2, MNB gates
lane 12.45 $yP2 $yA; lane 12.45 $yT $yN2
lane 13.55 $yP2 $yB; lane 14.45 $yP2 $yA; lane 17.55 $yP2 $yB
lane 8.0 [py MM1 gv] $yB; lane 14.0 [py MM2 gv] $yA
lane 8.45 $yP1 $ySR; lane 11.55 $ySR $yN2
lane 10.0 $yISO1 $yISO2; lane 9.0 $yISO2 [py MN1 gv]; lane 11.0 $yISO2 [py MN2 gv]
lane 12.0 $yTEN1 $yISO2; lane 13.0 $yISO2 [py MNT gv]
lane 4.0 $yT $yN2
lane [col 7] [py MKA gv] $yISO2; lane [col 8] [py MKB gv] $yISO2
trk $yA {2.45 5.0 9.55 12.45 14.0 14.45}
trk $yB {3.0 5.55 8.0 10.45 13.55 17.55}
trk $ySR {8.45 11.55}
trk $yISO2 {12.0 13.0}                        ;# TEN
trk $yISO2 {9.0 10.0 11.0}                    ;# ISO
trk $yISO2 {15.0 17.0 18.0}                   ;# RSN
trk $yT {4.0 12.45}

# ---- N3: clamp MCL and dummy clamp MDC between dummies; dump path --------------------------------
dev MDD  nfet_01v8 1.0 0.5   [col 0] $yN3 t
dev MRD  nfet_01v8 0.84 0.15 [col 1] $yN3 t
dev MRS  nfet_01v8 0.84 0.15 [col 2] $yN3 t
dev DN2  nfet_01v8 1.0 0.5   [col 3] $yN3 t
dev MCL  nfet_01v8 1.0 0.5   [col 4] $yN3 t
dev MDC  nfet_01v8 1.0 0.5   [col 5] $yN3 t
dev DN3  nfet_01v8 1.0 0.5   [col 6] $yN3 t
dev MDS  nfet_01v8 0.84 0.15 [col 7] $yN3 t
foreach {n t} {DN2 s DN2 d DN3 s DN3 d} { stub $n $t $yVSS1 }
tie DN2; tie DN3
foreach n {MDD MRD MRS MCL MDC MDS} { gv $n }
hw m1 $yN3 [px MDD d] [px MRD s] 0.23                    ;# MD
hw m1 $yN3 [px MRD d] [px MRS s] 0.23; v1 4.0 $yN3       ;# MV
jv MDD s 0.45; jv MRS d 5.55; jv MCL s 8.45; jv MCL d 9.55; jv MDC s 10.45; jv MDC d 11.55
jv MDS s 14.45; jv MDS d 15.55
lane 8.45 $yN2 $yN3                           ;# SN: MN1 source to the clamp
lane 11.55 $yN2 $yN3                          ;# SR: MN2 source to the dummy clamp
lane 0.45 $yVDD $yVDD3; v1 0.45 $yVDD         ;# VDDM up to the dump clamp and MDS gate
lane [col 7] [py MDS gv] $yVDD3
lane [col 1] [py MRD gv] $yRSN3
lane 18.0 $yTEN1 $yRSN3                       ;# RSN from the inverter up to MRD
lane 5.55 $yN3 $yM; lane 15.55 $yN3 $yM
lane 10.45 $yN3 $yMX; lane 14.45 $yN3 $yMX
trk $yVDD3 {0.45 15.0}
trk $yRSN3 {3.0 18.0}
trk $yM {2.125 5.55 15.55}
trk $yMX {10.45 14.45}
foreach x {1.0 9.0 11.0} { lane $x [py MCL gv] $yVCL }
bus VCLAMP $yVCL {1.0 9.0 11.0}
lane [col 2] [py MRS gv] $yRSEL
lane [col 9] [py MRN gv] $yRSEL
bus RSEL $yRSEL {5.0 19.0}

# ---- mirror row: 16 units between two dummy units ----------------------------------------------
# Units 0.5/8 at a 1.05 um pitch, L along y. The sixteen gates (VREFN) are joined by poly in the
# gaps between them, with contacts in three gaps; each dummy has its gate contact outside.
set mp 1.05; set mx0 [expr {($W - 17*$mp)/2.0}]
proc mxc {i} { global mp mx0; expr {$mx0 + $i*$mp} }
devr DMU0 0.5 8 [mxc 0] $yMU
for {set i 0} {$i < 16} {incr i} { devr MU$i 0.5 8 [mxc [expr {$i+1}]] $yMU }
devr DMU1 0.5 8 [mxc 17] $yMU
set ymus [py MU0 s]; set ymud [py MU0 d]
rect m1 [expr {[mxc 0]-0.25}] $yVSS2 [expr {[mxc 17]+0.25}] [expr {$ymus+0.115}]   ;# sources: VSS
hw m1 $ymud [expr {[mxc 2]-0.23}] [expr {[mxc 16]+0.23}] 0.23                       ;# MV
v1 4.0 $ymud; lane 4.0 $yN3 $ymud
v1 [mxc 1] $ymud; lane [mxc 1] $yM $ymud                                            ;# M: MU0
foreach i {0 17} { v1 [mxc $i] $ymus; v1 [mxc $i] $ymud; lane [mxc $i] $ymus $ymud }
for {set i 1} {$i < 16} {incr i} {
    rect poly [expr {[mxc $i]+0.3}] [expr {$yMU-3.8}] [expr {[mxc [expr {$i+1}]]-0.3}] [expr {$yMU+3.8}]
}
# poly contact with its stack up to metal2
proc pcv {x y} { sq pc $x $y 0.17; rect li [expr {$x-0.085}] [expr {$y-0.165}] [expr {$x+0.085}] [expr {$y+0.165}]; sq mcon $x $y 0.17; v1 $x $y }
set vrx {}
foreach i {6 10 14} {
    set x [expr {[mxc $i] + $mp/2.0}]
    pcv $x $yMU; lappend vrx $x
}
# dummy gates: contact in the outer gap, metal1 down to the source rail
foreach {i x} [list 0 0.55 17 [expr {$W-0.55}]] {
    set yc [expr {$yMU-3.0}]
    rect poly [expr {min($x-0.165,[mxc $i])}] [expr {$yc-0.3}] [expr {max($x+0.165,[mxc $i])}] [expr {$yc+0.3}]
    sq pc $x $yc 0.17
    rect li [expr {$x-0.085}] [expr {$yc-0.165}] [expr {$x+0.085}] [expr {$yc+0.165}]
    sq mcon $x $yc 0.17
    vw m1 $x $yVSS2 [expr {$yc+0.16}] 0.26
}

# ---- bleed MB1..MB3, column select MCS, park switch MPK -----------------------------------------
set xmb 14.6
dev MB3 nfet_01v8 0.42 8 $xmb $yMB3 t
dev MB2 nfet_01v8 0.42 8 $xmb [expr {$yMB3+1.3}] t
dev MB1 nfet_01v8 0.42 8 $xmb [expr {$yMB3+2.6}] t
stub MB3 d $yVSS3
v1 [px MB3 s] [py MB3 s]; v1 [px MB2 s] [py MB2 s]; lane [px MB3 s] [py MB3 s] [py MB2 s]  ;# B3
v1 [px MB2 d] [py MB2 d]; v1 [px MB1 d] [py MB1 d]; lane [px MB2 d] [py MB2 d] [py MB1 d]  ;# B2
foreach n {MB3 MB2 MB1} { v1 13.0 [py $n gv] }
lane 13.0 $yMU [py MB1 gv]
lappend vrx 13.0
bus VREFN $yMU $vrx
dev MCS nfet_01v8 0.84 0.15 8.8 $yMCS t
dev MPK nfet_01v8 0.42 0.15 7.8 [py MB1 s] t
gv MCS; gv MPK
hw m1 [py MPK d] [px MPK d] [px MB1 s] 0.23                                        ;# B1
jv MCS s 8.25; jv MCS d 9.55; jv MPK s 7.25
lane 9.55 $yN3 $yMCS                                                               ;# X
lane 8.25 $yMCS $yBL; lane 7.25 [py MPK s] $yBL
trk $yBL [list [px MAT0 s] 7.25 8.25]                                              ;# BL
lane 8.8 [py MCS gv] $yCSEL; lane 7.8 [py MPK gv] $yPARK
bus CSEL $yCSEL {8.8}
bus PARK $yPARK {7.8}
bus WP $yWP [list [px MAF0 g]]
bus VBT $yVBT [list [px MBT0 g]]

# ---- verify capacitors CCA (KA, right) and CCB (KB, left): 5 x 5 um MIM, bottom plate VSS -------
set yc 3.0
place [gen CCA sky130_fd_pr__cap_mim_m3_1 w 5 l 5] CCA 0 14.5 $yc
place [gen CCB sky130_fd_pr__cap_mim_m3_1 w 5 l 5] CCB 0 5.5 $yc
# top plates to metal3 islands clear of the capacitors, then up on metal2 to MKA, MKB
vw m4 15.75 [expr {$yc+2.0}] 7.2 0.4; v3 15.75 7.2; v2 15.75 7.2; lane 15.75 7.2 $yP2
vw m4 5.0 [expr {$yc+2.0}] 8.2 0.4; hw m4 8.2 4.8 16.65 0.4
v3 16.45 8.2; v2 16.45 8.2; lane 16.45 8.2 $yP2
# bottom plates to the VSS rail
foreach x {7.85 17.2} { v2 $x $yc; lane $x $yc $yVSS0; v1 $x $yVSS0 }

# ---- write --------------------------------------------------------------------------------
gds write $env(GDS)
cd $env(MAG)
writeall force
quit -noprompt
