# otp_slice drawn in Magic: one column of Otptrim (spice/otp_slice.spice): 16 otp_cell on the
# bit line BL, otp_clamp and otp_sa. Run headless by `make layout` (mk/layout.mk); writes the GDS
# named by $env(GDS) and the .mag files into the folder $env(MAG).
#
# Devices come from Magic's sky130 generators (magic::gencell); this script paints the wires.
# Units: um. x = 0 and x = W are the edges where slices abut (16 in a row in otp_core); y = 0 is
# the bottom edge, where DOUT leaves. Rows, from the bottom up:
#   the verify capacitors CCA (left), CCB (right, drawn mirrored) (MIM, metal3/metal4)
#   VSS rail | N1: output latch nfets and MON (gates up)
#   C1: metal1 tracks Y1/Y2 (twisted at the axis) and RSN; metal3 buses LAT and PRE_N
#   P1: output latch pfets, MOP, the key switches MKA/MKB, precharge MPP1/MPP2 and the
#       equaliser MPEQ on the axis (gates down) | VDDM rail
#   P2: latch pfets MP1/MP2 with dummy DP0 and keeper MSR beside them, dummy DP1; the SAE->ISO,
#       RSEL->RSN and ISO->TEN inverters' pfets at the edges (gates up)
#   C2: metal1 tracks T, ISO, A, B, ISO, TEN; metal3 buses RSEL and SAE
#   N2: latch nfets MNA/MNB sharing the tail bar on the axis, cascodes MN1/MN2, dummies DN0/DN1,
#       tail switch MNT, the inverters' nfets (gates down) | VSS rail
#   N3: clamp MCL with column select MCS (X between them) and dummy clamp MDC with MDS (MX),
#       dummies DN2/DN3 inside, dump path MDD, MRD (left) and MRS (right) (gates up)
#   C3: metal1 tracks RSN, M, VDDM; metal3 buses VCLAMP and CSEL | VSS rail
#   mirror: 16 units MU0..MU15 (0.5/8, turned so that L runs along y) in one row, a dummy unit
#           at each end; buses VREFN and VBLD over it | VSS rail
#   bleed MB1..MB3 and park switch MPK; buses PARK, WP, VBT
#   the 16 cells, cell 15 at the bottom, one word line WLr on metal1 over each
# Matching: the sense amplifier and the clamp pair are drawn mirror-symmetric about the axis
# x = W/2, the A side (A, KA, SN, X, Y2, N2) on the left and the B side (B, KB, SR, MX, Y1, N1)
# on the right, so that each matched pair of nets has the same wire capacitance: every control
# line that passes a matched net is a full-width bus, a track symmetric about the axis (extended
# by a stub of its own net where it serves one side only) or a lane on the axis; a run that only
# one side needs (SR down to its keeper MSR, Y1 to the output inverter MON/MOP) has its mirror
# image drawn as a stub of the other side's net. `make slice-pairs` prints the pairs from the
# extraction.
# Wiring: metal1 for pads, short stubs to the rails, the rails and horizontal tracks; metal2 for
# the vertical runs ("lanes", on the x of a gate or of a source or drain jog 0.33 beyond the
# pad); metal3 for the buses that cross the slice; metal4 for the capacitor plates' leads.
drc off
units microns
cellname create otp_slice
load otp_slice

# Column pitch: the mirror row, 18 units at 1.05 um (a poly contact fits in the gap between two
# units); the sense-amplifier rows hold their devices at 1.4-1.6 um (a device and a metal2 lane on
# a source or drain jog between two neighbours), mirrored about x = W/2. Slices abut at x = 0 and
# x = W.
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
set yYlo [expr {$Y0+3.7}];   set yYhi [expr {$Y0+4.2}];  set yLAT [expr {$Y0+3.95}]
set yPRE [expr {$Y0+4.7}];   set yRSN1 [expr {$Y0+4.95}]
set yP1 [expr {$Y0+6.3}];    set yVDD [expr {$Y0+7.5}];  set yP2 [expr {$Y0+8.7}]
set yRSEL [expr {$Y0+9.55}]; set yT [expr {$Y0+9.8}];    set yISOa [expr {$Y0+10.3}]
set yA [expr {$Y0+10.8}];    set ySAE [expr {$Y0+11.05}]; set yB [expr {$Y0+11.3}]
set yISOb [expr {$Y0+11.8}]; set yTEN [expr {$Y0+12.3}]
set yN2 [expr {$Y0+13.7}];   set yVSS1 [expr {$Y0+14.9}]; set yN3 [expr {$Y0+16.1}]
set yRSN3 [expr {$Y0+17.4}]; set yVCL [expr {$Y0+17.7}];  set yVDD3 [expr {$Y0+17.9}]
set yCSEL [expr {$Y0+18.4}]
set yVSS2 [expr {$Y0+20.1}]; set yMU [expr {$Y0+25.0}];  set yVSS3 [expr {$Y0+30.0}]
set yBLD [expr {$Y0+27.5}]
set yMB3 [expr {$Y0+31.4}]
set yBL [expr {$Y0+35.0}]
set yPARK [expr {$Y0+36.4}]
set yWP [expr {$Y0+37.2}];   set yVBT [expr {$Y0+38.0}]
# cell pitch along BL: the word line on metal1 over the access gate's pad, 0.14 um from the
# vias on the blocking and antifuse gates of the cell above (1.44 um at least)
set yCell15 [expr {$Y0+39.5}]; set cellpitch 1.5
# the mirror image of x about the axis
proc mir {x} { global W; expr {$W - $x} }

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
# VSS rails joined on a lane at each edge; VDDM up to the third row on a lane at each edge
foreach x [list 0.3 [mir 0.3]] {
    lane $x $yVSS0 $yVSS3
    foreach y [list $yVSS0 $yVSS1 $yVSS2 $yVSS3] { v1 $x $y }
}
foreach x [list 0.75 [mir 0.75]] { v1 $x $yVDD }
lane 0.75 $yVDD $yN3; lane [mir 0.75] $yVDD $yVDD3

# ---- N1 and P1: output latch, DOUT inverter, key switches, precharge and equaliser ---------------
# Left (A side): MK2N/MK2P drive Y2, MM2L and MM2 (gate A) pull it down through N2; right: the
# mirror image for Y1 (MM1 gate B), and MON/MOP, whose gates load Y1 alone.
foreach {l r type w len x} {
    MK2N MK1N nfet_01v8 0.42 0.5  5.5
    MM2L MM1L nfet_01v8 0.42 0.15 7.1
    MM2  MM1  nfet_01v8 0.42 0.15 8.6
} {
    dev $l $type $w $len $x $yN1 t
    dev $r $type $w $len [mir $x] $yN1 t
}
dev MON  nfet_01v8 0.42 0.15 16.1 $yN1 t
foreach {l r type w len x} {
    MK2P MK1P pfet_01v8 0.42 0.5  5.5
    MKA  MKB  pfet_01v8 0.42 0.15 7.1
    MPP1 MPP2 pfet_01v8 0.42 0.15 8.38
} {
    dev $l $type $w $len $x $yP1 b
    dev $r $type $w $len [mir $x] $yP1 b
}
dev MPEQ pfet_01v8 0.42 0.15 10.0 $yP1 b
dev MOP  pfet_01v8 0.84 0.15 16.1 $yP1 b
foreach {n t} {MK2N s MK1N d MM2 d MM1 s MON s} { stub $n $t $yVSS0 }
foreach {n t} {MK2P s MK1P d MPP1 s MPP2 d MOP s} { stub $n $t $yVDD }
foreach n {MK2N MK1N MM2L MM1L MM2 MM1 MON MK2P MK1P MKA MKB MPEQ MOP} { gv $n }
# N2 and N1: pull-down and LAT switch joined on metal1; Y2 and Y1 bars to the inverters
hw m1 $yN1 [px MM2L d] [px MM2 s] 0.23;  hw m1 $yN1 [px MM1 d] [px MM1L s] 0.23
hw m1 $yN1 [px MK2N d] [px MM2L s] 0.23; hw m1 $yN1 [px MM1L d] [px MK1N s] 0.23
# Y inverters: gate lanes, output lanes at the inner jog
jv MK2N d 6.05; jv MK2P d 6.05; lane 6.05 $yN1 $yP1                          ;# Y2
jv MK1N s [mir 6.05]; jv MK1P s [mir 6.05]; lane [mir 6.05] $yN1 $yP1        ;# Y1
lane 5.5 [py MK2N gv] [py MK2P gv]                                            ;# Y1
lane [mir 5.5] [py MK1N gv] [py MK1P gv]                                      ;# Y2
lane 16.1 [py MON gv] [py MOP gv]                                             ;# Y1 to MON/MOP
# MON and MOP load Y1 alone: on the left a stub of Y2, the mirror image of their gate lane, with
# gate vias at its ends and the images of their supply stubs beside it, and Y2's track goes on
# 2.4 um to the left for the rest of their load (the DOUT pads beside their gate contacts): Y1
# and Y2 then differ by under 0.01 fF in the extraction
lane [mir 16.1] [py MON gv] [py MOP gv]                                       ;# Y2
v1 [mir 16.1] [py MON gv]; v1 [mir 16.1] [py MOP gv]
vw m1 [mir [px MON s]] $yVSS0 [expr {$yN1+0.21}] 0.23
vw m1 [mir [px MOP s]] [expr {$yP1-0.42}] $yVDD 0.23
hw m1 $yYlo [expr {3.8-2.4}] 3.8                                              ;# Y2
# Y tracks, twisted at the axis so that each runs half its length low and half high: Y2 low on
# the left, over to high on the right on metal2; Y1 low on the right, up to high on the left on
# metal1
trk $yYlo {3.9 6.05 9.55}; trk $yYhi {10.45 14.5}
vw m2 9.55 $yYlo $yLAT; hw m2 $yLAT 9.55 10.45; vw m2 10.45 $yLAT $yYhi       ;# Y2
hw m1 $yYlo 9.9 [expr {16.1+0.1}]; v1 13.95 $yYlo; v1 16.1 $yYlo
hw m1 $yYhi [expr {5.5-0.1}] 10.1; v1 5.5 $yYhi
vw m1 10.0 $yYlo $yYhi                                                        ;# Y1
# DOUT leaves at the bottom edge
jv MON d 17.3; jv MOP d 17.3; lane 17.3 0 $yP1
pinlabel DOUT m2 17.3 0.1
# LAT to MM2L, MM1L
lane 7.1 [py MM2L gv] $yLAT; lane [mir 7.1] [py MM1L gv] $yLAT
bus LAT $yLAT [list 7.1 [mir 7.1]]
# A and B run down on their lanes to MM2, MM1 gates (straight below) and MPP1, MPP2 pads
set xA 8.6; set xB [mir 8.6]
lane $xA [py MM2 gv] $yN2; lane $xB [py MM1 gv] $yN2
v1 $xA $yP1; v1 $xB $yP1
hw m1 $yP1 [px MPP1 d] [px MPEQ s] 0.23; hw m1 $yP1 [px MPEQ d] [px MPP2 s] 0.23
# key switches: A and B over on metal2 from the inner pad, KA and KB from the outer pad down to
# the capacitors
v1 [px MKA d] $yP1; hw m2 $yP1 [px MKA d] $xA
v1 [px MKB s] $yP1; hw m2 $yP1 $xB [px MKB s]
jv MKA s 6.55; jv MKB d [mir 6.55]
# PRE_N: the three gates joined on metal1, down on the axis to the bus
hw m1 [py MPEQ g] [px MPP1 g] [px MPP2 g] 0.23
lane 10.0 $yPRE [py MPEQ gv]
bus PRE_N $yPRE {10.0}
# RSN to MKA, MKB gates (track symmetric about the axis; its feed comes down at the left edge)
lane 7.1 $yRSN1 [py MKA gv]; lane [mir 7.1] $yRSN1 [py MKB gv]
trk $yRSN1 [list 7.1 [mir 7.1]]; v1 2.35 $yRSN1
hw m1 $yRSN1 [expr {2.35-0.1}] [expr {[mir 2.35]+0.1}]

# ---- P2 and N2: the latch, cascodes, keeper, tail; the control inverters at the edges -------------
foreach {l r type w len x gate row} {
    MP1  MP2  pfet_01v8 0.42 0.15 9.1 t P2
    DP0  MSR  pfet_01v8 0.42 0.15 7.5 t P2
    MIP  MEP  pfet_01v8 0.42 0.15 1.3 t P2
    MNA  MNB  nfet_01v8 1.0  0.5  9.1 b N2
    MN1  MN2  nfet_01v8 0.42 0.15 7.5 b N2
    DN0  DN1  nfet_01v8 1.0  0.5  5.9 b N2
    MIN  MEN  nfet_01v8 0.42 0.15 1.3 b N2
} {
    set y [expr {$row eq "P2" ? $yP2 : $yN2}]
    dev $l $type $w $len $x $y $gate
    dev $r $type $w $len [mir $x] $y $gate
}
dev DP1 pfet_01v8 0.42 0.15 [mir 5.9] $yP2 t
dev MRP pfet_01v8 0.42 0.15 2.9 $yP2 t
dev MRN nfet_01v8 0.42 0.15 2.9 $yN2 b
dev MNT nfet_01v8 0.84 0.15 [mir 2.9] $yN2 b
foreach {n t} {MP1 d MP2 s DP0 s DP0 d DP1 s DP1 d MSR s MIP s MEP d MRP d} { stub $n $t $yVDD }
foreach {n t} {DN0 s DN0 d DN1 s DN1 d MIN s MEN d MRN d MNT s} { stub $n $t $yVSS1 }
tie DP0; tie DP1; tie DN0; tie DN1
foreach n {MP1 MP2 MSR MIP MEP MRP MNA MNB MN1 MN2 MIN MEN MRN MNT} { gv $n }
# A: MP1 pad, MN1 drain and MNA drain on their lane; B the mirror image
hw m1 $yP2 $xA [px MP1 s] 0.32; v1 $xA $yP2
hw m1 $yP2 [px MP2 d] $xB 0.32; v1 $xB $yP2
hw m1 $yN2 [px MN1 d] [px MNA s] 0.23; v1 $xA $yN2
hw m1 $yN2 [px MNB d] [px MN2 s] 0.23; v1 $xB $yN2
# T: the bar between MNA and MNB, on the axis; down to its track and over to MNT
hw m1 $yN2 [px MNA d] [px MNB s] 0.23; v1 10.0 $yN2      ;# T
lane 10.0 $yT $yN2
jv MNT d [mir 2.35]; lane [mir 2.35] $yT $yN2
trk $yT [list 10.0 [mir 2.35]]; hw m1 $yT [expr {2.35-0.1}] 10.0      ;# its stub on the left
# the latch's cross-coupling: B gate lane (MP1, MNA) and A gate lane (MP2, MNB), each joined to
# the other side's output lane on its own track
lane [px MP1 g] [py MP1 gv] [py MNA gv]                  ;# B
lane [px MP2 g] [py MP2 gv] [py MNB gv]                  ;# A
trk $yA [list $xA [px MP2 g]]
trk $yB [list [px MP1 g] $xB]
# ISO: out of MIN/MIP at the left edge on two tracks across the slice, to MN1, MN2, the keeper
# MSR (under MN2) and MEN/MEP at the right edge; a stub below MN1 mirrors the keeper's gate lane
jv MIP d 1.85; jv MIN d 1.85; lane 1.85 $yP2 $yN2
lane 7.5 $yISOa [py MN1 gv]; vw m2 7.5 [py DP0 gv] $yISOa 0.2
lane [mir 7.5] [py MSR gv] [py MN2 gv]
lane [mir 1.3] [py MEP gv] [py MEN gv]
foreach y [list $yISOa $yISOb] {
    hw m1 $y [expr {1.3-0.1}] [expr {[mir 1.3]+0.1}]
    foreach x [list 1.85 7.5 [mir 7.5] [mir 1.3]] { v1 $x $y }
}
# SAE into the ISO inverter
lane 1.3 [py MIP gv] [py MIN gv]
# TEN: out of MEN/MEP at the right edge to the MNT gate
jv MEP s [mir 1.85]; jv MEN s [mir 1.85]; lane [mir 1.85] $yP2 $yN2
lane [mir 2.9] $yTEN [py MNT gv]
trk $yTEN [list [mir 2.9] [mir 1.85]]
# RSEL into the RSN inverter, and up to MRS; RSN out on its lane, down to C1 and up to C3
lane 2.9 [py MRP gv] [py MRN gv]
jv MRP s 2.35; jv MRN s 2.35; lane 2.35 $yRSN1 $yRSN3
set xRS 16.3
lane $xRS $yRSEL [expr {$yN3+0.745}]
bus RSEL $yRSEL [list 2.9 $xRS]
bus SAE $ySAE {1.3}
# SN and SR: MN1, MN2 sources up to the clamps; SR also down to its keeper MSR, SN on a stub that
# goes on 1.8 um further, over the VDDM rail, for the keeper's pads (SR's jog and MSR's VDDM pad
# beside it): SN and SR then differ by 0.01 fF in the extraction
jv MN1 s 6.95; jv MN2 d [mir 6.95]
jv MSR d [mir 6.95]
lane 6.95 [expr {$yP2-1.8}] $yN3; lane [mir 6.95] $yP2 $yN3

# ---- N3: clamp MCL and dummy clamp MDC, column select MCS and MDS, dummies, dump path --------------
foreach {l r type w len x} {
    MCS MDS nfet_01v8 0.84 0.15 4.8
    MCL MDC nfet_01v8 1.0  0.5  6.4
    DN2 DN3 nfet_01v8 1.0  0.5  8.0
} {
    dev $l $type $w $len $x $yN3 t
    dev $r $type $w $len [mir $x] $yN3 t
}
dev MDD nfet_01v8 1.0  0.5  1.6 $yN3 t
dev MRD nfet_01v8 0.84 0.15 3.2 $yN3 t
dev MRS nfet_01v8 0.84 0.15 16.8 $yN3 t
foreach {n t} {DN2 s DN2 d DN3 s DN3 d} { stub $n $t $yVSS1 }
tie DN2; tie DN3
foreach n {MCS MDS MCL MDC MDD MRD} { gv $n }
hw m1 $yN3 [px MCS d] [px MCL s] 0.23                    ;# X
hw m1 $yN3 [px MDC d] [px MDS s] 0.23                    ;# MX
jv MCL d 6.95; jv MDC s [mir 6.95]                       ;# SN, SR
hw m1 $yN3 [px MDD d] [px MRD s] 0.23                    ;# MD
hw m1 $yN3 [px MDS d] [px MRS s] 0.23                    ;# M
hw m1 $yN3 0.75 [px MDD s] 0.23; v1 0.75 $yN3            ;# VDDM
# BL up to the cells; M up to MU0; MV from MRD and MRS up to the mirror units
jv MCS s 4.25; lane 4.25 $yN3 $yBL
v1 15.85 $yN3; lane 15.85 $yN3 $yRSN3; trk $yRSN3 {15.85 17.875}
jv MRD d 3.75; jv MRS d 17.3
# gates: VCLAMP, CSEL, VDDM (MDS), RSN (MRD), RSEL (MRS, from its lane beside it)
foreach x [list 1.6 6.4 [mir 6.4]] { lane $x [py MCL gv] $yVCL }
bus VCLAMP $yVCL [list 1.6 6.4 [mir 6.4]]
lane 4.8 [py MCS gv] $yCSEL
bus CSEL $yCSEL {4.8}
lane 15.2 [py MDS gv] $yVDD3
trk $yVDD3 [list 15.2 [mir 0.75]]
lane 3.2 [py MRD gv] $yRSN3
trk $yRSN3 {2.35 3.2}
hw m1 [py MRS gv] $xRS [px MRS g] 0.23; v1 $xRS [py MRS gv]

# ---- mirror row: 16 units between two dummy units ----------------------------------------------
# Units 0.5/8 at a 1.05 um pitch, L along y. The sixteen gates (VREFN) are joined by poly in the
# gaps between them, with contacts in three gaps; each dummy has its gate contact outside. MU0
# (drain M) is the rightmost unit, on the side of MDS; MU1..MU15 (drain MV) join on one bar.
set mp 1.05; set mx0 [expr {($W - 17*$mp)/2.0}]
proc mxc {i} { global mp mx0; expr {$mx0 + $i*$mp} }
devr DMU0 0.5 8 [mxc 0] $yMU
for {set i 1} {$i < 16} {incr i} { devr MU$i 0.5 8 [mxc $i] $yMU }
devr MU0 0.5 8 [mxc 16] $yMU
devr DMU1 0.5 8 [mxc 17] $yMU
set ymus [py MU0 s]; set ymud [py MU0 d]
rect m1 [expr {[mxc 0]-0.25}] $yVSS2 [expr {[mxc 17]+0.25}] [expr {$ymus+0.115}]   ;# sources: VSS
hw m1 $ymud [expr {[mxc 1]-0.23}] 17.3 0.23                                         ;# MV
foreach x {3.75 17.3} { v1 $x $ymud; lane $x $yN3 $ymud }                           ;# MV: MRD, MRS
v1 [mxc 16] $ymud; lane [mxc 16] $yRSN3 $ymud                                       ;# M: MU0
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

# ---- bleed MB1..MB3 and park switch MPK ------------------------------------------------------------
set xmb 14.6
dev MB3 nfet_01v8 0.42 8 $xmb $yMB3 t
dev MB2 nfet_01v8 0.42 8 $xmb [expr {$yMB3+1.3}] t
dev MB1 nfet_01v8 0.42 8 $xmb [expr {$yMB3+2.6}] t
stub MB3 d $yVSS3
v1 [px MB3 s] [py MB3 s]; v1 [px MB2 s] [py MB2 s]; lane [px MB3 s] [py MB3 s] [py MB2 s]  ;# B3
v1 [px MB2 d] [py MB2 d]; v1 [px MB1 d] [py MB1 d]; lane [px MB2 d] [py MB2 d] [py MB1 d]  ;# B2
foreach n {MB3 MB2 MB1} { v1 13.0 [py $n gv] }
lane 13.0 $yBLD [py MB1 gv]
bus VREFN $yMU $vrx
# VBLD: the bleeds' own bias line (VREFN through the refgen's RB), so that their gate charge at
# PARK's edges stays off VREFN
bus VBLD $yBLD {13.0}
dev MPK nfet_01v8 0.42 0.15 7.8 [py MB1 s] t
gv MPK
hw m1 [py MPK d] [px MPK d] [px MB1 s] 0.23                                        ;# B1
jv MPK s 7.25
lane 7.25 [py MPK s] $yBL
trk $yBL [list [px MAT0 s] 4.25 7.25]                                              ;# BL
lane 7.8 [py MPK gv] $yPARK
bus PARK $yPARK {7.8}
bus WP $yWP [list [px MAF0 g]]
bus VBT $yVBT [list [px MBT0 g]]

# ---- verify capacitors CCA (KA, left) and CCB (KB, right, drawn mirrored): 5 x 5 um MIM ------------
# Bottom plates VSS. Each top plate leads up on metal4 to a metal3 island and on metal2 to its
# key switch (MKA, MKB), the two leads mirror images.
set yc 3.0
place [gen CCA sky130_fd_pr__cap_mim_m3_1 w 5 l 5] CCA 0 5.5 $yc
place [gen CCB sky130_fd_pr__cap_mim_m3_1 w 5 l 5] CCB h [mir 5.5] $yc
foreach x [list 6.55 [mir 6.55]] {
    vw m4 $x [expr {$yc+2.0}] 7.2 0.4; v3 $x 7.2; v2 $x 7.2; lane $x 7.2 $yP1
}
foreach x [list 7.85 [mir 7.85]] { v2 $x $yc; lane $x $yc $yVSS0; v1 $x $yVSS0 }

# ---- write --------------------------------------------------------------------------------
gds write $env(GDS)
cd $env(MAG)
writeall force
quit -noprompt
