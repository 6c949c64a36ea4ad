# seq_flow: the read sequencer through the stock ORFS flow on sky130hd at 100 MHz, in the
# run's own folder, and its figures. Usage and what it refuses: doc/tools.md, section "seq_flow".

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

proc fail {msg} {
    puts stderr "seq_flow: $msg"
    exit 1
}

if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
set dir [file normalize $::env(SIGNOFF_DIR)]
set work [file join $dir flow]
set make [list make -s --no-print-directory flow FLOW_WORK=$work]
if {[info exists ::env(FLOW_CORES)] && $::env(FLOW_CORES) ne ""} {
    lappend make FLOW_CORES=$::env(FLOW_CORES)
}
set start [clock seconds]
if {[catch {exec {*}$make >& [file join $dir flow.log]}]} {
    fail "the flow failed; see [file join $dir flow.log]"
}
puts "seq_flow: flow and timing took [expr {[clock seconds] - $start}] s"

set results [file join $work results sky130hd otp_seq base]
set logs [file join $work logs sky130hd otp_seq base]
if {[catch {exec tclsh tools/flowreport.tcl -slow [file join $work timing slow.rpt] \
                -fast [file join $work timing fast.rpt] -route [file join $logs 5_2_route.log]} out]} {
    fail $out
}
puts $out
