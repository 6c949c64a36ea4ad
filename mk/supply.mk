# Bench supply's measurements (tools/supplysum.tcl) and the bench, its sums and its refusals
# (benches/supply.tcl with a stand-in ngspice). `make test-supply` runs its tests: hand-made waves
# and logs with hand-worked answers (no kit models, no signoff). The bench runs in a tree of its
# own with stand-ins for the built files that it checks, so the tests need no build (the routed
# netlist comes from the flow). SUPPLY_TEST_DIR holds their work.
BUILD ?= build
SUPPLY_TEST_DIR ?= $(BUILD)/tests/supply

.PHONY: test-supply
test-supply:
	tclsh tests/supply/run.tcl $(SUPPLY_TEST_DIR)

unit-test: test-supply
