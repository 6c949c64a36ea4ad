# Tests of tools/flowreport.tcl (the figures of bench seq_flow) and tools/cdlspice.tcl (the
# routed netlist for ngspice) on hand-written files: tests/cases/flow_timing.rpt (two setup and
# two hold paths of OpenSTA's report_checks), tests/cases/flow_route.txt (a detailed router's
# log whose count falls 13, 5, 2) and tests/cases/flow_seq.cdl (write_cdl's form). No flow runs.
#
#   tclsh tests/flow/run.tcl [WORKDIR]      (default build/tests/flow)
#
# Prints one line a case and "N passed, N failed" last; exits 1 on any failure.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root tools flowreport.tcl]
source [file join $root tools cdlspice.tcl]
set work [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build tests flow]}]]
cd $root
file mkdir $work
source [file join $root tests harness.tcl]

proc expect {name want script} {
    if {[catch {uplevel 1 $script} got]} {
        report 0 $name "failed: $got"
        return
    }
    report [expr {$got eq $want}] $name "got '$got', want '$want'"
}

proc expect_fail {name pattern script} {
    if {![catch {uplevel 1 $script} got]} {
        report 0 $name "returned '$got', should have failed ($pattern)"
        return
    }
    report [regexp -nocase -- $pattern $got] $name "failed as it must: $got"
}

proc write {name text} {
    set path [file join $::work $name]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

set rpt [readtext tests/cases/flow_timing.rpt]
set log [readtext tests/cases/flow_route.txt]

# The fixture's paths, each from its Startpoint line to the next.
set starts [lmap pair [regexp -all -inline -indices -line {^Startpoint: } $rpt] {lindex $pair 0}]
set paths {}
foreach a $starts b [concat [lrange $starts 1 end] [string length $rpt]] {
    lappend paths [string range $rpt $a [expr {$b - 1}]]
}
lassign $paths max_recovery max_output min_removal min_hold

# --- known answer: setup 3.423 (the output path, not the recovery path's 7.871); hold -0.052
# (the violated removal check, negative: a lost sign would give 0.052 and pick 0.252's rival)
expect timing_known {max 3.423 min -0.052} {flowreport::worst_slacks $rpt}
# --- the worst of unequal slacks, in both orders
expect timing_setup_order1 3.423 {dict get [flowreport::worst_slacks "$max_recovery$max_output$min_hold"] max}
expect timing_setup_order2 3.423 {dict get [flowreport::worst_slacks "$max_output$max_recovery$min_hold"] max}
expect timing_hold_order1 -0.052 {dict get [flowreport::worst_slacks "$max_output$min_removal$min_hold"] min}
expect timing_hold_order2 -0.052 {dict get [flowreport::worst_slacks "$max_output$min_hold$min_removal"] min}
# a hold path does not count as setup, nor a setup path as hold
expect timing_kinds_apart {max 7.871 min 0.252} {flowreport::worst_slacks "$max_recovery$min_hold"}

# --- missing and garbled reports fail
expect_fail timing_empty {no timing path} {flowreport::worst_slacks ""}
expect_fail timing_no_min {no min path} {flowreport::worst_slacks "$max_recovery$max_output"}
expect_fail timing_no_max {no max path} {flowreport::worst_slacks "$min_hold"}
# cut off before its slack line
set cut [string range $max_output 0 [string last "\n" $max_output [string first "data required time" $max_output]]]
expect_fail timing_truncated {no single slack} {flowreport::worst_slacks "$max_recovery$cut$min_hold"}
expect_fail timing_no_type {path type} {flowreport::worst_slacks [string map {"Path Type: max" ""} $rpt]}
expect_fail timing_sign {marked MET} {flowreport::worst_slacks [string map {"3.423   slack (MET)" "-3.423   slack (MET)"} $rpt]}
expect_fail timing_nan {no number} {flowreport::worst_slacks [string map {"3.423   slack" "nan   slack"} $rpt]}

# --- route: the last count (2), not the first (13) nor the least
expect route_known 2 {flowreport::route_violations $log}
expect route_zero 0 {flowreport::route_violations [string map {"violations = 2." "violations = 0."} $log]}
expect_fail route_no_count {no violation count} {flowreport::route_violations [regsub -all -line {^\[INFO DRT-0199\].*$} $log ""]}
expect_fail route_unfinished {does not end} {flowreport::route_violations [string map {"Complete detail routing." ""} $log]}
expect_fail route_garbled {no number} {flowreport::route_violations [string map {"violations = 2." "violations = two."} $log]}

# --- the command line: five figures from the fixture as both corners; a missing file fails
set r [run_tool $work tools/flowreport.tcl -slow tests/cases/flow_timing.rpt \
           -fast [write fast.rpt "$max_recovery$min_hold"] -route tests/cases/flow_route.txt]
expect cli_figures [list 0 "setup_slack_slow_ns = 3.423\nhold_slack_slow_ns = -0.052\nsetup_slack_fast_ns = 7.871\nhold_slack_fast_ns = 0.252\nroute_violations = 2"] {lrange $r 0 1}
set r [run_tool $work tools/flowreport.tcl -slow tests/cases/flow_timing.rpt \
           -fast [file join $work none.rpt] -route tests/cases/flow_route.txt]
expect cli_missing_status 1 {lindex $r 0}
report [expr {[lindex $r 1] eq "" && [string match "*no file*none.rpt*" [lindex $r 2]]}] cli_missing_output \
    "stdout '[lindex $r 1]', stderr '[lindex $r 2]'"
set r [run_tool $work tools/flowreport.tcl -slow tests/cases/flow_timing.rpt \
           -fast [write garbled.rpt $cut] -route tests/cases/flow_route.txt]
expect cli_garbled_status 1 {lindex $r 0}

# --- cdlspice: brackets and $ in names, supplies, port order, every instance kept
set cdl [readtext tests/cases/flow_seq.cdl]
set want [join {
    ".subckt seq_r clk a_0 a_1 q VDDM VSS"
    "X_1_ a_0 a_1 VSS VSS VDDM VDDM n_0 sky130_fd_sc_hd__nand2_1"
    "Xq_0__DFF_P_ clk n_0 VSS VSS VDDM VDDM q sky130_fd_sc_hd__dfxtp_1"
    "XTAP_1 VSS VDDM sky130_fd_sc_hd__tapvpwrvgnd_1"
    "XFILL_1 VSS VSS VDDM VDDM sky130_fd_sc_hd__fill_1"
    ".ends seq_r"} "\n"]
expect cdl_known $want {cdlspice::convert $cdl {clk a_0 a_1 q VDDM VSS} seq_r}
expect_fail cdl_ports {not the ports wanted} {cdlspice::convert $cdl {clk a_0 q VDDM VSS}}
expect_fail cdl_clash {both become} {cdlspice::convert [string map {"n\\\[0\\\] sky130_fd_sc_hd__nand2_1" "n_0 sky130_fd_sc_hd__nand2_1"} $cdl] {clk a_0 a_1 q VDDM VSS}}
expect_fail cdl_twice {two instances} {cdlspice::convert [string map {"XTAP_1" "Xq_0__DFF_P_"} $cdl] {clk a_0 a_1 q VDDM VSS}}
expect_fail cdl_no_ends {no complete} {cdlspice::convert [string map {".ENDS seq" ""} $cdl] {clk a_0 a_1 q VDDM VSS}}
expect_fail cdl_empty {no complete} {cdlspice::convert "" {clk}}
expect_fail cdl_stray {no kit-cell instance} {cdlspice::convert [string map {"XTAP_1" "RTAP_1"} $cdl] {clk a_0 a_1 q VDDM VSS}}

summary
