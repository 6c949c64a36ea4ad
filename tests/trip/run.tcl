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
expect_fail body_two_rcell {more than one resistor whose value is \{rcell\}} [list -body $t/tworcell.sp]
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

# --- the interpolating search (false position on an interpolant), with histories
set interp [list -steps 16 -interp {meas tran g FIND v(tap) AT=40n} -ithreshold 0.45]
expect_trip interp_low47 47e3 $interp
# An interpolant whose zero lies elsewhere (0.40 V: 60 kOhm) only slows the search: the reads
# still set the bracket.
expect_trip interp_offset_low47 47e3 [dict merge $interp {-ithreshold 0.40}]
expect_trip interp_high90 90e3 [dict merge $interp [list -netlist $t/empty.spice \
    -body $t/high90.sp -threshold 1.2 -one below -interp {meas tran g FIND v(tap) AT=40n} \
    -ithreshold 1.2]]
# An interpolant built from a vector that a let line defines.
expect_trip interp_let_low47 47e3 [dict merge $interp \
    {-interp {let gg = v(tap) * 2; meas tran g FIND gg AT=40n} -ithreshold 0.9}]

# Histories: rtop = 13k gives 47 kOhm, rtop = 23k gives 37 kOhm (tests/trip/hist.sp), in both
# orders; each result is the history's own.
proc expect_hist {name order expected} {
    global t interp
    set h [dict create a {rtop 13k} b {rtop 23k}]
    set hs {}
    foreach tag $order { lappend hs $tag [dict get $h $tag] }
    if {[catch {search $name [dict merge $interp [list -body $t/hist.sp -histories $hs]]} r]} {
        report 0 $name "failed: $r"
        return
    }
    set ok [expr {[llength $r] == 4}]
    set detail {}
    foreach {tag want} $expected {
        if {![dict exists $r $tag]} { set ok 0; lappend detail "no $tag"; continue }
        set e [expr {[dict get $r $tag] / $want - 1}]
        if {abs($e) > 0.01} { set ok 0 }
        lappend detail [format "%s %.1f ohm (hand %.1f, %+.3f %%)" $tag [dict get $r $tag] $want [expr {100 * $e}]]
    }
    report $ok $name [join $detail {, }]
}
expect_hist hist_ab {a b} {a 47e3 b 37e3}
expect_hist hist_ba {b a} {a 47e3 b 37e3}
# A later history starts from the one before and moves its ends out as far as the given
# bracket: rtop = 45k puts its trip at 15 kOhm, below the bracket's 20 kOhm.
expect_fail hist_later_beyond_bracket {bracket does not hold at lo \(history b\)} [dict merge $interp \
    [list -body $t/hist.sp -histories {a {rtop 13k} b {rtop 45k}}]]
expect_fail hist_without_interp {needs -interp} [list -body $t/hist.sp -histories {a {rtop 13k}}]
expect_fail hist_odd_list {TAG \{PARAM VALUE} [dict merge $interp {-histories {a}}]]
expect_fail hist_tag_garbled {not a lower-case name} [dict merge $interp {-histories {A-1 {rtop 13k}}}]
expect_fail hist_value_garbled {not a SPICE number} [dict merge $interp {-histories {a {rtop 13kk!}}}]
expect_fail hist_sets_rcell {not a parameter it may set} [dict merge $interp {-histories {a {rcell 1k}}}]
expect_fail hist_unknown_param {ngspice error.*rtopx} [dict merge $interp \
    [list -body $t/hist.sp -histories {a {rtopx 13k}}]]
expect_fail interp_not_meas {must end in a transient measure} [dict merge $interp {-interp {print v(tap)}}]
expect_fail interp_bad_let {only 'let NAME = EXPR'} [dict merge $interp {-interp {echo x; meas tran g FIND v(tap) AT=40n}}]
expect_fail interp_beyond_transient {measure failed at the main.lo step} \
    [dict merge $interp {-interp {meas tran g FIND v(tap) AT=80n}}]
expect_fail interp_threshold_garbled {interpolant threshold is not a number} [dict merge $interp {-ithreshold x}]
expect_fail interp_resolution_garbled {resolution must be} [dict merge $interp {-resolution 0}]
expect_fail interp_too_few_steps {no bracket within the resolution after 2 middle steps} \
    [dict merge $interp {-steps 2}]
expect_fail interp_bracket_lo {bracket does not hold: at lo} [dict merge $interp {-lo 60e3}]
expect_fail interp_log_nan {interpolant is not a finite number} \
    [dict merge $interp [list -ngspice [concat $fake inan]]]
expect_fail interp_log_shift {differs from its steps} \
    [dict merge $interp [list -ngspice [concat $fake ishift]]]
expect_fail interp_log_wide {differs from its steps|wider than the resolution} \
    [dict merge $interp [list -ngspice [concat $fake iwide]]]
expect_fail interp_log_no_result {no result line for history b} \
    [dict merge $interp [list -body $t/hist.sp -histories {a {rtop 13k} b {rtop 23k}} \
        -ngspice [concat $fake idrop]]]

# --- benches/trip.tcl as signoff runs it: environment in, one figure out
proc runbench {name body envset {envunset {}}} {
    global work
    set dir [file join $work $name]
    file mkdir $dir
    set vars [list SIGNOFF_DIR $dir SIGNOFF_HEADER tests/trip/header.spice \
        SIGNOFF_NETLIST tests/trip/ladder.spice SIGNOFF_CORNER tt SIGNOFF_VDD 1.8 \
        SIGNOFF_TEMP 27 SIGNOFF_SEED 1 TRIP_ALLOW_PLACEHOLDER {} TRIP_BODY {}]
    set vars [dict merge $vars $envset]
    foreach v $envunset {
        dict set vars $v {}
    }
    set errfile [file join $dir stderr.txt]
    set status 0
    set cmd [list tclsh benches/trip.tcl]
    if {$body ne ""} {
        lappend cmd $body
    }
    with_env $vars {
        if {[catch {exec {*}$cmd 2> $errfile} out eopts]} {
            set ec [dict get $eopts -errorcode]
            set status [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
            regsub {(^|\n)child process exited abnormally$} $out {} out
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
# Histories in a bench body: the first history's trip is r_trip_kohm, each other's
# r_trip_TAG_kohm; TRIP_BODY names the body when the command line does not.
proc expect_bench_hist {name body envset} {
    lassign [runbench $name $body $envset] status out err
    set ok [expr {$status == 0 && [regexp {^r_trip_kohm = ([0-9.]+)\nr_trip_b_kohm = ([0-9.]+)$} $out -> a b]}]
    if {$ok} {
        set ok [expr {abs($a / 47.0 - 1) <= 0.01 && abs($b / 37.0 - 1) <= 0.01}]
    }
    report $ok $name "status $status, stdout '$out', stderr '$err' (hand 47.0 and 37.0)"
}
expect_bench_hist bench_hist $t/bench_hist.sp {}
expect_bench_hist bench_hist_from_env {} [list TRIP_BODY $t/bench_hist.sp]
# Inner nets by placeholder, in a hierarchy and in a flat netlist.
expect_bench bench_inner_hier $t/bench_inner.sp 47.0 [list SIGNOFF_NETLIST $t/ladder_inner.spice]
expect_bench bench_inner_flat $t/bench_inner.sp 47.0 [list SIGNOFF_NETLIST $t/ladder_inner_flat.spice]
expect_bench_fail bench_inner_no_net $t/bench_inner_nonet.sp {nosuch} [list SIGNOFF_NETLIST $t/ladder_inner.spice]
expect_bench_fail bench_inner_undeclared $t/bench_inner_undeclared.sp {placeholder \{@tap\} is not declared} \
    [list SIGNOFF_NETLIST $t/ladder_inner.spice]
expect_bench_fail bench_hist_without_interp $t/bench_hist_nointerp.sp {need an interpolant} {}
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
