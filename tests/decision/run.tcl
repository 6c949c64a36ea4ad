# Tests of tools/decision.tcl, the measurement of bench decision: the line D(x), D between and
# beyond reads, the offset at the flip, mean and sigma, and the margins in sigma of the offset;
# and of the bench itself (benches/decision.tcl) run whole with a stand-in for ngspice
# (tests/decision/fake_ngspice.tcl). Answers are worked by hand here.
#
#   tclsh tests/decision/run.tcl [WORKDIR]      (default build/tests/decision)
#
# Prints one line a case and "N passed, N failed" last; exits 1 on any failure.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set work [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build tests decision]}]]
cd $root
file mkdir $work
source [file join $root tests harness.tcl]
source [file join $root tools decision.tcl]

# Each value of got within tol (absolute) of want, element by element.
proc near {got want tol} {
    if {[llength $got] != [llength $want]} {
        return 0
    }
    foreach g $got w $want {
        if {![string is double -strict $g] || abs($g - $w) > $tol} {
            return 0
        }
    }
    return 1
}

# ---- decision::fit ----
# D = -0.05 + 0.06 x at x 0.5, 1, 2, 3: -0.02, 0.01, 0.07, 0.13. A factor of 2 or a swapped sign
# on either coefficient is off by at least 0.05.
set line {{0.5 -0.02} {1 0.01} {2 0.07} {3 0.13}}
expect_value "fit, points of a line" {decision::fit $line} {-0.05 0.06} 1e-12
expect_value "fit, points in reverse order" {decision::fit [lreverse $line]} {-0.05 0.06} 1e-12
# Two points: the line through them.
expect_value "fit, two points" {decision::fit {{0.5 -0.02} {2 0.07}}} {-0.05 0.06} 1e-12
# Least squares, not the line through the ends: (0, 0), (1, 0), (2, 3): n 3, sx 3, sd 3, sxx 5,
# sxd 6; b = (3*6 - 3*3) / (3*5 - 9) = 1.5, a = (3 - 1.5*3) / 3 = -0.5 (the ends give 0, 1.5).
expect_value "fit, least squares" {decision::fit {{0 0} {1 0} {2 3}}} {-0.5 1.5} 1e-12
# Reads {x d out}: the third value is not read.
expect_value "fit, reads with their answer" {decision::fit {{0.5 -0.02 0} {2 0.07 1}}} {-0.05 0.06} 1e-12
expect_error "fit, one point" {decision::fit {{0.5 -0.02}}} "*needs two points, not 1*"
expect_error "fit, no point" {decision::fit {}} "*needs two points, not 0*"
expect_error "fit, points at one x" {decision::fit {{1 -0.02} {1 0.07} {1 0.01}}} "*share one column current*"
expect_error "fit, garbled D" {decision::fit {{0.5 -0.02} {2 0.0.7}}} "*D is not a finite number*"
expect_error "fit, garbled x" {decision::fit {{0.5 -0.02} {2x 0.07}}} "*x is not a finite number*"
expect_error "fit, nan" {decision::fit {{0.5 -0.02} {2 nan}}} "*not a finite number*"
expect_error "fit, a point of one value" {decision::fit {{0.5 -0.02} {2}}} "*a point is {x d ...}*"

# ---- decision::at ----
# Reads (0, 0), (1, 1), (2, 0), (3, 3): a kinked D, so that a wrong pair of reads shows.
# Between: 0.5 -> 0.5, 1.5 -> 0.5, 2.5 -> 1.5; at a read: 2 -> 0. Beyond: below through
# (0, 0), (1, 1): -1 -> -1; above through (2, 0), (3, 3): 4 -> 3 + 3 = 6.
set kink {{0 0} {1 1} {2 0} {3 3}}
set shuffled {{2 0} {0 0} {3 3} {1 1}}
foreach {x want} {0.5 0.5 1.5 0.5 2.5 1.5 2 0 -1 -1 4 6} {
    expect_value "at $x, sorted" {decision::at $kink $x} $want 1e-12
    expect_value "at $x, unsorted" {decision::at $shuffled $x} $want 1e-12
    expect_value "at $x, reverse" {decision::at [lreverse $kink] $x} $want 1e-12
}
# The bench's line D = -0.06 + 0.06 x from two reads: D(0.5) -30 mV, D(2) +60 mV, between
# reads at 0.4 and 1.2 (below and above x = 0.5), and beyond them (x = 2).
expect_value "at 0.5, between two reads" {decision::at {{0.4 -0.036} {1.2 0.012}} 0.5} -0.03 1e-12
expect_value "at 2, beyond the reads" {decision::at {{1.2 0.012} {0.4 -0.036}} 2} 0.06 1e-12
expect_error "at, garbled D" {decision::at {{0 0} {1 abc}} 0.5} "*D is not a finite number*"
expect_error "at, garbled x" {decision::at {{0 0} {1 1}} 0..5} "*x is not a finite number*"
expect_error "at, inf" {decision::at {{0 0} {1 inf}} 0.5} "*not a finite number*"
expect_error "at, a single x" {decision::at {{1 0} {1 2}} 0.5} "*two column currents*"
expect_error "at, a single read" {decision::at {{1 0}} 0.5} "*two column currents*"
expect_error "at, a point of one value" {decision::at {{0 0} {1}} 0.5} "*a point is {x d ...}*"

# ---- decision::offset ----
# Reads {x D out}: "0" at 0.5 (-20 mV) and 0.9 (+4 mV), "1" at 1.3 (+20 mV) and 2 (+70 mV). The
# flip lies between 0.9 and 1.3: at x = 1.1, straight between them, D = 4 + 16 * 0.5 = 12 mV
# (the least-squares line of the four gives 14.1 mV, x0's D 4 mV, x1's 20 mV).
set reads {{0.5 -0.02 0} {0.9 0.004 0} {1.3 0.020 1} {2 0.07 1}}
expect_value "offset, flip between two reads" {decision::offset $reads} {0.012 0.9 1.3} 1e-12
expect_value "offset, reads in reverse order" {decision::offset [lreverse $reads]} {0.012 0.9 1.3} 1e-12
expect_value "offset, reads shuffled" {decision::offset [lmap i {2 0 3 1} {lindex $reads $i}]} {0.012 0.9 1.3} 1e-12
# Below zero: "0" at 0.4 (-36 mV), "1" at 0.6 (-24 mV): x 0.5, D -30 mV.
expect_value "offset, negative" {decision::offset {{0.6 -0.024 1} {0.2 -0.048 0} {0.4 -0.036 0}}} {-0.03 0.4 0.6} 1e-12
expect_error "offset, no \"0\"" {decision::offset {{0.5 -0.02 1} {2 0.07 1}}} "*no read gave a \"0\"*"
expect_error "offset, no \"1\"" {decision::offset {{0.5 -0.02 0} {2 0.07 0}}} "*no read gave a \"1\"*"
expect_error "offset, a \"1\" below a \"0\"" {decision::offset {{0.5 -0.02 1} {0.9 0.004 0} {2 0.07 1}}} "*not monotonic*"
expect_error "offset, \"0\" and \"1\" at one x" {decision::offset {{0.9 0.004 0} {0.9 0.004 1}}} "*not monotonic*"
expect_error "offset, an answer of 2" {decision::offset {{0.5 -0.02 0} {2 0.07 2}}} "*0 or 1, not '2'*"
expect_error "offset, an answer of yes" {decision::offset {{0.5 -0.02 0} {2 0.07 yes}}} "*0 or 1, not 'yes'*"
expect_error "offset, a read with two values" {decision::offset {{0.5 -0.02 0} {2 0.07}}} "*a read is {x d out}*"
expect_error "offset, garbled D" {decision::offset {{0.5 -0.02 0} {2 0,07 1}}} "*D is not a finite number*"

# ---- decision::stats ----
# 2 4 4 4 5 5 7 9: mean 5, squares about it 9+1+1+1+0+0+4+16 = 32, sigma sqrt(32/7) = 2.13809
# (over n, 2, is wrong).
expect_value "stats, mean and sample sigma" {decision::stats {2 4 4 4 5 5 7 9}} [list 5.0 [expr {sqrt(32.0 / 7)}]] 1e-12
expect_value "stats, reverse order" {decision::stats {9 7 5 5 4 4 4 2}} [list 5.0 [expr {sqrt(32.0 / 7)}]] 1e-12
# -3 mV, +1 mV: mean -1 mV, sigma sqrt(8e-6) = 2.828 mV.
expect_value "stats, two values" {decision::stats {-0.003 0.001}} [list -0.001 [expr {sqrt(8e-6)}]] 1e-15
expect_error "stats, one value" {decision::stats {0.004}} "*two values, not 1*"
expect_error "stats, none" {decision::stats {}} "*two values, not 0*"
expect_error "stats, garbled" {decision::stats {0.004 4e-3x 0.002}} "*not a finite number*"
expect_error "stats, nan" {decision::stats {0.004 NaN}} "*not a finite number*"

# ---- decision::margins ----
# Draws {os dlo dhi}, volts; offsets 2, 4, 6 mV in every case below: sigma 2 mV.
# Low side the worse: dlo -26, -30, -28 mV (mean -28), dhi 40, 42, 38 mV (mean 40); os mean
# 4 mV. margin0 (4 + 28) / 2 = 16, margin1 (40 - 4) / 2 = 18, margin 16. Single draws: os - dlo
# 28, 34, 34 mV (worst0 28 mV, first), dhi - os 38, 38, 32 mV (worst1 32 mV, last).
set low {{0.002 -0.026 0.040} {0.004 -0.030 0.042} {0.006 -0.028 0.038}}
set keys {os_mean os_sigma dlo_mean dhi_mean margin0 margin1 margin worst0 worst1}
proc picks {m keys} { lmap k $keys {dict get $m $k} }
set want_low {0.004 0.002 -0.028 0.040 16 18 16 0.028 0.032}
expect_value "margins, low side worse" {picks [decision::margins $low] $keys} $want_low 1e-9
expect_value "margins, low side worse, reverse order" {picks [decision::margins [lreverse $low]] $keys} $want_low 1e-9
# High side the worse: os 22, 24, 26 mV (mean 24, sigma 2), dlo -28, -30, -26 mV (mean -28),
# dhi 40, 44, 36 mV (mean 40). margin0 (24 + 28) / 2 = 26, margin1 (40 - 24) / 2 = 8, margin 8.
# os - dlo 50, 54, 52 mV (worst0 50, first); dhi - os 18, 20, 10 mV (worst1 10, last).
set high {{0.022 -0.028 0.040} {0.024 -0.030 0.044} {0.026 -0.026 0.036}}
set want_high {0.024 0.002 -0.028 0.040 26 8 8 0.050 0.010}
expect_value "margins, high side worse" {picks [decision::margins $high] $keys} $want_high 1e-9
expect_value "margins, high side worse, reverse order" {picks [decision::margins [lreverse $high]] $keys} $want_high 1e-9
# Sign: the low case's offsets 10 mV lower (towards the "0" side, -8, -6, -4 mV): margin0
# (-6 + 28) / 2 = 11 (less than 16), margin1 (40 + 6) / 2 = 23; 34 mV lower (-32, -30, -28 mV,
# mean -30, below the low limit's D): margin0 (-30 + 28) / 2 = -1, the margin.
set lower [lmap d $low {lset d 0 [expr {[lindex $d 0] - 0.010}]}]
expect_value "margins, offset towards the \"0\" side" {picks [decision::margins $lower] {margin0 margin1 margin}} {11 23 11} 1e-9
set below [lmap d $low {lset d 0 [expr {[lindex $d 0] - 0.034}]}]
expect_value "margins, offset below the low limit" {picks [decision::margins $below] {margin0 margin}} {-1 -1} 1e-9
expect_error "margins, identical offsets" {decision::margins {{0.004 -0.026 0.040} {0.004 -0.030 0.042}}} "*do not vary*"
expect_error "margins, a draw with two values" {decision::margins {{0.002 -0.026 0.040} {0.004 -0.030}}} "*a draw is {os dlo dhi}*"
expect_error "margins, one draw" {decision::margins {{0.002 -0.026 0.040}}} "*two draws, not 1*"
expect_error "margins, garbled" {decision::margins {{0.002 -0.026 0.040} {0.004 -0.03o 0.042}}} "*not a finite number*"

# ---- the bench run whole (benches/decision.tcl) ----
# The stand-in's model (tests/decision/fake_ngspice.tcl): x = 0.2 + 2e5 g, D = -0.06 + 0.06 x.
# Calibration reads x 0.2 (1 GOhm) and 0.4 (1 MOhm): slope 2e5, the limits at g 1.5 uS (x 0.5)
# and 9 uS (x 2). D is linear in x, so D(0.5) = -30 mV and D(2) = +60 mV exactly. The six
# halvings of [0.5, 2] leave brackets 1.5/64 wide in x, 1.40625 mV in D (a resolution of half
# that, 0.70 mV); the stand-in's offsets sit at their midpoints, -30 + 1.40625 (m + 0.5) mV, where
# the bisection's answer is the offset itself (to the deck's 6-digit resistances, 1e-4 mV):
#   low:  m 22, 20, 24, 26: 1.640625, -1.171875, 4.453125, 7.265625 mV; mean 3.046875 mV,
#         deviations 1.40625 mV (-1, -3, 1, 3) -> sigma 1.40625 sqrt(20/3) = 3.630922 mV;
#         margin0 (3.046875 + 30) / 3.630922 = 9.10147, margin1 (60 - 3.046875) / 3.630922
#         = 15.6855, margin 9.10147; worst draws 30 - 1.171875 = 28.828125 and
#         60 - 7.265625 = 52.734375 mV.
#   high: m 52, 50, 54, 56: 43.828125, 41.015625, 46.640625, 49.453125 mV; mean 45.234375,
#         sigma 3.630922 mV; margin0 75.234375 / 3.630922 = 20.7205, margin1 14.765625 /
#         3.630922 = 4.06664, margin 4.06664; worst draws 71.015625 and 10.546875 mV.
set fake [file join $root tests decision fake_ngspice.tcl]
set ngs [list tclsh $fake]
set sigma [expr {1.40625 * sqrt(20.0 / 3)}]
set low_os {0.001640625 -0.001171875 0.004453125 0.007265625}
set high_os {0.043828125 0.041015625 0.046640625 0.049453125}
set want_low [dict create offset_mean_mv 3.046875 offset_sigma_mv $sigma d_half_mv -30 d_2x_mv 60 \
    d_half_sigma_mv 0 d_2x_sigma_mv 0 \
    margin0_sigma [expr {33.046875 / $sigma}] margin1_sigma [expr {56.953125 / $sigma}] \
    margin_sigma [expr {33.046875 / $sigma}] worst_draw0_mv 28.828125 worst_draw1_mv 52.734375 draws 4]
set want_high [dict create offset_mean_mv 45.234375 offset_sigma_mv $sigma d_half_mv -30 d_2x_mv 60 \
    d_half_sigma_mv 0 d_2x_sigma_mv 0 \
    margin0_sigma [expr {75.234375 / $sigma}] margin1_sigma [expr {14.765625 / $sigma}] \
    margin_sigma [expr {14.765625 / $sigma}] worst_draw0_mv 71.015625 worst_draw1_mv 10.546875 draws 4]

# Runs the bench in WORK/bench_NAME with the environment of a signoff run, changed by the dict
# vars (an empty value unsets one); returns {status figures stdout stderr}.
proc bench {name {vars {}} {args_ {}}} {
    global work root ngs
    set dir [file join $work bench_$name]
    file delete -force $dir
    file mkdir $dir
    set vars0 [dict create SIGNOFF_DIR [file join $dir run] \
        SIGNOFF_HEADER [file join $root tests cases model_fake_header.spice] \
        SIGNOFF_NETLIST [file join $root tests cases decision_slice.spice] \
        SIGNOFF_CORNER tt SIGNOFF_VDD 1.8 SIGNOFF_TEMP 27 SIGNOFF_SEED "" \
        FAKE_DEC_MODE "" FAKE_DEC_OFFSETS "" FAKE_DEC_AT ""]
    set vars0 [dict merge $vars0 $vars]
    if {$args_ eq ""} {
        set args_ [list -slices 4 -ngspice $ngs]
    }
    with_env $vars0 {
        lassign [run_tool $dir benches/decision.tcl {*}$args_] status out err
    }
    set figs [dict create]
    foreach l [split $out \n] {
        if {[regexp {^([a-z0-9_]+) = (\S+)$} $l -> k v]} { dict set figs $k $v }
    }
    return [list $status $figs $out $err]
}
# Every figure of want printed, within tol mV (or sigma); the margins within 1e-4 relative.
proc expect_figures {name want vars} {
    lassign [bench $name $vars] status figs out err
    set ok [expr {$status == 0}]
    set got {}
    dict for {k w} $want {
        set tol [expr {[string match *_sigma $k] ? 1e-4 * abs($w) : 1e-3}]
        if {![dict exists $figs $k] || ![string is double -strict [dict get $figs $k]]
                || abs([dict get $figs $k] - $w) > $tol} {
            set ok 0
            lappend got "$k [expr {[dict exists $figs $k] ? [dict get $figs $k] : {none}}] (want [format %.6g $w])"
        }
    }
    report $ok bench_$name "exit $status[expr {[llength $got] ? ": [join $got {, }]" : ", every figure as worked"}]; $err"
    return [list $status $figs]
}
proc expect_fail {name vars pattern {args_ {}}} {
    lassign [bench $name $vars $args_] status figs out err
    report [expr {$status != 0 && [string match $pattern $err] && ![dict exists $figs margin_sigma]}] \
        bench_$name "exit $status: $err"
}

expect_figures low $want_low {}
# The deck's probes as tests/cases/decision_slice.spice names them (hierarchical).
set deck [readtext [file join $work bench_low run s00_g0.cir]]
set probes {"@m.xs0.xcl.xmcl.msky130_fd_pr__nfet_01v8[id]" "@m.xs3.xsa.xmdc.msky130_fd_pr__nfet_01v8[id]"
    "v(xs2.xsa.a)" "v(xs2.xsa.b)" ".ic v(xs1.xsa.y1)={vdd} v(xs1.xsa.y2)=0" "ROX0_3 af0_3 0 1e+09"}
set missing {}
foreach p $probes {
    if {[string first $p $deck] < 0} { lappend missing $p }
}
report [expr {[llength $missing] == 0}] bench_low_deck_probes "missing: [expr {[llength $missing] ? $missing : {none}}]"
# Two calibration steps, two at the limits, six halvings: ten decks, the last s09_half5.
set decks [lsort [glob -nocomplain -tails -directory [file join $work bench_low run] *.cir]]
report [expr {[llength $decks] == 10 && [lindex $decks end] eq "s09_half5.cir"}] bench_low_steps "decks: $decks"
# Each slice's own offset in the draws file, in the stand-in's order (a mixed-up slice shows).
set got {}
foreach l [split [readtext [file join $work bench_low run decision_draws.txt]] \n] {
    if {[regexp {^(\d+) (\S+) (\S+) (\S+)} $l -> k os dh d2]} { lappend got $os $dh $d2 }
}
set want {}
foreach os $low_os { lappend want $os -0.03 0.06 }
report [near $got $want 1e-6] bench_low_draws "got $got"
expect_figures low_reversed $want_low [dict create FAKE_DEC_OFFSETS [lreverse $low_os]]
expect_figures high $want_high [dict create FAKE_DEC_OFFSETS $high_os]
expect_figures high_reversed $want_high [dict create FAKE_DEC_OFFSETS [lreverse $high_os]]

# Faults of ngspice's log, each of which must stop the bench with no figure.
expect_fail sentinel {FAKE_DEC_MODE sentinel} "*slice 1: measure vb failed*"
expect_fail sentinel_late {FAKE_DEC_MODE sentinel FAKE_DEC_AT s07_half3.cir} "*slice 1: measure vb failed*s07_half3*"
expect_fail missing_slice {FAKE_DEC_MODE missing} "*slice 2 printed nothing*"
expect_fail twice {FAKE_DEC_MODE twice} "*slice 0 printed twice*"
expect_fail fewer_values {FAKE_DEC_MODE fewer} "*slice 1 printed 5 values, not 6*"
expect_fail garbled {FAKE_DEC_MODE garbled} "*slice 0: measure icl failed or not a number ('2.0e-0.8')*"
expect_fail short_transient {FAKE_DEC_MODE short} "*stopped short*"
expect_fail error_line {FAKE_DEC_MODE error} "*ngspice error*Error: no such vector*"
expect_fail measure_failed {FAKE_DEC_MODE measfail} "*measure tsae0 failed*"
expect_fail exit_status {FAKE_DEC_MODE status} "*exited with status 1*"
expect_fail unresolved {FAKE_DEC_MODE unresolved} "*slice 3: the latch has not resolved*"
expect_fail unresolved_late {FAKE_DEC_MODE unresolved FAKE_DEC_AT s09_half5.cir} "*slice 3: the latch has not resolved*s09_half5*"
expect_fail non_monotonic {FAKE_DEC_MODE nonmono} "*slice 1:*not monotonic*"
expect_fail no_reference {FAKE_DEC_MODE noref} "*slice 0: the reference current is not positive*"
expect_fail flat_column {FAKE_DEC_MODE flat} "*slice 0: the column current does not rise*"
expect_fail offset_above_reads {FAKE_DEC_MODE allzero} "*slice 0:*no read gave a \"1\"*"
# Equal offsets in every slice: no sigma.
expect_fail equal_offsets {FAKE_DEC_OFFSETS 0.001640625} "*offsets do not vary*"
# The run's setting.
expect_fail no_netlist_var {SIGNOFF_NETLIST ""} "*not set: SIGNOFF_NETLIST*"
expect_fail no_vars {SIGNOFF_DIR "" SIGNOFF_TEMP ""} "*not set: SIGNOFF_DIR, SIGNOFF_TEMP*"
expect_fail missing_netlist [dict create SIGNOFF_NETLIST [file join $root tests cases no_such_slice.spice]] "*netlist file not found*"
expect_fail missing_header [dict create SIGNOFF_HEADER [file join $root tests cases no_such_header.spice]] "*header file not found*"
expect_fail no_slice_subckt [dict create SIGNOFF_NETLIST [file join $root tests cases model_fake_header.spice]] "*no .subckt otp_slice*"
expect_fail garbled_vdd {SIGNOFF_VDD 1.8V} "*SIGNOFF_VDD is not a positive number*"
expect_fail missing_ngspice {} "*not found on PATH*" {-slices 4 -ngspice no_such_ngspice_here}
expect_fail one_slice {} "*-slices takes 2 to 64*" [list -slices 1 -ngspice $ngs]
expect_fail unknown_option {} "*usage*" [list -slices 4 -ngspice $ngs -seed 3]
expect_fail bad_range {} "*-range takes normal or verify*" [list -slices 4 -ngspice $ngs -range both]

summary
