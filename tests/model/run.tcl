# Tests of the real-number model's measurements (tools/modelfit.tcl: the fits, the error
# figures, the worse of two, the parameter-file reader and writer, the log reader) and of the
# model itself in Icarus (rtl/otp_model.sv on the hand-worked tests/cases/model_hand.params:
# decisions, DOUT's timing, the reads that do nothing, unknown outputs; bench model's driver
# benches/model_tb.sv: its trips and times; the parameter files that must stop it), and bench
# model's fallback for a trip outside its search's bracket (benches/model.tcl run whole with a
# stand-in for ngspice, tests/model/fake_ngspice.tcl). Expected answers are worked by hand here
# or in the parameter file's header, not taken from the code.
#
#   tclsh tests/model/run.tcl [WORKDIR]      (default build/tests/model)
#
# Prints one line a case and "N passed, N failed" last; exits 1 on any failure.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set work [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build tests model]}]]
cd $root
file mkdir $work

source [file join $root tests harness.tcl]
source [file join $root tools modelfit.tcl]

proc near {a b rel} {
    return [expr {abs($a - $b) <= $rel * abs($b)}]
}

# Runs script; the case passes when it raises an error whose message matches pattern.
proc must_fail {name script pattern} {
    if {[catch {uplevel 1 $script} msg]} {
        report [regexp -- $pattern $msg] $name $msg
    } else {
        report 0 $name "no error; returned '$msg'"
    }
}

proc writetext {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# ---- V_BL law ----
# Points made with a known law: v_bl0 0.26 V, s_bl 0.032 V, i_bl 1.5 uA, r_on 22 kOhm (the
# current through each R solved by the same equations, checked below by hand at one point).
set v0 0.26; set s 0.032; set is 1.5e-6; set ron 22e3
set pts {}
foreach r {20e3 50e3 100e3 200e3 1e6 2e6 5e6 10e6} {
    set i [modelfit::ipath $v0 $s $is [expr {$r + $ron}]]
    lappend pts [list $r $i [modelfit::vbl $v0 $s $is $i]]
}
# By hand at 200 kOhm: I such that I * 222 kOhm = 0.26 - 0.064 ln(exp(sqrt(I/1.5u)) - 1);
# I = 0.9907 uA: u = 0.81270, exp(u) - 1 = 1.25413, ln = 0.22645, V = 0.26 - 0.014493 = 0.24551,
# and 0.9907 uA * 222 kOhm = 0.21994: not yet; I = 1.1000 uA: u = 0.85635, exp(u) - 1 = 1.35451,
# ln = 0.30344, V = 0.24058, I * R = 0.24420; I = 1.0850 uA: u = 0.85049, exp(u)-1 = 1.34080,
# ln = 0.29326, V = 0.24123, I * R = 0.24087: I = 1.0865 uA within 0.1 %.
set i200 [lindex $pts 3 1]
report [near $i200 1.0865e-6 1e-3] ipath_by_hand "I(200 kOhm) = $i200 A, 1.0865 uA by hand"
lassign [modelfit::vbl_fit $pts] fv0 fs fis fron
report [expr {[near $fv0 $v0 0.01] && [near $fs $s 0.01] && [near $fis $is 0.03] && [near $fron $ron 1e-6]}] \
    vbl_fit_known "v_bl0 $fv0 (0.26), s_bl $fs (0.032), i_bl $fis (1.5e-6), r_on $fron (22000)"
# In weak inversion alone (currents far under i_bl) the law is V = v_bl0 - s_bl ln(I / i_bl):
# with a very large i_bl every point is weak: s_bl found is the slope per e-fold, 0.04 V.
set wpts {}
foreach i {1e-9 1e-8 1e-7} r {1e8 1e7 1e6} {
    lappend wpts [list $r $i [expr {0.5 - 0.04 * log($i / 1e-9)}]]
}
lassign [modelfit::vbl_fit $wpts 1e9] wv0 ws wis wron
report [near $ws 0.04 0.02] vbl_fit_weak_slope "s_bl $ws V per e-fold, 0.04 by hand"
# r_on by hand: {100k, 2 uA, 0.24 V}: 0.24 / 2u - 100k = 20k; {1M, 0.25 uA, 0.26 V}: 40k;
# {10M, 0.0299 uA, 0.3 V}: 33.4 kOhm, but never taken (over 2 MOhm).
set hpts {{100e3 2e-6 0.24} {1e6 0.25e-6 0.26} {10e6 0.0299e-6 0.3}}
lassign [modelfit::vbl_fit $hpts 2e6] - - - hron
set want [expr {(20e3 + 40e3) / 2.0}]
report [near $hron $want 1e-9] vbl_fit_ron_by_hand "r_on $hron, 30000 by hand (the points to 2 MOhm)"
lassign [modelfit::vbl_fit $hpts] - - - hron
report [near $hron 20e3 1e-9] vbl_fit_ron_default "r_on $hron, 20000 by hand (the point to 250 kOhm)"
must_fail vbl_fit_ron_none {modelfit::vbl_fit $hpts 50e3} {no point}
must_fail vbl_fit_two_points {modelfit::vbl_fit {{1e5 1e-6 0.2} {1e6 1e-7 0.3}}} {3 points}
must_fail vbl_fit_negative_current {modelfit::vbl_fit {{1e5 1e-6 0.2} {1e6 -1e-7 0.3} {1e7 1e-8 0.35}}} {positive}
must_fail vbl_fit_garbled_point {modelfit::vbl_fit {{1e5 1e-6} {1e6 1e-7 0.3} {1e7 1e-8 0.35}}} {a point is}
must_fail vbl_fit_not_number {modelfit::vbl_fit {{1e5 1e-6 abc} {1e6 1e-7 0.3} {1e7 1e-8 0.35}}} {not a finite number}
# V_BL rising with the current: not a clamp.
must_fail vbl_fit_rising {modelfit::vbl_fit {{1e5 1e-6 0.35} {1e6 1e-7 0.3} {1e7 1e-8 0.25}}} {no current law}

# ---- reference ----
# With the law above: a path of r_on + 90 kOhm carries I; given as the verify current, the fit
# gives r_ref = 90 kOhm back, and k_n = (I / 16) / I = 0.0625.
set iv [modelfit::ipath $v0 $s $is [expr {$ron + 90e3}]]
lassign [modelfit::ref_fit $v0 $s $is $ron [expr {$iv / 16.0}] $iv] rref kn kv
report [expr {[near $rref 90e3 1e-6] && [near $kn 0.0625 1e-9] && $kv == 1.0}] ref_fit_known \
    "r_ref $rref (90000), k_n $kn (0.0625), k_v $kv (1)"
# The ranges' currents swapped (irn > irv) give k_n = 16: the fit does not sort them.
lassign [modelfit::ref_fit $v0 $s $is $ron $iv [expr {$iv / 16.0}]] - kn2
report [near $kn2 16.0 1e-9] ref_fit_order "k_n $kn2 with the ranges swapped (16: the arguments' order holds)"
must_fail ref_fit_zero {modelfit::ref_fit $v0 $s $is $ron 0 $iv} {positive}

# ---- settling ----
# I(t) = 70 nA (1 - 0.8 exp(-t / 15 ns)), path 5 MOhm: c_bl = 15 ns / 5 MOhm = 3 fF. At 10 ns:
# 1 - 0.8 * 0.513417 = 0.589267 -> 41.2487 nA; at 20 ns: 1 - 0.8 * 0.263597 = 0.789122 ->
# 55.2385 nA.
lassign [modelfit::settle_fit 10e-9 20e-9 41.2487e-9 55.2385e-9 70e-9 5e6] f cbl
report [expr {[near $f 0.8 1e-4] && [near $cbl 3e-15 1e-4]}] settle_fit_known "f_bl $f (0.8), c_bl $cbl (3e-15)"
lassign [modelfit::settle_fit 10e-9 20e-9 69.5e-9 69.9e-9 70e-9 5e6] f0 -
report [expr {$f0 == 0.0}] settle_fit_settled "f_bl $f0 for a current within 1 % at the first point"
must_fail settle_fit_times_swapped {modelfit::settle_fit 20e-9 10e-9 41.2487e-9 55.2385e-9 70e-9 5e6} {ta < tb}
must_fail settle_fit_moving_away {modelfit::settle_fit 10e-9 20e-9 55.2385e-9 41.2487e-9 70e-9 5e6} {does not approach}

# ---- charge, capacitance ----
# No settling: 0.5 uA over 10 ns = 5 fC. With f 0.8, tau 15 ns, from 10 to 20 ns:
# 70 nA * (10 ns - 0.8 * 15 ns * (0.513417 - 0.263597)) = 70 nA * 7.002160 ns = 0.490151 fC.
report [near [modelfit::qcell 0.5e-6 0 3e-15 5e6 10e-9 20e-9] 5e-15 1e-9] qcell_flat "5 fC by hand"
set q [modelfit::qcell 70e-9 0.8 3e-15 5e6 10e-9 20e-9]
report [near $q 0.490151e-15 1e-5] qcell_settling "$q C, 0.490151 fC by hand"
report [near [modelfit::cap_fit 1e-15 0.1] 1e-14 1e-12] cap_fit_known "1 fC over 0.1 V = 10 fF"
report [near [modelfit::cap_fit -1e-15 -0.1] 1e-14 1e-12] cap_fit_negative "-1 fC over -0.1 V = 10 fF"
must_fail cap_fit_opposite {modelfit::cap_fit 1e-15 -0.1} {opposite}
must_fail cap_fit_zero {modelfit::cap_fit 1e-15 0} {opposite signs or none}

# ---- latch law ----
# t0 0.25 ns, tau 0.12 ns, vs 0.9 V: |dV| 0.07 -> 0.25 + 0.12 ln(12.857143) = 0.25 + 0.12 * 2.553900 = 0.556468 ns;
# 0.6 -> 0.25 + 0.12 ln(1.5) = 0.298656 ns.
lassign [modelfit::latch_fit 0.9 -0.07 0.556468e-9 0.6 0.298656e-9] t0 tau
report [expr {[near $t0 0.25e-9 1e-5] && [near $tau 0.12e-9 1e-5]}] latch_fit_known "t0 $t0 (2.5e-10), tau $tau (1.2e-10)"
must_fail latch_fit_swapped {modelfit::latch_fit 0.9 0.6 0.298656e-9 -0.07 0.556468e-9} {0 < \|dv1\| < \|dv2\|}
must_fail latch_fit_later {modelfit::latch_fit 0.9 0.07 0.298656e-9 0.6 0.556468e-9} {decides later}

# ---- error figures, the worse of two ----
report [expr {[near [modelfit::error_pct 110 100] 10.0 1e-9] && [near [modelfit::error_pct 90 100] 10.0 1e-9]}] error_pct_known "10 % either way"
report [expr {[near [modelfit::error_pct 200 100] 100.0 1e-9] && [near [modelfit::error_pct 100 200] 50.0 1e-9]}] error_pct_base \
    "model 200 against 100: 100 %; 100 against 200: 50 % (the transistors' figure is the base)"
must_fail error_pct_zero {modelfit::error_pct 1 0} {is 0}
must_fail error_pct_garbled {modelfit::error_pct nan 1} {not a finite}
report [expr {[modelfit::worse low {a 3 b 2}] eq {b 2} && [modelfit::worse low {b 2 a 3}] eq {b 2}}] worse_low "the lower, in both orders"
report [expr {[modelfit::worse high {a 3 b 2}] eq {a 3} && [modelfit::worse high {b 2 a 3}] eq {a 3}}] worse_high "the higher, in both orders"
must_fail worse_odd {modelfit::worse low {a 3 b}} {needs}

# ---- log reader ----
set log "t_dec1 = 5.1518E-10\nt_dec1                =  5.151800e-10\nx = 1\n"
set f [modelfit::figures $log {t_dec1 x}]
report [expr {[near [dict get $f t_dec1] 5.1518e-10 1e-9] && [dict get $f x] == 1}] figures_alike "a measure printed twice alike is one figure"
must_fail figures_two_values {modelfit::figures "a = 1\na = 2\n" a} {two values}
must_fail figures_missing {modelfit::figures "a = 1\n" {a b}} {b not printed}
must_fail figures_sentinel {modelfit::figures "a = -1.5e30\n" a} {sentinel}
must_fail figures_not_number {modelfit::figures "a = nan\n" a} {not a finite}

# ---- parameter files (the reader and writer of tools/modelfit.tcl) ----
set hand [file join $root tests cases model_hand.params]
set p [modelfit::read_params $hand]
report [expr {[dict size $p] == [llength $modelfit::names] && [dict get $p r_ref] == 80e3}] read_params_hand "[dict size $p] parameters, r_ref [dict get $p r_ref]"
set rt [file join $work roundtrip.params]
modelfit::write_params $rt $p {"test"}
set back [modelfit::read_params $rt]
set same 1
dict for {k v} $p {
    if {![near [dict get $back $k] $v 1e-6]} {
        set same 0
    }
}
report $same write_read_roundtrip "every parameter written and read back within 1e-6"
set base [readtext $hand]
set bad [dict create \
    missing_name   [regsub -line {^r_on = .*$} $base {}] \
    unknown_name   "$base\nr_off = 1\n" \
    twice          "$base\nr_on = 1\n" \
    garbled_line   [regsub -line {^r_on = .*$} $base {r_on 20e3}] \
    garbled_value  [regsub -line {^r_on = .*$} $base {r_on = 20k}] \
    empty_value    [regsub -line {^r_on = .*$} $base {r_on =}]]
set patterns {missing_name {missing} unknown_name {unknown} twice {twice} garbled_line {not 'name = } garbled_value {not 'name = } empty_value {not 'name = }}
dict for {k text} $bad {
    set path [file join $work bad_$k.params]
    writetext $path $text
    dict set badpaths $k $path
    must_fail read_params_$k {modelfit::read_params $path} [dict get $patterns $k]
}
must_fail read_params_no_file {modelfit::read_params [file join $work none.params]} {not found}
must_fail write_params_missing {modelfit::write_params [file join $work w.params] [dict remove $p r_on] {}} {r_on missing}
must_fail write_params_unknown {modelfit::write_params [file join $work w.params] [dict set p r_off 1] {}} {unknown parameter}

# ---- the transient measures (tools/modeldeck.tcl) on plain sources, in ngspice ----
# Read 1 (E0 20 ns): WL1 30.0-30.2 ns (50 % at 30.1), PRE_N 40.1, SAE 50.0-50.4 (50.2), LAT 60.1;
# B falls from 1.8 V at 40.1 ns to 1.6 V at 50.2 ns, then to 0.2 V at 50.6 ns, A stays at 1.8:
# dV = B - A = -0.2 V at SAE; B - A reaches -0.9 V (vdd/2) when B = 0.9 V, 0.7 / 3.5 V/ns
# = 0.2 ns after SAE. Read 2 (E0 120 ns): edges 100 ns later; A falls to 1.5 V at SAE
# (150.2 ns), then to 0.3 V at 151.2 ns: dV = +0.3 V, B - A = 0.9 V when A = 0.9 V, 0.5 ns
# after SAE. Read 3 deck: A at 0.6 V at SAE (dV = 1.2 V, past vdd/2): decided at SAE (sign 2),
# or no crossing at all for a measure that wants one (sign 1): a failed measure.
source [file join $root tools modeldeck.tcl]
set src {* modeldeck test: two reads of plain sources
VDD vddm 0 1.8
VWL1 wl1 0 PWL(0 0 30n 0 30.2n 1.8 90n 1.8 90.2n 0)
VWL0 wl0 0 PWL(0 0 130n 0 130.2n 1.8 190n 1.8 190.2n 0)
VPR pre_n 0 PWL(0 0 40n 0 40.2n 1.8 90n 1.8 90.2n 0 140n 0 140.2n 1.8 190n 1.8 190.2n 0)
VSA sae 0 PWL(0 0 50n 0 50.4n 1.8 90n 1.8 90.2n 0 150n 0 150.4n 1.8 190n 1.8 190.2n 0)
VLA lat 0 PWL(0 0 60n 0 60.2n 1.8 80n 1.8 80.2n 0 160n 0 160.2n 1.8 180n 1.8 180.2n 0)
VB b 0 PWL(0 1.8 40.1n 1.8 50.2n 1.6 50.6n 0.2 80n 0.2 90n 1.8)
RA a 0 1k
RB b 0 1k
}
set a2 {VA a 0 PWL(0 1.8 140.1n 1.8 150.2n 1.5 151.2n 0.3 195n 0.3)}
set a3 {VA a 0 PWL(0 1.8 140.1n 1.8 150.2n 0.6 151.2n 0.3 195n 0.3)}
set saves {v(wl0) v(wl1) v(pre_n) v(sae) v(lat) v(vddm) v(a) v(b)}
set names {t_wl1 t_pre1 t_sae1 t_lat1 dv1 t_dec1 t_wl2 t_pre2 t_sae2 t_lat2 dv2 t_dec2}
set m [modeldeck::readmeas 1 20 wl1 -1][modeldeck::readmeas 2 120 wl0 1]
if {[catch {modeldeck::run $work deck_known "$src$a2\n[modeldeck::trancontrol $saves $m $names 200e-9 a b]" $names 200e-9} g]} {
    report 0 modeldeck_known $g
} else {
    set want {t_wl1 30.1e-9 t_pre1 40.1e-9 t_sae1 50.2e-9 t_lat1 60.1e-9 dv1 -0.2 t_dec1 0.2e-9
              t_wl2 130.1e-9 t_pre2 140.1e-9 t_sae2 150.2e-9 t_lat2 160.1e-9 dv2 0.3 t_dec2 0.5e-9}
    set bad {}
    dict for {k v} $want {
        if {abs([dict get $g $k] - $v) > 1e-3 * abs($v) + 1e-13} {
            lappend bad "$k [dict get $g $k] ($v)"
        }
    }
    report [expr {![llength $bad]}] modeldeck_known [expr {[llength $bad] ? [join $bad {; }] : "edges, dV -0.2/+0.3 V, decisions 0.2/0.5 ns as by hand"}]
}
set m [modeldeck::readmeas 2 120 wl0 2]
set n2 {t_sae2 dv2 t_dec2}
if {[catch {modeldeck::run $work deck_sat "$src$a3\n[modeldeck::trancontrol $saves $m $n2 200e-9 a b]" $n2 200e-9} g]} {
    report 0 modeldeck_saturated $g
} else {
    report [expr {abs([dict get $g dv2] - 1.2) < 1e-3 && [dict get $g t_dec2] == 0}] modeldeck_saturated "dV [dict get $g dv2] V, decision [dict get $g t_dec2] (1.2 V, 0)"
}
set m [modeldeck::readmeas 2 120 wl0 1]
must_fail modeldeck_no_crossing {modeldeck::run $work deck_nocross "$src$a3\n[modeldeck::trancontrol $saves $m $n2 200e-9 a b]" $n2 200e-9} {failed measure.*t_x2}
must_fail modeldeck_missing_figure {modeldeck::run $work deck_missing "$src$a2\n[modeldeck::trancontrol $saves [modeldeck::readmeas 2 120 wl0 1] {t_sae2 dv2 t_dec2 t_other} 200e-9 a b]" {t_sae2 dv2 t_dec2 t_other} 200e-9} {t_other}
must_fail modeldeck_bad_node {modeldeck::run $work deck_badnode "$src$a2\n[modeldeck::trancontrol $saves [modeldeck::readmeas 2 120 wl7 1] $n2 200e-9 a b]" $n2 200e-9} {error|failed}
set bp [modeldeck::breakpoints {50.1}]
regexp {PWL\(([^)]*)\)} $bp -> pw
set pw [regexp -all -inline {\S+} $pw]
report [expr {[llength $pw] == 2 * 92 && [lindex $pw 2] eq "49.900n" && [lindex $pw end-1] eq "51.700n" && [lindex $pw 4] eq "49.920n"}] \
    modeldeck_breakpoints "[expr {[llength $pw] / 2}] corners, [lindex $pw 2] to [lindex $pw end-1] (49.900n to 51.700n every 20 ps, after 0)"

# ---- the sweep record's collector (tools/model_sweep.tcl) ----
set sd [file join $work sweep]
file delete -force $sd
file mkdir $sd
foreach c {tt ss ff sf fs} {
    set t ""
    foreach rg {normal verify} {
        for {set k 0} {$k < 14} {incr k} {
            append t "sweep $rg [expr {5e3 * pow(2, $k)}] 30.6 0.4\n"
        }
    }
    writetext [file join $sd model_sweep_$c.txt] $t
}
set t ""
for {set k 0} {$k < 7} {incr k} {
    append t "point normal 5000 30.6 [expr {$k ? 0.3 : 0}]\n"
}
writetext [file join $sd points_tt.txt] $t
set csv [file join $work sweep.csv]
lassign [run_tool $work tools/model_sweep.tcl $sd $csv "run X"] status out err
set lines [split [string trim [readtext $csv]] \n]
report [expr {$status == 0 && [llength $lines] == 6 + 5 * 28 + 7 && [lindex $lines 4] eq "# run X"
              && [lindex $lines 6] eq "model,tt,normal,5000.0,30.6,0.4" && [lindex $lines end] eq "transistors,tt,normal,5000,30.6,0.3"}] \
    sweep_collect "exit $status, [llength $lines] lines (153), first row '[lindex $lines 6]', last '[lindex $lines end]'"
file delete $csv
file rename [file join $sd model_sweep_sf.txt] [file join $sd gone.txt]
lassign [run_tool $work tools/model_sweep.tcl $sd $csv "run X"] status out err
report [expr {$status == 1 && [regexp {model_sweep_sf.txt not found} $err] && ![file exists $csv]}] sweep_missing_corner "exit $status: $err"
file rename [file join $sd gone.txt] [file join $sd model_sweep_sf.txt]
writetext [file join $sd points_tt.txt] "point normal 5000 30.6\n"
lassign [run_tool $work tools/model_sweep.tcl $sd $csv "run X"] status out err
report [expr {$status == 1 && [regexp {line 1: not} $err] && ![file exists $csv]}] sweep_garbled "exit $status: $err"

# ---- the model in Icarus ----
set vvp_test [file join $work model_test.vvp]
set vvp_tb [file join $work model_tb.vvp]
if {[catch {exec iverilog -g2012 -Wall -s model_test -o $vvp_test tests/model/model_test.sv rtl/otp_model.sv 2>@1} msg]} {
    report 0 iverilog_model_test $msg
    summary
}
if {[catch {exec iverilog -g2012 -Wall -s model_tb -o $vvp_tb benches/model_tb.sv rtl/otp_model.sv 2>@1} msg]} {
    report 0 iverilog_model_tb $msg
    summary
}

# Runs vvp; returns {status output}.
proc vvp {args} {
    set status 0
    if {[catch {exec vvp -n {*}$args 2>@1} out eopts]} {
        set ec [dict get $eopts -errorcode]
        set status [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
        regsub {(^|\n)child process exited abnormally$} $out {} out
    }
    return [list $status $out]
}

# The model's own checks: one PASS or FAIL line each, all expected.
proc model_checks {tag want args} {
    lassign [vvp {*}$args] status out
    set n 0
    foreach line [split $out \n] {
        if {[regexp {^(PASS|FAIL) (\S+): (.*)$} $line -> verdict name detail]} {
            report [expr {$verdict eq "PASS"}] ${tag}_$name $detail
            incr n
        }
    }
    report [expr {$status == 0 && $n == $want}] ${tag}_complete "exit $status, $n checks of $want"
}
set cells [file join $work cells.txt]
set f [open $cells w]
puts $f "# cells: row 0 column 0 5 kOhm, row 1 column 1 580 kOhm, the rest 1 GOhm"
for {set k 0} {$k < 256} {incr k} {
    puts $f [expr {$k == 0 ? "5e3" : ($k == 17 ? "580e3  # row 1, column 1" : "1e9")}]
}
close $f
model_checks model 17 $vvp_test +otp_params=$hand +cells=$cells
set late [file join $work late.params]
writetext $late [regsub -line {^tau_n = .*$} $base {tau_n = 5e-9}]
model_checks late 4 $vvp_test +otp_params=$late +late

# Bench model's driver on the hand-worked file: trips 1580 and 80 kOhm (header of the file),
# decisions 0.42634 ns (1 GOhm) and, for 500 kOhm, I = 0.3 / 520k = 0.576923 uA,
# dV = 0.389423 V, 0.2 + 0.1 ln(0.9 / 0.389423) = 0.283776 ns; access: word line at E1, LAT at
# E4 (30 ns later) + t_out1 0.5 ns = 30.5 ns.
lassign [vvp $vvp_tb +otp_params=$hand] status out
if {[catch {modelfit::figures $out {t_access_model_ns t_decide_500k_model_ns t_decide_1g_model_ns r_trip_normal_model_kohm r_trip_verify_model_kohm}} fig]} {
    report 0 model_tb_figures "$fig (exit $status)"
} else {
    report [near [dict get $fig r_trip_normal_model_kohm] 1580 5e-4] model_tb_trip_normal "[dict get $fig r_trip_normal_model_kohm] kOhm, 1580 by hand"
    report [near [dict get $fig r_trip_verify_model_kohm] 80 5e-4] model_tb_trip_verify "[dict get $fig r_trip_verify_model_kohm] kOhm, 80 by hand"
    report [near [dict get $fig t_decide_500k_model_ns] 0.283776 1e-4] model_tb_decide_500k "[dict get $fig t_decide_500k_model_ns] ns, 0.283776 by hand"
    report [near [dict get $fig t_decide_1g_model_ns] 0.42634 1e-4] model_tb_decide_1g "[dict get $fig t_decide_1g_model_ns] ns, 0.42634 by hand"
    report [near [dict get $fig t_access_model_ns] 30.5 1e-5] model_tb_access "[dict get $fig t_access_model_ns] ns, 30.5 by hand"
}

# Parameter files that must stop the model: vvp exits non-zero with the model's message.
foreach {k pattern} {missing_name {parameter 'r_on' missing} unknown_name {unknown parameter 'r_off'}
                     twice {'r_on' given twice} garbled_line {not 'name = value'} garbled_value {'20k' is not a number}
                     empty_value {not 'name = value'}} {
    lassign [vvp $vvp_tb +otp_params=[dict get $badpaths $k]] status out
    report [expr {$status != 0 && [regexp -- $pattern $out] && ![regexp {_model_ns = } $out]}] model_fatal_$k "exit $status: [string range $out 0 200]"
}
lassign [vvp $vvp_tb +otp_params=[file join $work none.params]] status out
report [expr {$status != 0 && [regexp {not found} $out]}] model_fatal_no_file "exit $status: [string range $out 0 200]"
lassign [vvp $vvp_tb] status out
report [expr {$status != 0 && [regexp {no parameter file} $out]}] model_fatal_no_plusarg "exit $status: [string range $out 0 200]"
set badcells [file join $work badcells.txt]
writetext $badcells "5e3\nfive\n"
lassign [vvp $vvp_test +otp_params=$hand +cells=$badcells] status out
report [expr {$status != 0 && [regexp {'five' is not a resistance} $out]}] model_fatal_bad_cells "exit $status: [string range $out 0 200]"
writetext $badcells "5e3\n1e9\n"
lassign [vvp $vvp_test +otp_params=$hand +cells=$badcells] status out
report [expr {$status != 0 && [regexp {holds 2 cells, not 256} $out]}] model_fatal_short_cells "exit $status: [string range $out 0 200]"

# ---- bench model's fallback (benches/model.tcl, design note N47) ----
# The bench run whole with a stand-in for ngspice on PATH (tests/model/fake_ngspice.tcl): the
# block simulations' figures of a run at tt (tests/cases/model_fake_tt.txt) and the two trip
# searches on known trips, inside or outside their brackets (normal 300k to 20 MOhm, verify 20k
# to 1 MOhm, from the bodies). Icarus runs the real model on the parameters fitted from them.
set fakebin [file join $work fakebin]
file mkdir $fakebin
writetext [file join $fakebin ngspice] "#!/bin/sh\nexec tclsh [file join $root tests model fake_ngspice.tcl] \"\$@\"\n"
file attributes [file join $fakebin ngspice] -permissions 0755
set figlines {t_access_ns t_decide_500k_ns t_decide_1g_ns r_trip_normal_kohm r_trip_verify_kohm
    t_access_model_ns t_decide_500k_model_ns t_decide_1g_model_ns r_trip_normal_model_kohm
    r_trip_verify_model_kohm dv_500k_v dv_500k_model_v access_error_pct decide_500k_error_pct
    decide_1g_error_pct trip_normal_error_pct trip_verify_error_pct}
# Runs the bench with the trips given (ohms); returns {status figures stdout stderr}, figures a
# dict of the "name = number" lines, each name once (a name printed twice is an entry "twice").
proc fallback {name rn rv {noconv ""}} {
    global work fakebin root
    set dir [file join $work fallback_$name]
    file delete -force $dir
    set vars [dict create PATH "$fakebin:$::env(PATH)" SIGNOFF_DIR $dir \
        SIGNOFF_HEADER [file join $root tests cases model_fake_header.spice] \
        SIGNOFF_NETLIST [file join $root tests cases model_fake_slice.spice] \
        SIGNOFF_CORNER tt SIGNOFF_VDD 1.8 SIGNOFF_TEMP 27 \
        FAKE_FIGURES [file join $root tests cases model_fake_tt.txt] \
        FAKE_TRIP_NORMAL $rn FAKE_TRIP_VERIFY $rv FAKE_TRIP_NOCONV $noconv \
        MODEL_PARAMS_ONLY "" MODEL_SWEEP_DIR "" SIGNOFF_SEED ""]
    with_env $vars {
        lassign [run_tool $work benches/model.tcl] status out err
    }
    set figs [dict create]
    foreach l [split $out \n] {
        if {[regexp {^([a-z0-9_]+) = (\S+)$} $l -> k v]} {
            if {[dict exists $figs $k]} {
                dict set figs twice $k
            }
            dict set figs $k $v
        }
    }
    return [list $status $figs $out $err]
}
# The figures printed are those expected, each once; the trips within the search's resolution
# (0.5 %) of the stand-in's, and each trip's error taken against it.
proc expect_bench {name rn rv left} {
    global figlines
    lassign [fallback $name $rn $rv] status figs out err
    set want {}
    foreach k $figlines {
        if {$k ni $left} {
            lappend want $k
        }
    }
    set bad {}
    if {$status != 0} {
        lappend bad "exit $status: [string range $err 0 300]"
    }
    if {[lsort [dict keys $figs]] ne [lsort $want]} {
        lappend bad "figures [lsort [dict keys $figs]], expected [lsort $want]"
    }
    foreach {tag k r m e} [list normal r_trip_normal_kohm $rn r_trip_normal_model_kohm trip_normal_error_pct \
                              verify r_trip_verify_kohm $rv r_trip_verify_model_kohm trip_verify_error_pct] {
        if {$k in $left} {
            if {![regexp "# trip $tag: no figure: bracket does not hold" $out]} {
                lappend bad "no line '# trip $tag: no figure: bracket does not hold'"
            }
            continue
        }
        if {![dict exists $figs $k] || ![dict exists $figs $e]} {
            continue
        }
        set got [dict get $figs $k]
        if {abs($got / ($r / 1e3) - 1) > 0.005} {
            lappend bad "$k $got, the stand-in's trip [expr {$r / 1e3}] kOhm"
        }
        set pct [expr {abs([dict get $figs $m] - $got) / $got * 100}]
        if {abs([dict get $figs $e] - $pct) > 1e-3 * $pct + 1e-3} {
            lappend bad "$e [dict get $figs $e], [format %.4g $pct] from the trips printed"
        }
    }
    report [expr {![llength $bad]}] fallback_$name [expr {[llength $bad] ? [join $bad {; }] : "exit 0, [dict size $figs] figures; [regexp -all -inline -line {^# trip .*$} $out]"}]
}
# Both trips inside their brackets: every figure.
expect_bench both_inside 2.5e6 90e3 {}
# The verify trip above its bracket (hi reads 1), the normal one below its bracket (lo reads 0),
# both: only those trips and their errors are left out.
expect_bench verify_outside 2.5e6 3e6 {r_trip_verify_kohm trip_verify_error_pct}
expect_bench normal_outside 100e3 90e3 {r_trip_normal_kohm trip_normal_error_pct}
expect_bench both_outside 25e6 10e3 {r_trip_normal_kohm trip_normal_error_pct r_trip_verify_kohm trip_verify_error_pct}
# Any other failure of a search ends the bench: exit 1, no figure.
lassign [fallback noconv 2.5e6 90e3 verify] status figs out err
report [expr {$status == 1 && ![dict size $figs] && [regexp {trip verify: .*no bracket within the resolution} $err]}] \
    fallback_other_failure "exit $status, [dict size $figs] figures, stderr '[string range $err 0 200]'"

summary
