# After clock tree synthesis (ORFS POST_CTS_TCL, SKIP_CTS_REPAIR_TIMING = 1): the SDC again, now
# with the tree built, so that the port delays take their reference pin; then the flow's own
# timing repair and legalisation. SDC_FILE is unset at this stage, hence OTP_FLOW_SDC.
set ::clock_tree_built 1
source $::env(OTP_FLOW_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
