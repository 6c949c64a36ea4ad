# otp_seq through the stock ORFS flow on sky130hd (mk/flow.mk runs it: make flow).
# OTP_ROOT (the project's root) and OTP_FLOW_SDC come from mk/flow.mk; the flow's work folder is
# WORK_HOME, under build/, never inside $(FLOW_HOME).
export DESIGN_NAME = otp_seq
export PLATFORM    = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(OTP_ROOT)/rtl/otp_seq.sv
export SDC_FILE      = $(OTP_FLOW_SDC)
# 100 MHz; set here so that the flow need not read it out of the SDC.
export ABC_CLOCK_PERIOD_IN_PS = 10000

# Repair at both corners that are timed after routing: ss 100 C 1.60 V (setup) and ff -40 C
# 1.95 V (hold), the kit's Liberty. Synthesis maps on the platform's tt Liberty.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Margins over the 5 % derate of the SDC, so that the flow's repair leaves room for the
# one-corner timing of the routed design.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2

# Port budgets count from the registers' mean clock arrival, which exists once the tree is
# built: the SDC is read again after clock tree synthesis and timing is repaired then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(OTP_ROOT)/flow/otp_seq/post_cts.tcl

# Some 100 cells: 35 % of a core that the power grid's met4/met5 pitch (27 um) still crosses.
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55
