# One corner of the routed otp_seq, timed alone (mk/flow.mk, target flow-timing): only that
# corner's Liberty, the final design with its extracted parasitics (ORFS 6_final.spef), the SDC
# read afresh with the tree built (derate on, clocks propagated). Writes to OTP_REPORT the worst
# path of each check kind, setup (max) and hold (min), and the worst slacks, for
# tools/flowreport.tcl.
# Environment: OTP_CORNER, OTP_LIB, OTP_RESULTS (the flow's results folder), OTP_FLOW_SDC,
# OTP_REPORT.
foreach name {OTP_CORNER OTP_LIB OTP_RESULTS OTP_FLOW_SDC OTP_REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "sta.tcl: $name is not set" }
}
read_liberty $::env(OTP_LIB)
read_db $::env(OTP_RESULTS)/6_final.odb
read_spef $::env(OTP_RESULTS)/6_final.spef
set ::clock_tree_built 1
source $::env(OTP_FLOW_SDC)
set_propagated_clock [all_clocks]
# A load set after the parasitics is timed wrongly until they are read again.
read_spef $::env(OTP_RESULTS)/6_final.spef

set out $::env(OTP_REPORT)
report_checks -path_delay max -group_path_count 5 -fields {slew cap} -digits 3 > $out
report_checks -path_delay min -group_path_count 5 -fields {slew cap} -digits 3 >> $out
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $out
puts "corner $::env(OTP_CORNER): worst setup slack [sta::format_time [sta::worst_slack_cmd max] 3] ns, worst hold slack [sta::format_time [sta::worst_slack_cmd min] 3] ns"
