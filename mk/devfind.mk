# Device finder (tools/devfind.tcl) and the command bench that uses it (benches/probed.tcl).
# `make test-devfind` runs their tests on the hand-written netlists tests/cases/devfind_*.spice
# (the column stand-in as a schematic and as a flat extraction): plain ngspice and tclsh, no kit
# models, no signoff. DEVFIND_TEST_DIR holds the decks and logs.
BUILD ?= build
DEVFIND_TEST_DIR ?= $(BUILD)/tests/devfind

.PHONY: test-devfind
test-devfind:
	tclsh tests/devfind/run.tcl $(DEVFIND_TEST_DIR)

unit-test: test-devfind

# The figures of margin and leak as benches/probed.tcl takes them against the decks with fixed
# @m probes as they stood at PROBE_OLD_REV, on the schematic at every corner, nominal: the table
# (also $(BUILD)/probes/compare.md), and a failure on any figure that differs by over 1 %. Runs
# signoff sim once a bench and corner, and one ngspice job at a time.
PROBE_OLD_REV ?= bcd5271c7642f9c8ad8031f789b171740ce52ab0

.PHONY: probe-compare
probe-compare: build
	tclsh tools/probecompare.tcl $(PROBE_OLD_REV) $(BUILD)/probes
