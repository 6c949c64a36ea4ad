# otp_seq: 100 MHz, sky130hd. Read by the flow (mk/flow.mk) and by the one-corner timing of the
# routed design (flow/otp_seq/sta.tcl).
#
# Ports, as a user of the macro drives and loads them:
# - rd, verify, a[3:0]: launched by the chip's logic on the same clock; they may change from
#   0.2 ns after the edge (a flip-flop's least clock to Q) and are settled 4 ns after it.
# - busy, valid: sampled by the chip's logic; they must settle 4 ns before the next edge.
# - a_q, wlen, park, csel, pre_n, sae, lat, rsel: each into a kit buffer of the macro
#   (spice/otptrim_routed.spice) that drives the core, settled 4 ns before the next edge.
# - rst_n: asynchronous; it reaches the reset pins within 5 ns (a bound, no hold: the
#   synchroniser in the RTL takes its release).
# Budgets count from the registers' mean clock arrival once the tree is built (signoff's
# at_mean_arrival), from the clock pin before it.
source /opt/signoff/sdc.tcl

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
# 5 % on cell and net delays, early and late.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set data_in [get_ports {rd verify a[*]}]
set to_core [get_ports {a_q[*] wlen park csel pre_n sae lat rsel}]
set to_chip [get_ports {busy valid}]

# Inputs driven by a kit buffer of the chip's logic (clock included).
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n rd verify a[*]}]
# Output loads: the input pin of the kit buffer that each output drives (Liberty, tt: buf_8
# 7.0 fF, buf_2 1.7 fF) and 5 fF of wire.
set_load 0.012 [get_ports {wlen park csel pre_n sae lat rsel}]
set_load 0.007 [get_ports {a_q[*] busy valid}]

set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 4.0 $data_in
set_input_delay {*}$outside -min 0.2 $data_in
set_output_delay {*}$outside -max 4.0 [concat $to_core $to_chip]
set_output_delay {*}$outside -min 0.0 [concat $to_core $to_chip]

# rst_n is asynchronous: its assertion reaches every reset pin within half a period of skew,
# and its release is taken by the two-flop synchroniser of the RTL (no hold, no recovery to a
# clock on its own).
set_input_delay {*}$outside 0.0 [get_ports rst_n]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
