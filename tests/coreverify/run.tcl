# Tests of tools/coreshift.tcl, the measurement of bench core_verify: the crossing of a
# differential between two reads, the shift from the column's trip, and the read of a DOUT; and
# of the bench itself run whole with a stand-in for ngspice (tests/coreverify/fake_ngspice.tcl).
# Answers are worked by hand here.
#
#   tclsh tests/coreverify/run.tcl [WORKDIR]      (default build/tests/coreverify)
#
# Prints one line a case and "N passed, N failed" last; exits 1 on any failure.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set work [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build tests coreverify]}]]
cd $root
file mkdir $work
source [file join $root tests harness.tcl]
source [file join $root tools coreshift.tcl]

proc near {a b tol} { expr {abs($a - $b) <= $tol * abs($b)} }

# Known answer: +3 mV at 90 kOhm, -1 mV at 110 kOhm. On ln(R) the crossing lies three quarters
# of the way from ln(90k): 90k * (110/90)^0.75 = 104.72 kOhm (a straight line in R gives 105 kOhm,
# a swapped sign 95.3 kOhm).
set want [expr {90e3 * pow(110.0 / 90.0, 0.75)}]
expect_value "crossing, known answer" {coreshift::crossing 90e3 3e-3 110e3 -1e-3} $want 1e-9
expect_value "crossing, points in the other order" {coreshift::crossing 110e3 -1e-3 90e3 3e-3} $want 1e-9
# equal magnitudes: the geometric mean
expect_value "crossing, symmetric" {coreshift::crossing 98e3 2e-3 102e3 -2e-3} [expr {sqrt(98e3 * 102e3)}] 1e-12
# both reads on one side: the line is extended beyond the higher resistance
set ext [expr {exp(log(98e3) + (log(102e3) - log(98e3)) * 6e-3 / (6e-3 - 2e-3))}]
expect_value "crossing, extended beyond the points" {coreshift::crossing 98e3 6e-3 102e3 2e-3} $ext 1e-12
report [expr {$ext > 102e3}] "crossing, extended lies above both" "got $ext"
# shift: 102 kOhm against 100 kOhm is +2 %, and the other way round -1.96 %
expect_value "shift up" {coreshift::shift 102e3 100e3} 2.0 1e-9
expect_value "shift down" {coreshift::shift 100e3 102e3} [expr {100.0 * (100.0 / 102.0 - 1)}] 1e-9
# reads
expect_value "reads 1 above half vdd" {coreshift::reads 1.62 1.62} 1 0
expect_value "reads 0 below half vdd" {coreshift::reads 0.79 1.62} 0 0
# worst: the largest magnitude with its sign, first or last in the list (the least, 0.5, or the
# signed greatest, 0.8, or the magnitude without its sign, 1.2, are wrong)
expect_value "worst, negative and first" {coreshift::worst {-1.2 0.8 0.5}} -1.2 0
expect_value "worst, negative and last" {coreshift::worst {0.5 0.8 -1.2}} -1.2 0
# a positive worst beside a negative shift (the signed least, -0.8, is wrong), both orders
expect_value "worst, positive and first" {coreshift::worst {1.2 -0.8 0.5}} 1.2 0
expect_value "worst, positive and last" {coreshift::worst {0.5 -0.8 1.2}} 1.2 0
# equal magnitudes: the first
expect_value "worst, a tie keeps the first" {coreshift::worst {0.3 -0.7 0.7}} -0.7 0
# refused
expect_error "worst, no shift" {coreshift::worst {}} "*no shift*"
expect_error "worst, garbled" {coreshift::worst {0.5 abc -1.2}} "*not a finite number*"
expect_error "worst, nan" {coreshift::worst {0.5 nan}} "*not a finite number*"
expect_error "crossing, same resistance" {coreshift::crossing 1e5 1e-3 1e5 -1e-3} "*same resistance*"
expect_error "crossing, no slope" {coreshift::crossing 9e4 1e-3 1.1e5 1e-3} "*no crossing*"
expect_error "crossing, negative resistance" {coreshift::crossing -9e4 1e-3 1.1e5 -1e-3} "*positive*"
expect_error "crossing, garbled" {coreshift::crossing 9e4 abc 1.1e5 -1e-3} "*not a finite number*"
expect_error "crossing, nan" {coreshift::crossing 9e4 nan 1.1e5 -1e-3} "*not a finite number*"
expect_error "crossing, missing" {coreshift::crossing 9e4 "" 1.1e5 -1e-3} "*not a finite number*"
expect_error "shift, zero column trip" {coreshift::shift 1e5 0} "*positive*"
expect_error "reads, garbled DOUT" {coreshift::reads 1.2.3 1.8} "*not a finite number*"
expect_error "reads, no vdd" {coreshift::reads 1.2 0} "*positive*"

# ---- the bench run whole (benches/core_verify.tcl) ----
# The column's search answers for a trip of 100 kOhm (within the search's 0.5 %); the core's
# log is tests/cases/coreverify_core.txt or a copy with one fault put in.
set fakebin [file join $work fakebin]
file mkdir $fakebin
set fp [open [file join $fakebin ngspice] w]
puts $fp "#!/bin/sh\nexec tclsh [file join $root tests coreverify fake_ngspice.tcl] \"\$@\"\n"
close $fp
file attributes [file join $fakebin ngspice] -permissions 0755
set core [readtext tests/cases/coreverify_core.txt]
# Runs the bench on a core log; returns {status figures stdout stderr}.
proc bench {name corelog {trip 100e3} {seed ""}} {
    global work fakebin root
    set dir [file join $work bench_$name]
    file delete -force $dir
    file mkdir $dir
    set cf [file join $dir core_log.txt]
    set f [open $cf w]; puts -nonewline $f $corelog; close $f
    set vars [dict create PATH "$fakebin:$::env(PATH)" SIGNOFF_DIR [file join $dir run] \
        SIGNOFF_HEADER [file join $root tests cases model_fake_header.spice] \
        SIGNOFF_NETLIST [file join $root tests cases model_fake_slice.spice] \
        SIGNOFF_CORNER tt SIGNOFF_VDD 1.8 SIGNOFF_TEMP 27 SIGNOFF_SEED $seed \
        FAKE_CORE $cf FAKE_COLUMN_TRIP $trip]
    with_env $vars {
        lassign [run_tool $work benches/core_verify.tcl] status out err
    }
    set figs [dict create]
    foreach l [split $out \n] {
        if {[regexp {^([a-z0-9_]+) = (\S+)$} $l -> k v]} { dict set figs $k $v }
    }
    return [list $status $figs $out $err]
}
proc expect_fail {name corelog pattern args} {
    lassign [bench $name $corelog {*}$args] status figs out err
    report [expr {$status != 0 && [string match $pattern $err] && ![dict exists $figs wrong_reads]}] \
        bench_$name "exit $status: $err"
}

lassign [bench good $core] status figs out err
set ok [expr {$status == 0 && [dict exists $figs wrong_reads] && [dict get $figs wrong_reads] == 0}]
report $ok bench_good_reads "exit $status, wrong_reads [expr {[dict exists $figs wrong_reads] ? [dict get $figs wrong_reads] : {none}}]; $err"
foreach h {idle aggr after5k} {
    set k shift_${h}_pct
    report [expr {[dict exists $figs $k] && abs([dict get $figs $k] - 0.985) <= 0.001}] bench_good_$k \
        "got [expr {[dict exists $figs $k] ? [dict get $figs $k] : {none}}], want 0.985"
}
report [expr {[dict exists $figs r_trip_column_kohm] && abs([dict get $figs r_trip_column_kohm] / 100.0 - 1) <= 0.005}] \
    bench_good_column_trip "got [expr {[dict exists $figs r_trip_column_kohm] ? [dict get $figs r_trip_column_kohm] : {none}}], want 100 within 0.5 %"
report [expr {[dict exists $figs shift_worst_pct] && abs([dict get $figs shift_worst_pct] - 0.985) <= 0.001}] \
    bench_good_shift_worst_pct "got [expr {[dict exists $figs shift_worst_pct] ? [dict get $figs shift_worst_pct] : {none}}], want 0.985"
# VREFN 0.6711 -> 0.6708 V: a 0.3 mV dip; VCLAMP 0.9604 down to 0.9580 V: 2.4 mV
report [expr {[dict exists $figs vrefn_dip_idle_mv] && abs([dict get $figs vrefn_dip_idle_mv] - 0.3) < 1e-6
    && abs([dict get $figs vclamp_dip_aggr_mv] - 2.4) < 1e-6}] bench_good_dips "vrefn [dict get $figs vrefn_dip_idle_mv], vclamp [dict get $figs vclamp_dip_aggr_mv]"

# a 1.02 T victim that reads 1, and a 0.98 T one that reads 0
lassign [bench wrong [string map {"CV_dout_v2 = 2e-07" "CV_dout_v2 = 1.8" "CV_dout_v5 = 1.8" "CV_dout_v5 = 0.1"} $core]] status figs
report [expr {$status == 0 && [dict exists $figs wrong_reads] && [dict get $figs wrong_reads] == 2}] bench_two_wrong \
    "exit $status, wrong_reads [expr {[dict exists $figs wrong_reads] ? [dict get $figs wrong_reads] : {none}}]"
# the differential's sign swapped (-1 mV at 0.98 T, +3 mV at 1.02 T): a quarter of the way in
# ln(R), 0.98 * (1.02 / 0.98)^0.25 = 0.98985, -1.015 %
lassign [bench swapped [string map {"CV_diff_v1 = 0.003" "CV_diff_v1 = -0.001" "CV_diff_v2 = -0.001" "CV_diff_v2 = 0.003"} $core]] status figs
report [expr {$status == 0 && abs([dict get $figs shift_idle_pct] + 1.015) <= 0.001}] bench_swapped_shift \
    "got [expr {[dict exists $figs shift_idle_pct] ? [dict get $figs shift_idle_pct] : {none}}], want -1.015"

# Three unequal shifts, the largest negative: +3/-1 mV gives +0.985 %, +1/-1 mV
# 0.98 * (1.02 / 0.98)^0.5 - 1 = -0.020 %, -1/+3 mV -1.015 %; the worst, -1.015 %, last (after5k)
# and then first (idle). The least (-0.020) or the signed greatest (+0.985) is wrong.
set worst_cases {
    last  {idle {0.003 -0.001 0.985} aggr {0.001 -0.001 -0.020} after5k {-0.001 0.003 -1.015}}
    first {idle {-0.001 0.003 -1.015} aggr {0.001 -0.001 -0.020} after5k {0.003 -0.001 0.985}}
}
foreach {order diffs} $worst_cases {
    set map {}
    set want [dict create worst -1.015]
    foreach {hist lo hi} {idle v1 v2 aggr v3 v4 after5k v5 v6} {
        lassign [dict get $diffs $hist] dlo dhi s
        lappend map "CV_diff_$lo = 0.003" "CV_diff_$lo = $dlo" "CV_diff_$hi = -0.001" "CV_diff_$hi = $dhi"
        dict set want $hist $s
    }
    lassign [bench worst_$order [string map $map $core]] status figs out err
    set ok [expr {$status == 0}]
    set got {}
    dict for {hist w} $want {
        set k shift_${hist}_pct
        if {![dict exists $figs $k] || abs([dict get $figs $k] - $w) > 0.0005} {
            set ok 0
        }
        lappend got "$k [expr {[dict exists $figs $k] ? [dict get $figs $k] : {none}}] (want $w)"
    }
    report $ok bench_worst_$order "exit $status: [join $got {, }]"
}

expect_fail missing_figure [regsub -line {^CV_diff_v3 = .*$} $core ""] "*no figure CV_diff_v3*"
expect_fail failed_measure [string map {"CV_dout_v4 = 2e-07" "CV_dout_v4 = -1.5e30"} $core] "*measure cv_dout_v4 failed*"
expect_fail garbled_figure [string map {"CV_vr0_v6 = 0.6711" "CV_vr0_v6 = 0.67.11"} $core] "*no figure CV_vr0_v6*"
expect_fail error_line "$core\nError: no such vector v(xcore.xs7.xsa_a)\n" "*ngspice error*"
expect_fail short_transient [string map {"CV_TEND = 4.8e-06" "CV_TEND = 2.1e-06"} $core] "*did not reach*"
expect_fail column_outside_bracket $core "*column's trip search failed*" 5e6
expect_fail mismatch_sample $core "*nominal bench*" 100e3 1001

summary
