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
