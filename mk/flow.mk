# The read sequencer (rtl/otp_seq.sv) through the stock ORFS flow on sky130hd, 100 MHz, to a
# routed design; its one-corner timing after routing; its routed netlist as a SPICE subcircuit.
# Included by the Makefile (BUILD, PDK_ROOT, SHELL come from there).
#   make flow             ORFS in FLOW_WORK (default build/flow), then the timing of the routed
#                         design at each corner alone (FLOW_WORK/timing/{slow,fast}.rpt)
#   make flow-netlist     build/netlist/otp_seq_routed.spice (also part of make build)
#   make test-flow        tests/flow/run.tcl: the report reader and cdlspice on hand-written files
#   make test-seq-routed  the routed netlist against the sequencer's schedule (ngspice, minutes)
#   make flow-png         doc/otp_seq_layout.png from the routed GDS
# The command bench seq_flow (benches/seq_flow.tcl) runs the same targets with FLOW_WORK in its
# own folder. ORFS writes only under FLOW_WORK; nothing of it is copied into the repository.
# FLOW_CORES: the flow's threads (NUM_CORES), by default every core (`nproc`).
FLOW_HOME ?= /opt/orfs/flow
FLOW_WORK ?= $(BUILD)/flow
FLOW_CORES ?= $(shell nproc)
FLOW_DIR := flow/otp_seq
FLOW_SRC := rtl/otp_seq.sv $(FLOW_DIR)/config.mk $(FLOW_DIR)/constraint.sdc $(FLOW_DIR)/post_cts.tcl
FLOW_RESULTS = $(FLOW_WORK)/results/sky130hd/otp_seq/base
FLOW_CORNER_LIBS := slow=$(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib \
                    fast=$(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
FLOW_KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
ROUTED_NETLIST := $(BUILD)/netlist/otp_seq_routed.spice
# The routed subcircuit's ports, in the order of otp_seq_cosim's (spice/otp_seq_cosim.spice).
ROUTED_PORTS := clk rst_n rd verify a_0 a_1 a_2 a_3 a_q_0 a_q_1 a_q_2 a_q_3 wlen park csel pre_n \
                sae lat rsel busy valid VDDM VSS

.PHONY: flow flow-timing flow-netlist test-flow
build: flow-netlist
unit-test: test-flow

flow: flow-timing

# The stock flow, from the RTL to the final (routed, filled) design and its GDS. The log of each
# step is in FLOW_WORK/logs; the flow's own wall time is printed at its end.
$(FLOW_RESULTS)/6_final.odb: $(FLOW_SRC)
	@mkdir -p $(FLOW_WORK)
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory -C $(FLOW_WORK) -f $(FLOW_HOME)/Makefile \
	  DESIGN_CONFIG=$(abspath $(FLOW_DIR)/config.mk) WORK_HOME=$(abspath $(FLOW_WORK)) \
	  FLOW_HOME=$(FLOW_HOME) OTP_ROOT=$(abspath .) OTP_FLOW_SDC=$(abspath $(FLOW_DIR)/constraint.sdc) \
	  PDK_ROOT=$(PDK_ROOT) NUM_CORES=$(FLOW_CORES) finish >$(FLOW_WORK)/flow.log 2>&1 \
	  || { tail -40 $(FLOW_WORK)/flow.log; echo "flow: ORFS failed (log: $(FLOW_WORK)/flow.log)"; exit 1; }; \
	echo "flow: ORFS finished in $$(( $$(date +%s) - start )) s with NUM_CORES=$(FLOW_CORES)"
	@test -s $@ || { echo "flow: ORFS left no $@"; exit 1; }

# Each corner timed alone: its own Liberty, the routed design's parasitics, the SDC (derate on).
flow-timing: $(FLOW_RESULTS)/6_final.odb $(FLOW_DIR)/sta.tcl
	@mkdir -p $(FLOW_WORK)/timing
	@set -e; for pair in $(FLOW_CORNER_LIBS); do \
	  corner=$${pair%%=*}; lib=$${pair#*=}; \
	  OTP_FLOW_SDC=$(abspath $(FLOW_DIR)/constraint.sdc) OTP_CORNER=$$corner OTP_LIB=$$lib \
	  OTP_RESULTS=$(abspath $(FLOW_RESULTS)) OTP_REPORT=$(abspath $(FLOW_WORK))/timing/$$corner.rpt \
	  openroad -no_init -no_splash -exit -threads 1 $(FLOW_DIR)/sta.tcl \
	    >$(FLOW_WORK)/timing/$$corner.log 2>&1 \
	    || { tail -20 $(FLOW_WORK)/timing/$$corner.log; echo "flow: timing at $$corner failed"; exit 1; }; \
	done

# The routed netlist: OpenROAD's write_cdl (fill, tap and decap cells kept, pin order from the
# kit's cell SPICE), made into an ngspice subcircuit by tools/cdlspice.tcl.
$(FLOW_WORK)/otp_seq.cdl: $(FLOW_RESULTS)/6_final.odb $(FLOW_DIR)/netlist.tcl
	OTP_RESULTS=$(abspath $(FLOW_RESULTS)) OTP_KIT_SPICE=$(FLOW_KIT_SPICE) OTP_CDL=$(abspath $@) \
	  openroad -no_init -no_splash -exit -threads 1 $(FLOW_DIR)/netlist.tcl >$(FLOW_WORK)/cdl.log 2>&1 \
	  || { tail -20 $(FLOW_WORK)/cdl.log; exit 1; }

flow-netlist: $(ROUTED_NETLIST)

$(ROUTED_NETLIST): $(FLOW_WORK)/otp_seq.cdl tools/cdlspice.tcl
	@mkdir -p $(@D)
	tclsh tools/cdlspice.tcl $< $@ -ports "$(ROUTED_PORTS)" -name otp_seq_routed

test-flow:
	tclsh tests/flow/run.tcl $(BUILD)/tests/flow

# The whole-macro fixture with the routed sequencer (bench supply's reads in one run, the
# reference of its two; design note N58; no bench includes it): benches/macro.inc with
# otptrim_routed (spice/otptrim_routed.spice) in place of otptrim, made by two replacements,
# each of which must happen exactly once.
ROUTED_FIXTURE := $(BUILD)/cases/macro_routed.inc
build: $(ROUTED_FIXTURE)

$(ROUTED_FIXTURE): benches/macro.inc
	@mkdir -p $(@D)
	@test $$(grep -c '^\.include \$$ROOT/spice/otptrim\.spice$$' $<) -eq 1 \
	  && test $$(grep -cE '^\+ vppm vddm 0 otptrim$$' $<) -eq 1 \
	  || { echo "$<: no single include of otptrim.spice and instance of otptrim"; exit 1; }
	{ echo "* Made from benches/macro.inc by mk/flow.mk: the macro is otptrim_routed (routed sequencer)."; \
	  sed -e 's|^\.include \$$ROOT/spice/otptrim\.spice$$|.include $$ROOT/spice/otptrim_routed.spice|' \
	      -e 's|^+ vppm vddm 0 otptrim$$|+ vppm vddm 0 otptrim_routed|' $<; } >$@

# Every kit cell of the routed netlist must be listed in signoff/otptrim.toml (library.cells,
# simulated from the kit's cell SPICE) and in bench supply's cells: a cell that the flow newly
# picks fails the build here.
build: flow-cells-listed
.PHONY: flow-cells-listed
flow-cells-listed: $(ROUTED_NETLIST)
	@missing=$$(grep -oE 'sky130_fd_sc_hd__\w+' $< | sort -u | while read c; do \
	  grep -q "\"$$c\"" signoff/otptrim.toml || echo $$c; done); \
	[ -z "$$missing" ] || { echo "signoff/otptrim.toml does not list the routed netlist's cells: $$missing"; exit 1; }
	@supply=$$(sed -n '/^name = "supply"$$/,/^minutes/p' signoff/otptrim.toml); \
	[ -n "$$supply" ] || { echo "signoff/otptrim.toml: no bench supply"; exit 1; }; \
	missing=$$(grep -oE 'sky130_fd_sc_hd__\w+' $< | sort -u | while read c; do \
	  echo "$$supply" | grep -q "\"$$c\"" || echo $$c; done); \
	[ -z "$$missing" ] || { echo "bench supply (signoff/otptrim.toml) does not list the routed netlist's cells: $$missing"; exit 1; }

# The routed netlist against the sequencer's schedule: the co-simulation smoke test's deck
# (tests/sim/seq_cosim.sp: every output edge within the cycle of the clock edge that causes it,
# every level in reset and at the end) with otp_seq_routed in place of otp_seq_cosim, the kit
# cells as transistors (tt, 1.8 V, 27 C). Not part of unit-test: it simulates some 1,500
# transistors for 1.7 us (minutes).
SEQ_ROUTED_SIM := $(BUILD)/sim/seq_routed
.PHONY: test-seq-routed
test-seq-routed: $(ROUTED_NETLIST) tests/sim/seq_cosim.sp
	@rm -rf $(SEQ_ROUTED_SIM) && mkdir -p $(SEQ_ROUTED_SIM)
	printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' >$(SEQ_ROUTED_SIM)/.spiceinit
	@test $$(grep -c '^\.include \$$ROOT/spice/otp_seq_cosim\.spice$$' tests/sim/seq_cosim.sp) -eq 1 \
	  && test $$(grep -cE '^\+ valid vdd vss otp_seq_cosim$$' tests/sim/seq_cosim.sp) -eq 1 \
	  || { echo "tests/sim/seq_cosim.sp: no single include and instance of otp_seq_cosim"; exit 1; }
	sed -e 's|^\.include \$$ROOT/spice/otp_seq_cosim\.spice$$|.include $(abspath $(ROUTED_NETLIST))|' \
	    -e 's|^+ valid vdd vss otp_seq_cosim$$|+ valid vdd vss otp_seq_routed|' \
	    -e 's|\$$PDK_ROOT|$(PDK_ROOT)|g' tests/sim/seq_cosim.sp >$(SEQ_ROUTED_SIM)/seq_routed.sp
	cd $(SEQ_ROUTED_SIM) && timeout 1800 $(NGSPICE) -b seq_routed.sp >seq_routed.log 2>&1; \
	  status=$$?; grep -E '^(FAIL|seq_cosim:)' seq_routed.log; \
	  grep -qE '^seq_cosim: [1-9][0-9]* passed, 0 failed$$' seq_routed.log && [ $$status -eq 0 ]

# doc/otp_seq_layout.png: the routed sequencer's final GDS (tools/layout_png.py, klayout module).
PYTHON_EXE ?= python3
.PHONY: flow-png
flow-png: $(FLOW_RESULTS)/6_final.odb tools/layout_png.py
	$(PYTHON_EXE) tools/layout_png.py $(FLOW_RESULTS)/6_final.gds doc/otp_seq_layout.png --width 500 \
	  --source "the stock ORFS flow on sky130hd (make flow) of commit $$(git log -1 --format=%h -- rtl/otp_seq.sv flow/otp_seq 2>/dev/null || echo unknown)"
