# Tests of tools/tripsearch.tcl and benches/trip.tcl on resistor ladders with answers worked by
# hand, and on inputs that must fail. Plain ngspice and tclsh; no kit models, no signoff.
#
#   tclsh tests/trip/run.tcl [WORKDIR]      (default build/tests/trip)
#
# Prints one line a case and "N passed, N failed" last; exits 1 on any failure.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root tools tripsearch.tcl]
set work [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build tests trip]}]]
cd $root
file mkdir $work

source [file join $root tests harness.tcl]

# The 47 kOhm ladder's search, which most cases change in one option.
set t tests/trip
set base [list -header $t/header.spice -netlist $t/ladder.spice -body $t/low47.sp \
    -measure {meas tran dec FIND v(tap) AT=40n} -threshold 0.45 -one above \
    -tran {tran 0.1n 50n} -save {v(tap)} -lo 20e3 -hi 1e6 -steps 10]

proc search {name changes} {
    global base work
    set opts [dict merge $base $changes [list -workdir [file join $work $name]]]
    return [tripsearch::run {*}$opts]
}

# A known answer: within 1 % of the hand value.
proc expect_trip {name expected changes} {
    if {[catch {search $name $changes} r]} {
        report 0 $name "failed: $r"
        return
    }
    set err [expr {$r / $expected - 1}]
    report [expr {abs($err) <= 0.01}] $name \
        [format "trip %.1f ohm, hand %.1f ohm, error %+.3f %%" $r $expected [expr {100 * $err}]]
}

# Must fail, with a message that names the reason.
proc expect_fail {name pattern changes} {
    if {![catch {search $name $changes} r]} {
        report 0 $name "returned $r, should have failed ($pattern)"
        return
    }
    report [regexp -nocase -- $pattern $r] $name "failed as it must: $r"
}

# --- known answers
expect_trip low47 47e3 {}
expect_trip low130 130e3 [list -header $t/empty.spice -body $t/low130.sp]
expect_trip high90 90e3 [list -netlist $t/empty.spice -body $t/high90.sp \
    -threshold 1.2 -one below]
# The body's relative .include resolves from the body's folder, not from the caller's.
expect_trip low47_relative_include 47e3 [list -body $t/low47_inc.sp]
# A narrower bracket and more steps land on the same answer.
expect_trip low47_narrow 47e3 {-lo 30e3 -hi 70e3 -steps 12}

# --- a swapped side or a wrong bracket must fail
expect_fail low47_side_swapped {bracket does not hold: at lo} {-one below}
expect_fail high90_side_swapped {bracket does not hold: at lo} \
    [list -netlist $t/empty.spice -body $t/high90.sp -threshold 1.2 -one above]
expect_fail bracket_lo_above_trip {bracket does not hold: at lo} {-lo 60e3}
expect_fail bracket_hi_below_trip {bracket does not hold: at hi} {-hi 40e3}

# --- missing or garbled inputs must fail
expect_fail missing_header {header file not found} [list -header $t/nosuch.spice]
expect_fail missing_netlist {netlist file not found} [list -netlist $t/nosuch.spice]
expect_fail missing_body {body file not found} [list -body $t/nosuch.sp]
expect_fail body_syntax_error {ngspice error} [list -body $t/syntax.sp]
expect_fail body_line_ignored {ngspice error.*not a valid} [list -body $t/ignored.sp]
expect_fail body_sets_header_param {sets .param vdd, which the header sets} \
    [list -body $t/redefines_vdd.sp]
expect_fail body_without_rcell {no resistor whose value is \{rcell\}} [list -body $t/norcell.sp]
expect_fail measure_beyond_transient {decision measure failed at the lo step} \
    {-measure {meas tran dec FIND v(tap) AT=80n}}
expect_fail measure_unknown_node {decision measure failed|ngspice error} \
    {-measure {meas tran dec FIND v(nosuch) AT=40n}}
expect_fail measure_not_tran {meas tran NAME} {-measure {print v(tap)}}
expect_fail threshold_not_number {threshold is not a number} {-threshold 0.45x}
expect_fail threshold_nan {threshold is not a number} {-threshold nan}
expect_fail tran_garbled {transient must read} {-tran {tran 0.1n}}
expect_fail bracket_reversed {must be below hi} {-lo 1e6 -hi 20e3}
expect_fail steps_zero {steps must be} {-steps 0}
expect_fail no_save {-save} {-save {}}
expect_fail ngspice_missing {ngspice not found} {-ngspice nosuch_ngspice}

# --- ngspice's log, each with one fault put in by tests/trip/fake_ngspice.tcl
set fake [list tclsh [file join $here fake_ngspice.tcl]]
expect_fail log_silent {0 steps ran} [list -ngspice [concat $fake silent]]
expect_fail log_no_result {no result line} [list -ngspice [concat $fake drop]]
expect_fail log_result_garbled {unparsable result line} [list -ngspice [concat $fake garble]]
expect_fail log_result_doubled {differs from its steps} [list -ngspice [concat $fake shift]]
expect_fail log_decision_nan {not a finite number} [list -ngspice [concat $fake nan]]

# --- benches/trip.tcl as signoff runs it: environment in, one figure out
proc runbench {name body envset {envunset {}}} {
    global work
    set dir [file join $work $name]
    file mkdir $dir
    set vars [list SIGNOFF_DIR $dir SIGNOFF_HEADER tests/trip/header.spice \
        SIGNOFF_NETLIST tests/trip/ladder.spice SIGNOFF_CORNER tt SIGNOFF_VDD 1.8 \
        SIGNOFF_TEMP 27 SIGNOFF_SEED 1 TRIP_ALLOW_PLACEHOLDER {}]
    set vars [dict merge $vars $envset]
    foreach v $envunset {
        dict set vars $v {}
    }
    # Element by element: unsetting the whole env array would cut it from the environment.
    set saved {}
    dict for {k v} $vars {
        if {[info exists ::env($k)]} {
            dict set saved $k $::env($k)
        }
        if {$v eq ""} {
            unset -nocomplain ::env($k)
        } else {
            set ::env($k) $v
        }
    }
    set errfile [file join $dir stderr.txt]
    set status 0
    if {[catch {exec tclsh benches/trip.tcl $body 2> $errfile} out eopts]} {
        set ec [dict get $eopts -errorcode]
        set status [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
        regsub {(^|\n)child process exited abnormally$} $out {} out
    }
    dict for {k v} $vars {
        if {[dict exists $saved $k]} {
            set ::env($k) [dict get $saved $k]
        } else {
            unset -nocomplain ::env($k)
        }
    }
    set f [open $errfile r]
    set err [string trim [read $f]]
    close $f
    return [list $status $out $err]
}

proc expect_bench {name body expected_kohm envset} {
    lassign [runbench $name $body $envset] status out err
    if {$status != 0 || ![regexp {^r_trip_kohm = ([0-9.]+)$} $out -> k]} {
        report 0 $name "status $status, stdout '$out', stderr '$err'"
        return
    }
    set e [expr {$k / $expected_kohm - 1}]
    report [expr {abs($e) <= 0.01}] $name [format "r_trip_kohm = %s, hand %.3f, error %+.3f %%" $k $expected_kohm [expr {100 * $e}]]
}

proc expect_bench_fail {name body pattern envset {envunset {}}} {
    lassign [runbench $name $body $envset $envunset] status out err
    set ok [expr {$status != 0 && ![string match *r_trip_kohm* $out] && [regexp -nocase -- $pattern $err]}]
    report $ok $name "status $status, stderr '$err'"
}

expect_bench bench_ladder $t/bench_ladder.sp 47.0 {}
expect_bench bench_ladder_low_vdd $t/bench_ladder.sp 47.0 \
    [list SIGNOFF_VDD 1.62 SIGNOFF_HEADER $t/header_1v62.spice]
# The threshold follows SIGNOFF_VDD: 0.25*1.62 = 0.405 V against the 1.8 V header's ladder
# trips at 20k*1.8/0.405 - 33k = 55.889 kOhm.
expect_bench bench_threshold_from_vdd $t/bench_ladder.sp 55.889 {SIGNOFF_VDD 1.62}
expect_bench bench_placeholder_allowed $t/bench_placeholder.sp 47.0 {TRIP_ALLOW_PLACEHOLDER 1}
expect_bench_fail bench_placeholder_refused $t/bench_placeholder.sp {is a placeholder} {}
expect_bench bench_nominal_no_seed $t/bench_ladder.sp 47.0 {SIGNOFF_SEED {}}
expect_bench_fail bench_no_dir_var $t/bench_ladder.sp {not set: SIGNOFF_DIR} {} {SIGNOFF_DIR}
expect_bench_fail bench_no_vdd_var $t/bench_ladder.sp {not set: SIGNOFF_VDD} {} {SIGNOFF_VDD}
expect_bench_fail bench_vdd_garbled $t/bench_ladder.sp {SIGNOFF_VDD is not a positive number} \
    {SIGNOFF_VDD 1.8V}
expect_bench_fail bench_no_header_var $t/bench_ladder.sp {not set: SIGNOFF_HEADER} {} {SIGNOFF_HEADER}
expect_bench_fail bench_header_missing $t/bench_ladder.sp {header file not found} \
    {SIGNOFF_HEADER tests/trip/nosuch.spice}
expect_bench_fail bench_no_measure $t/bench_nomeasure.sp {declares no '\*@ measure'} {}
expect_bench_fail bench_bad_threshold $t/bench_badthreshold.sp {threshold} {}
expect_bench_fail bench_body_missing $t/nosuch.sp {body not found} {}
expect_bench_fail bench_ngspice_error $t/bench_ladder.sp {decision measure failed|ngspice error} \
    {SIGNOFF_NETLIST tests/trip/empty.spice}

summary
