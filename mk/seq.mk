# The read sequencer (otp_seq): Icarus build for ngspice's d_cosim, directed RTL test, co-simulation
# smoke test. Included by the Makefile (BUILD, PDK_ROOT, SHELL come from there).
#   make seq            build/rtl/otp_seq.vvp, rebuilt whenever an .sv changes
#   make test-seq-rtl   elaboration checks + directed Icarus test (tests/rtl/otp_seq_tb.sv)
#   make test-seq-cosim ngspice smoke test of spice/otp_seq_cosim.spice (tests/sim/seq_cosim.sp)
#   make test-seq       both tests
#   make seq-bench      seq_bench: otp_seq driving otp_model, self-checking (build/rtl/seq_bench)
#   make seq-reset      seq_reset: otp_seq's outputs x or z after reset (build/rtl/seq_reset)
#   make test-seq-bench the bench's scoreboard and runner (tests/seq/run.tcl), in unit-test
# seq-bench and seq-reset run signoff's command benches (benches/seq_run.tcl) in a folder of
# their own, as `signoff sim signoff/otptrim.toml seq_bench` does in its run folder.
# `make seq-fault-check` shows that the smoke test fails a sequencer whose latch closes one cycle
# early (not part of test-seq: it runs the deck a second time).

IVERILOG ?= iverilog
VVP ?= vvp
NGSPICE ?= ngspice

SEQ_RTL := rtl/otp_seq.sv
SEQ_COSIM_RTL := rtl/otp_seq_cosim.sv
SEQ_VVP := $(BUILD)/rtl/otp_seq.vvp
SEQ_TB := tests/rtl/otp_seq_tb.sv
SEQ_TB_VVP := $(BUILD)/rtl/otp_seq_tb.vvp
SEQ_SIM := $(BUILD)/sim/seq_cosim
SEQ_DECK := tests/sim/seq_cosim.sp
SEQ_SUBCKT := spice/otp_seq_cosim.spice

.PHONY: seq test-seq test-seq-rtl test-seq-cosim seq-fault-check seq-bench seq-reset test-seq-bench
build: seq
unit-test: test-seq test-seq-bench

seq: $(SEQ_VVP)

# The one top module that d_cosim sees is the wrapper (-s): its ports are the two vectors.
$(SEQ_VVP): $(SEQ_COSIM_RTL) $(SEQ_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s otp_seq_cosim -o $@ $(SEQ_COSIM_RTL) $(SEQ_RTL)

$(SEQ_TB_VVP): $(SEQ_TB) $(SEQ_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s otp_seq_tb -o $@ $(SEQ_TB) $(SEQ_RTL)

test-seq: test-seq-rtl test-seq-cosim

# Parameters out of order must stop elaboration; then the directed test, whose last line is
# "N passed, N failed" and whose exit code is non-zero on any failure.
test-seq-rtl: $(SEQ_TB_VVP)
	@mkdir -p $(BUILD)/rtl
	@for bad in T_LATOFF=7 T_SAE=2 T_LATON=3 T_LATON=6 T_WL=0 WARMUP=2 T_BUSY=6; do \
	  if $(IVERILOG) -g2012 -s otp_seq -P otp_seq.$$bad -o $(BUILD)/rtl/otp_seq_bad.vvp $(SEQ_RTL) \
	       >$(BUILD)/rtl/otp_seq_bad.log 2>&1; then \
	    echo "otp_seq elaborated with $$bad: the parameter check is missing"; exit 1; \
	  fi; \
	  grep -q 'otp_seq: ' $(BUILD)/rtl/otp_seq_bad.log || { cat $(BUILD)/rtl/otp_seq_bad.log; exit 1; }; \
	  echo "otp_seq rejects $$bad at elaboration"; \
	done; rm -f $(BUILD)/rtl/otp_seq_bad.vvp
	$(VVP) -n $(SEQ_TB_VVP)

# ngspice expands neither $ROOT nor $PDK_ROOT in sim_args and lowers the case of that path, so the
# run's folder gets copies of the deck and the subcircuit with the paths written in, and a link to
# the .vvp (signoff does the same for its benches). $(1): the .vvp to link; $(2): the run's folder.
define seq_cosim_run
	@rm -rf $(2) && mkdir -p $(2)
	printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' >$(2)/.spiceinit
	ln -s $(abspath $(1)) $(2)/otp_seq.vvp
	sed 's|"$$ROOT/build/rtl/otp_seq.vvp"|"./otp_seq.vvp"|' $(SEQ_SUBCKT) >$(2)/otp_seq_cosim.spice
	sed -e 's|^\.include $$ROOT/spice/otp_seq_cosim.spice|.include otp_seq_cosim.spice|' \
	    -e 's|$$PDK_ROOT|$(PDK_ROOT)|g' -e 's|$$ROOT|$(abspath .)|g' $(SEQ_DECK) >$(2)/seq_cosim.sp
	! grep -nE '^[^*].*\$$(PDK_)?ROOT' $(2)/seq_cosim.sp $(2)/otp_seq_cosim.spice
	cd $(2) && timeout 900 $(NGSPICE) -b seq_cosim.sp >seq_cosim.log 2>&1; \
	  status=$$?; grep -E '^(FAIL|seq_cosim:)' seq_cosim.log; \
	  grep -qE '^seq_cosim: [1-9][0-9]* passed, 0 failed$$' seq_cosim.log && [ $$status -eq 0 ]
endef

test-seq-cosim: $(SEQ_VVP) $(SEQ_DECK) $(SEQ_SUBCKT)
	$(call seq_cosim_run,$(SEQ_VVP),$(SEQ_SIM))

# A sequencer whose output latch closes one cycle early (T_LATOFF = 5, a legal value that the
# deck does not expect): the smoke test must fail it.
$(BUILD)/rtl/otp_seq_fault.vvp: $(SEQ_COSIM_RTL) $(SEQ_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s otp_seq_cosim -P otp_seq_cosim.T_LATOFF=5 -o $@ $(SEQ_COSIM_RTL) $(SEQ_RTL)

seq-fault-check: $(BUILD)/rtl/otp_seq_fault.vvp $(SEQ_DECK) $(SEQ_SUBCKT)
	@if $(MAKE) --no-print-directory seq-fault-run; then \
	  echo "seq-fault-check: the smoke test passed a sequencer whose latch closes early"; exit 1; \
	else echo "seq-fault-check: the smoke test fails the faulty sequencer, as it must"; fi

.PHONY: seq-fault-run
seq-fault-run:
	$(call seq_cosim_run,$(BUILD)/rtl/otp_seq_fault.vvp,$(BUILD)/sim/seq_cosim_fault)

# The Icarus benches: compiled and run by the same command as signoff's, each in its own folder.
seq-bench:
	@mkdir -p $(BUILD)/rtl/seq_bench
	SIGNOFF_DIR=$(BUILD)/rtl/seq_bench tclsh benches/seq_run.tcl bench

seq-reset:
	@mkdir -p $(BUILD)/rtl/seq_reset
	SIGNOFF_DIR=$(BUILD)/rtl/seq_reset tclsh benches/seq_run.tcl reset

test-seq-bench:
	tclsh tests/seq/run.tcl $(BUILD)/tests/seq
