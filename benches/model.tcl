# model: bench of the real-number model (rtl/otp_model.sv) against the transistors, one corner.
# Usage, formats and what it refuses: doc/tools.md, section "model".
#
#   tclsh benches/model.tcl          from the project's root, as signoff runs it
#
# 1. Block simulations (the column fixture with the slice that signoff hands the bench) give the
#    model's parameters, written to $SIGNOFF_DIR/model.params:
#    - DC operating points of the column at 20k, 50k, 100k, 200k, 1M, 2M, 5M and 10M (V_BL law
#      and R_on; 5M is also the settling's DC end), and the reference currents at the SA in
#      both ranges;
#    - reads of 20 MOhm, 300 kOhm, 5 MOhm and 5 kOhm (normal) and 50 kOhm, 1 MOhm and 5 kOhm
#      (verify, the last one straight out of the idle state), the first two of each range at
#      fixed ratios to the trips that the DC points give (the values named are tt's): the latch nodes' differential capacitances and largest differential, the
#      latch's law, the settling of the cell current, the output latch's and the drivers'
#      delays.
# 2. The model runs in Icarus with that file (benches/model_tb.sv) and prints its figures.
# 3. The transistors, in the same run: a 1 GOhm then a 500 kOhm normal read (access of the
#    second, decision times of both), and the normal and verify trips by bench trip's search
#    (benches/model_trip_normal.sp, benches/model_trip_verify.sp).
# Prints "name = number": the errors (access_error_pct, decide_500k_error_pct,
# decide_1g_error_pct, trip_normal_error_pct, trip_verify_error_pct) and both sides' figures.
# Exits 1, with no figure, on any failed simulation, measure, fit or Icarus run.
#
# MODEL_PARAMS_ONLY=1: the block simulations and the parameter file alone (make model-params).
# MODEL_SWEEP_DIR=DIR: also writes DIR/model_sweep_CORNER.txt, the model's sweep; with
# MODEL_SWEEP_POINTS=1 the transistors' points too (DIR/points_CORNER.txt) (make model-sweep).

set root [file dirname [file dirname [file normalize [info script]]]]
set ::env(ROOT) $root
source [file join $root tools devfind.tcl]
source [file join $root tools modeldeck.tcl]

namespace eval model {}

proc model::fail {msg} {
    puts stderr "model: $msg"
    exit 1
}

proc model::readfile {path} {
    set f [open $path r]
    set t [read $f]
    close $f
    return $t
}

proc model::writefile {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# Runs one deck in the work folder (tools/modeldeck.tcl); any doubt ends the bench.
proc model::spice {tag text names {tstop ""}} {
    global work
    if {[catch {modeldeck::run $work $tag $text $names $tstop} figs]} {
        fail $figs
    }
    return $figs
}

# ---- environment ----
set missing {}
foreach v {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists ::env($v)] || $::env($v) eq ""} {
        lappend missing $v
    }
}
if {[llength $missing]} {
    model::fail "environment variable(s) not set: [join $missing {, }] (signoff sets them for a command bench)"
}
if {[llength $argv]} {
    model::fail "usage: tclsh benches/model.tcl"
}
foreach {what path} [list header $::env(SIGNOFF_HEADER) netlist $::env(SIGNOFF_NETLIST)] {
    if {![file isfile $path] || ![file readable $path]} {
        model::fail "$what file not found or not readable: $path"
    }
}
foreach tool {ngspice iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        model::fail "$tool not found on PATH"
    }
}
set vdd $::env(SIGNOFF_VDD)
if {![modelfit::finite $vdd] || $vdd <= 0} {
    model::fail "SIGNOFF_VDD is not a positive number: '$vdd'"
}
set corner $::env(SIGNOFF_CORNER)
file mkdir $::env(SIGNOFF_DIR)
set work [file normalize $::env(SIGNOFF_DIR)]
set header [file normalize $::env(SIGNOFF_HEADER)]
set netlist [file normalize $::env(SIGNOFF_NETLIST)]
tripsearch::spiceinit $work
set t_start [clock milliseconds]

# ---- the slice's devices and nets, found in the netlist handed to the bench ----
if {[catch {
    set nl [devfind::load $netlist]
    set form [devfind::form $nl otp_slice]
    set cl "@m.xs.[devfind::device $nl otp_slice -d SN -g VCLAMP -s XCL/X -model sky130_fd_pr__nfet_01v8].msky130_fd_pr__nfet_01v8\[id\]"
    set dc "@m.xs.[devfind::device $nl otp_slice -d XSA/SR -g VCLAMP -s XSA/MX -model sky130_fd_pr__nfet_01v8].msky130_fd_pr__nfet_01v8\[id\]"
    foreach {v net} {a XSA/A b XSA/B bl BL y1 XSA/Y1 y2 XSA/Y2} {
        set n($v) "xs.[devfind::net $nl otp_slice $net]"
    }
} msg]} {
    model::fail $msg
}
puts "# bench model: corner $corner, vdd $vdd V, temp $::env(SIGNOFF_TEMP) C; otp_slice in $netlist is [expr {$form eq "flat" ? "flat (extracted)" : "hierarchical (schematic)"}]"
puts "# probes: clamp $cl, dummy clamp $dc, nets $n(a) $n(b) $n(bl)"

set head "* bench model, corner $corner\n.include \"$header\"\n.include \"$netlist\"\n"

# ---- 1a. DC operating points: WL0 up, bleed off, SA precharged (its nodes at VDD, the cascodes
# on), so the clamp carries the cell's current and the dummy clamp k * I_ref. ----
set dcbody {* The column held in a read's integration state, DC; the other 15 cells unprogrammed.
VDD vddm 0 {vdd}
VPP vppm 0 {vpp}
XBT vppm vbt 0 otp_btdiv
XRG vddm 0 vbt vclamp vrefn vbld otp_refgen
VWL0 wl0 0 {vdd}
VPK park 0 0
VPR pre_n 0 0
VSA sae 0 0
VLA lat 0 0
VRS rsel 0 0
VCS csel 0 {vdd}
XS wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ af0 af1 af2 af3 af4 af5 af6 af7 af8 af9 af10 af11 af12 af13 af14 af15
+ 0 vbt csel park vclamp vrefn vbld rsel pre_n sae lat dout vddm 0 otp_slice
ROX0 af0 0 1meg
}
for {set i 1} {$i < 16} {incr i} {
    append dcbody "ROX$i af$i 0 1G\n"
}
set dcr {20k 20e3 50k 50e3 100k 100e3 200k 200e3 1meg 1e6 2meg 2e6 5meg 5e6 10meg 10e6}
set dcnames {}
append dcbody ".control\n"
foreach {s r} $dcr {
    set tag $s
    append dcbody "destroy all\nalter rox0 = $s\nop\nlet dc_i_$tag = $cl\nlet dc_v_$tag = v($n(bl))\n"
    append dcbody [modeldeck::echo [list dc_i_$tag dc_v_$tag]]
    lappend dcnames dc_i_$tag dc_v_$tag
}
append dcbody "destroy all\nop\nlet dc_irn = $dc\n[modeldeck::echo dc_irn]"
append dcbody "destroy all\nalter vrs dc = $vdd\nop\nlet dc_irv = $dc\n[modeldeck::echo dc_irv]"
append dcbody ".endc\n.end\n"
lappend dcnames dc_irn dc_irv
set dcf [model::spice model_dc "$head$dcbody" $dcnames]

# ---- the DC law of the bit line and the reference, and where the fit reads go ----
# V_BL's law and R_on from the DC points, the reference from its currents; the trips that the DC
# currents alone give (no settling) place the fit reads of 1b and 1c at fixed ratios to them, so
# that each read stays on its side of the trip, and its differential under vdd/2 at SAE, for a
# reference that is off: at tt (DC trips 2.71 MOhm, 90.4 kOhm) the ratios give 20M and 300k
# (normal), 50k and 1M (verify).
if {[catch {
    set pts {}
    foreach {s r} $dcr {
        lappend pts [list $r [dict get $dcf dc_i_$s] [dict get $dcf dc_v_$s]]
    }
    lassign [modelfit::vbl_fit $pts] v0 sbl ibl ron
    lassign [modelfit::ref_fit $v0 $sbl $ibl $ron [dict get $dcf dc_irn] [dict get $dcf dc_irv]] rref kn kv
    set iref [modelfit::ipath $v0 $sbl $ibl [expr {$ron + $rref}]]
    set trip_n_dc [expr {[modelfit::vbl $v0 $sbl $ibl [expr {$kn * $iref}]] / ($kn * $iref) - $ron}]
    set trip_v_dc [expr {[modelfit::vbl $v0 $sbl $ibl [expr {$kv * $iref}]] / ($kv * $iref) - $ron}]
    foreach {name x} [list rn0 [expr {7.4 * $trip_n_dc}] rn1 [expr {$trip_n_dc / 9.0}] \
                          rv1 [expr {$trip_v_dc / 1.8}] rv0 [expr {11.0 * $trip_v_dc}]] {
        if {!($x > 0)} { error "the DC trips give no fit read ($name = $x)" }
        set fr($name) [format %.2g $x]
    }
} msg]} {
    model::fail "DC fit: $msg"
}
puts "# DC trips [format %.4g $trip_n_dc] and [format %.4g $trip_v_dc] ohms; fit reads normal $fr(rn0) and $fr(rn1), verify $fr(rv1) and $fr(rv0)"

# ---- transient decks on the column fixture (benches/column.inc: read 1 on WL1 from 20 ns, read 2
# on WL0 from 120 ns; E1 WL up, E2 release, E3 SAE, E4-E6 LAT, E7 release all). ----
# Edge times at the sources' 50 % points: read 1 E1 30.1 ns, E2 40.1, E3 50.1, E4 60.1;
# read 2 the same plus 100 ns.
proc model::readdeck {r1 r0 vrs1 vrs} {
    global n root
    return "* Two reads: row 1 ($r1, range $vrs1), then row 0 ($r0, range $vrs).
.param r1=$r1 runs=1G vrs1=$vrs1 vrs=$vrs
.include $root/benches/column.inc
ROX0 af0 0 $r0
* The output latch starts in a defined state (DOUT low), as after a reset.
.ic v($n(y1))={vdd} v($n(y2))=0
"
}

# The transient's tail (tools/modeldeck.tcl): time points, transient, levels, measures, echoes.
# edges: the SAE and LAT edges (ns) whose measures need the forced time points.
proc model::trancontrol {saves meas names tstop {edges {50.1 150.1 160.1}}} {
    return [modeldeck::trancontrol $saves $meas $names $tstop $::n(a) $::n(b) $edges]
}

set saves "v(wl0) v(wl1) v(pre_n) v(sae) v(lat) v(dout) v(vddm) v($n(a)) v($n(b))"
set readnames {t_wl1 t_pre1 t_sae1 t_lat1 dv1 t_dec1 t_wl2 t_pre2 t_sae2 t_lat2 dv2 t_dec2}

# 1b. Normal range (resistances at tt: 7.4 times and a ninth of the DC trip): read 1 a 20 MOhm
# "0" (the reference's node falls: c_n0; the latch's law at a small differential), read 2 a
# 300 kOhm "1" (the cell's node falls: c_n1; the latch's law at a large differential, under
# vdd/2 at SAE; DOUT rises: the output latch's rising delay).
set m [modeldeck::readmeas 1 20 wl1 -1][modeldeck::readmeas 2 120 wl0 1]
append m [modeldeck::meas t_do2 "WHEN v(dout)=\$&v90 RISE=1 FROM=120n"]
set fitn [model::spice model_fitn "$head[model::readdeck $fr(rn0) $fr(rn1) 0 0][model::trancontrol $saves $m [concat $readnames t_do2] 200e-9]" \
    [concat $readnames t_do2] 200e-9]

# 1c. Verify range (at tt: the DC trip over 1.8 and 11 times it): read 1 a 50 kOhm "1" (c_v1;
# DOUT rises), read 2 a 1 MOhm "0" (c_v0; DOUT falls: the output latch's falling delay); the
# latch's law through both.
set m [modeldeck::readmeas 1 20 wl1 1][modeldeck::readmeas 2 120 wl0 -1]
append m [modeldeck::meas t_do2 "WHEN v(dout)=\$&v10 FALL=1 FROM=120n"]
set fitv [model::spice model_fitv "$head[model::readdeck $fr(rv1) $fr(rv0) 1 1][model::trancontrol $saves $m [concat $readnames t_do2] 200e-9]" \
    [concat $readnames t_do2] 200e-9]

# 1d. Read 1 a 5 MOhm normal read: the settling cell current, the clamp's current at the release
# and just before SAE; read 2 a 5 kOhm normal read: the largest differential.
set m [modeldeck::readmeas 1 20 wl1 0][modeldeck::readmeas 2 120 wl0 0]
append m [modeldeck::meas i_a "FIND $cl AT=\$&t_pre1"]
append m "let t_b = t_sae1 - 0.1e-9\n"
append m [modeldeck::meas i_b "FIND $cl AT=\$&t_b"]
set setnames {t_wl1 t_pre1 t_sae1 t_lat1 dv1 t_wl2 t_pre2 t_sae2 t_lat2 dv2 i_a i_b}
set settle [model::spice model_settle "$head[model::readdeck 5meg 5k 0 0][model::trancontrol "$saves $cl" $m $setnames 200e-9 {50.1 150.1}]" \
    $setnames 200e-9]

# 1e. A 5 kOhm verify read straight out of the idle state (read 1; the run stops before
# read 2): the verify range's largest differential.
set m [modeldeck::readmeas 1 20 wl1 0]
set satnames {t_wl1 t_pre1 t_sae1 t_lat1 dv1}
set sat [model::spice model_sat "$head[model::readdeck 5k 1G 1 1][model::trancontrol $saves $m $satnames 100e-9 {50.1}]" \
    $satnames 100e-9]

# The latch nodes' differential capacitance from read k of a deck's figures g at r ohms: the
# charge difference that the model integrates over that read's release (its own currents, the
# read's own edges) over the differential measured at SAE.
proc model::cread {g k r kref} {
    upvar 1 v0 v0 sbl sbl ibl ibl ron ron fbl fbl cbl cbl iref iref
    set rp [expr {$ron + $r}]
    set ic [modelfit::ipath $v0 $sbl $ibl $rp]
    set a [expr {[dict get $g t_pre$k] - [dict get $g t_wl$k]}]
    set b [expr {[dict get $g t_sae$k] - [dict get $g t_wl$k]}]
    set q [expr {[modelfit::qcell $ic $fbl $cbl $rp $a $b] - $kref * $iref * ($b - $a)}]
    return [modelfit::cap_fit $q [dict get $g dv$k]]
}

# The latch's law through reads 1 and 2 of a deck's figures g, the smaller differential first.
proc model::latch {g vs} {
    set p1 [list [dict get $g dv1] [dict get $g t_dec1]]
    set p2 [list [dict get $g dv2] [dict get $g t_dec2]]
    if {abs([lindex $p1 0]) > abs([lindex $p2 0])} {
        lassign [list $p2 $p1] p1 p2
    }
    return [modelfit::latch_fit $vs {*}$p1 {*}$p2]
}

# ---- 1f. the fit ----
if {[catch {
    # Settling: read 1 of deck settle (5 MOhm on WL1), against the DC operating point at 5 MOhm.
    set g $settle
    set ta [expr {[dict get $g t_pre1] - [dict get $g t_wl1]}]
    set tb [expr {[dict get $g t_sae1] - 0.1e-9 - [dict get $g t_wl1]}]
    lassign [modelfit::settle_fit $ta $tb [dict get $g i_a] [dict get $g i_b] [dict get $dcf dc_i_5meg] [expr {$ron + 5e6}]] fbl cbl
    set dvmaxn [expr {abs([dict get $settle dv2])}]
    set dvmaxv [expr {abs([dict get $sat dv1])}]
    # Normal range: 20 MOhm (read 1) and 300 kOhm (read 2).
    set cn0 [model::cread $fitn 1 $fr(rn0) $kn]
    set cn1 [model::cread $fitn 2 $fr(rn1) $kn]
    lassign [model::latch $fitn [expr {$vdd / 2.0}]] t0n taun
    set tout1 [expr {[dict get $fitn t_do2] - [dict get $fitn t_lat2]}]
    set twl [expr {[dict get $fitn t_wl1] - 30.1e-9}]
    set tctl [expr {[dict get $fitn t_sae1] - 50.1e-9}]
    # Verify range: 50 kOhm (read 1) and 1 MOhm (read 2).
    set cv1 [model::cread $fitv 1 $fr(rv1) $kv]
    set cv0 [model::cread $fitv 2 $fr(rv0) $kv]
    lassign [model::latch $fitv [expr {$vdd / 2.0}]] t0v tauv
    set tout0 [expr {[dict get $fitv t_do2] - [dict get $fitv t_lat2]}]
    set params [dict create vdd $vdd v_bl0 $v0 s_bl $sbl i_bl $ibl r_on $ron r_ref $rref k_n $kn k_v $kv \
        f_bl $fbl c_bl $cbl c_n1 $cn1 c_n0 $cn0 c_v1 $cv1 c_v0 $cv0 dv_max_n $dvmaxn dv_max_v $dvmaxv \
        t0_n $t0n tau_n $taun t0_v $t0v tau_v $tauv t_out1 $tout1 t_out0 $tout0 t_wl $twl t_ctl $tctl \
        r_unset 1e9]
    set pfile [file join $work model.params]
    modelfit::write_params $pfile $params [list \
        "Generated by bench model (benches/model.tcl) from its block simulations, corner $corner," \
        "vdd $vdd V, temp $::env(SIGNOFF_TEMP) C, otp_slice [expr {$form eq "flat" ? "extracted" : "schematic"}]:" \
        "DC operating points at 20k 50k 100k 200k 1M 2M 5M 10M; reads $fr(rn0)/$fr(rn1)/5M/5k normal," \
        "$fr(rv1)/$fr(rv0)/5k verify. SI units: volts, ohms, farads, seconds."]
} msg]} {
    model::fail "fit: $msg"
}
puts "# parameters: $pfile"
dict for {k v} $params {
    puts "# param $k = [format %.6g $v]"
}
if {[info exists ::env(MODEL_PARAMS_ONLY)] && $::env(MODEL_PARAMS_ONLY) eq "1"} {
    puts "# MODEL_PARAMS_ONLY: block simulations and parameters alone, [expr {([clock milliseconds] - $t_start) / 1000.0}] s"
    exit 0
}

# ---- 2. the model in Icarus ----
set vvpf [file join $work model_tb.vvp]
if {[catch {exec iverilog -g2012 -Wall -s model_tb -o $vvpf [file join $root benches model_tb.sv] \
        [file join $root rtl otp_model.sv] 2>@1} msg]} {
    model::fail "iverilog: $msg"
}
proc model::vvp {args} {
    global vvpf work
    set log [file join $work model_tb.log]
    set failed [catch {exec vvp -n $vvpf {*}$args > $log 2>@1} msg]
    set text [readfile $log]
    if {$failed || [regexp -line {^(FATAL|ERROR|.*\$fatal)} $text] || [regexp {otp_model: } $text]} {
        fail "vvp failed: [string range $text 0 600]; log $log"
    }
    return $text
}
set mtext [model::vvp +otp_params=$pfile]
set mnames {t_access_model_ns t_decide_500k_model_ns t_decide_1g_model_ns r_trip_normal_model_kohm r_trip_verify_model_kohm dv_500k_model_v}
if {[catch {modelfit::figures $mtext $mnames} mf]} {
    model::fail "model: $mf"
}

# ---- 3. the transistors ----
# A 1 GOhm "0" then a 500 kOhm "1" read, normal range (as slice_access): access of the second,
# word line 0 at 50 % to DOUT's last rise through 90 % of VDD, DOUT checked high at the end.
set m [modeldeck::readmeas 1 20 wl1 -1][modeldeck::readmeas 2 120 wl0 1]
append m [modeldeck::meas t_dout "WHEN v(dout)=\$&v90 RISE=LAST FROM=120n"]
append m [modeldeck::meas vdout_end "FIND v(dout) AT=199n"]
append m [modeldeck::meas vdout_1 "FIND v(dout) AT=99n"]
set rnames [concat $readnames t_dout vdout_end vdout_1]
set rd [model::spice model_read "$head[model::readdeck 1G 500k 0 0][model::trancontrol $saves $m $rnames 200e-9]" $rnames 200e-9]
if {[dict get $rd vdout_end] < 0.9 * $vdd || [dict get $rd vdout_1] > 0.1 * $vdd} {
    model::fail "model_read: DOUT did not read 0 then 1 (DOUT [dict get $rd vdout_1] V after read 1, [dict get $rd vdout_end] V after read 2)"
}

# Trips: bench trip's search on the bodies below, each in its own folder (the history worse for
# each range: after a 1 GOhm "0" in the normal range, whose trip is lower there by up to 8 %;
# after a 5 kOhm "1" in verify, the history of the sign-off row verify_trip).
proc model::trip {tag body} {
    global work root
    set dir [file join $work trip_$tag]
    file mkdir $dir
    set saved $::env(SIGNOFF_DIR)
    set ::env(SIGNOFF_DIR) $dir
    set failed [catch {exec tclsh [file join $root benches trip.tcl] [file join $root benches $body] 2>@1} out]
    set ::env(SIGNOFF_DIR) $saved
    # A trip outside the search's bracket is a finding about the circuit, not a failed
    # simulation: its figure and its error are left out (their rows then have no value at this
    # corner, which signoff counts against them), the rest is printed. Any other failure ends
    # the bench.
    if {$failed && [regexp {bracket does not hold[^\n]*} $out what]} {
        puts "# trip $tag: no figure: $what"
        return ""
    }
    if {$failed} {
        fail "trip $tag: $out"
    }
    if {[catch {modelfit::figures $out r_trip_kohm} f]} {
        fail "trip $tag: $f"
    }
    return [dict get $f r_trip_kohm]
}
set trn [model::trip normal model_trip_normal.sp]
set trv [model::trip verify model_trip_verify.sp]

# ---- figures ----
set tr [dict create \
    t_access_ns [expr {([dict get $rd t_dout] - [dict get $rd t_wl2]) * 1e9}] \
    t_decide_500k_ns [expr {[dict get $rd t_dec2] * 1e9}] \
    t_decide_1g_ns [expr {[dict get $rd t_dec1] * 1e9}] \
    r_trip_normal_kohm $trn r_trip_verify_kohm $trv]
if {[catch {
    set errs [dict create \
        access_error_pct [modelfit::error_pct [dict get $mf t_access_model_ns] [dict get $tr t_access_ns]] \
        decide_500k_error_pct [modelfit::error_pct [dict get $mf t_decide_500k_model_ns] [dict get $tr t_decide_500k_ns]] \
        decide_1g_error_pct [modelfit::error_pct [dict get $mf t_decide_1g_model_ns] [dict get $tr t_decide_1g_ns]] \
    ]
    foreach {name t m} [list trip_normal_error_pct $trn r_trip_normal_model_kohm \
                            trip_verify_error_pct $trv r_trip_verify_model_kohm] {
        if {$t ne ""} {
            dict set errs $name [modelfit::error_pct [dict get $mf $m] $t]
        }
    }
} msg]} {
    model::fail $msg
}

if {[info exists ::env(MODEL_SWEEP_DIR)] && $::env(MODEL_SWEEP_DIR) ne ""} {
    set sd [file normalize $::env(MODEL_SWEEP_DIR)]
    file mkdir $sd
    set stext [model::vvp +otp_params=$pfile +sweep]
    set lines [regexp -all -inline -line {^sweep .*$} $stext]
    if {[llength $lines] != 28} {
        model::fail "model sweep: [llength $lines] lines, 28 expected"
    }
    model::writefile [file join $sd model_sweep_$corner.txt] "[join $lines \n]\n"
    file copy -force $pfile [file join $sd model_$corner.params]
    if {[info exists ::env(MODEL_SWEEP_POINTS)] && $::env(MODEL_SWEEP_POINTS) eq "1"} {
        # The transistors' points: each read after one of the other value (row 1), row 0 timed.
        set out ""
        foreach {range vrs r sign} {normal 0 5k 1 normal 0 50k 1 normal 0 500k 1 normal 0 1G -1
                                    verify 1 5k 1 verify 1 50k 1 verify 1 200k -1} {
            set prev [expr {$sign > 0 ? "1G" : "5k"}]
            set m [modeldeck::readmeas 2 120 wl0 [expr {2 * $sign}]]
            set lvl [expr {$sign > 0 ? "\$&v90 RISE" : "\$&v10 FALL"}]
            append m [modeldeck::meas t_dout "WHEN v(dout)=$lvl=LAST FROM=120n"]
            set pn {t_wl2 t_pre2 t_sae2 t_lat2 dv2 t_dec2 t_dout}
            set p [model::spice point_${range}_$r "$head[model::readdeck $prev $r $vrs $vrs][model::trancontrol $saves $m $pn 200e-9]" $pn 200e-9]
            append out [format "point %s %g %.4f %.4f\n" $range [tripsearch::spicenum $r] \
                [expr {([dict get $p t_dout] - [dict get $p t_wl2]) * 1e9}] [expr {[dict get $p t_dec2] * 1e9}]]
        }
        model::writefile [file join $sd points_$corner.txt] $out
    }
}

puts "# cost: [expr {([clock milliseconds] - $t_start) / 1000.0}] s wall, one ngspice at a time"
foreach k {t_access_ns t_decide_500k_ns t_decide_1g_ns r_trip_normal_kohm r_trip_verify_kohm} {
    if {[dict get $tr $k] ne ""} {
        puts [format "%s = %.6g" $k [dict get $tr $k]]
    }
}
foreach k {t_access_model_ns t_decide_500k_model_ns t_decide_1g_model_ns r_trip_normal_model_kohm r_trip_verify_model_kohm} {
    puts [format "%s = %.6g" $k [dict get $mf $k]]
}
puts [format "dv_500k_v = %.6g" [dict get $rd dv2]]
puts [format "dv_500k_model_v = %.6g" [dict get $mf dv_500k_model_v]]
dict for {k v} $errs {
    puts [format "%s = %.4g" $k $v]
}
exit 0
