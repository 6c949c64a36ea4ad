# The read benches' patterns (tools/pattern.tcl): the oxide resistors and the sequencer's input
# stimulus that benches read_checker and read_mixed include, and the tool's tests. Included by
# the Makefile (BUILD, SHELL come from there).
#   make cases          build/cases/{checker,mixed}_rox.sp, build/cases/read_{checker,mixed}_stim.sp
#   make test-pattern   tests/pattern/run.tcl: hand-made waves, two short ngspice runs, no kit models
# TFIRST is E0 of the first read: the clock edge at which the sequencer, its warm-up over, takes
# the first RD. TCK is the clock period. The benches' clock and reset, and the check's -tfirst
# and -tck in their post commands, must agree with them. Each read takes 10 * TCK.

# The read benches (benches/macro.inc) ramp the supplies from 0 to 200 ns, release RST_N at
# 205 ns, between clock edges (rising at every 10 ns); the sequencer ignores RD for its 128
# warm-up edges (210 ns .. 1480 ns) and takes the first read at the next edge: 1490 ns. RD is
# held from 220 ns, once the supplies are up, so that the first read starts right after warm-up.
TFIRST ?= 1490n
TCK ?= 10n
TRD0 ?= 220n
PATTERN_TOOL := tclsh tools/pattern.tcl
CASES_DIR := $(BUILD)/cases
PATTERN_TEST_DIR ?= $(BUILD)/tests/pattern
CASES := $(CASES_DIR)/checker_rox.sp $(CASES_DIR)/mixed_rox.sp \
         $(CASES_DIR)/read_checker_stim.sp $(CASES_DIR)/read_mixed_stim.sp \
         $(CASES_DIR)/supply_stim.sp

.PHONY: cases test-pattern pattern-timing
build: cases
unit-test: test-pattern

cases: $(CASES)

$(CASES_DIR)/%_rox.sp: tests/cases/%.pat tools/pattern.tcl
	$(PATTERN_TOOL) oxide $< $@

# The timing that the stimuli were made with; rewritten only when TFIRST or TCK change, so that
# a new value on the command line rebuilds them.
$(CASES_DIR)/stim.timing: pattern-timing
	@mkdir -p $(@D)
	@echo '-tfirst $(TFIRST) -tck $(TCK) -trd0 $(TRD0)' | cmp -s - $@ || echo '-tfirst $(TFIRST) -tck $(TCK) -trd0 $(TRD0)' >$@

$(CASES_DIR)/%_stim.sp: tests/cases/%.sched tools/pattern.tcl $(CASES_DIR)/stim.timing
	$(PATTERN_TOOL) stim $< $@ -tfirst $(TFIRST) -tck $(TCK) -trd0 $(TRD0)

test-pattern:
	tclsh tests/pattern/run.tcl $(PATTERN_TEST_DIR)
