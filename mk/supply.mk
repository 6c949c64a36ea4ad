# Bench supply's measurements (tools/supplysum.tcl) and the bench's refusals (benches/supply.tcl
# with a stand-in ngspice). `make test-supply` runs its tests: hand-made waves and logs with
# hand-worked answers (no kit models, no signoff). SUPPLY_TEST_DIR holds their work.
BUILD ?= build
SUPPLY_TEST_DIR ?= $(BUILD)/tests/supply

.PHONY: test-supply
test-supply:
	tclsh tests/supply/run.tcl $(SUPPLY_TEST_DIR)

unit-test: test-supply
