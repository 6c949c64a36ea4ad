# Trip-resistance search (tools/tripsearch.tcl) and bench trip (benches/trip.tcl).
# `make test-trip` runs their tests on resistor ladders with hand-worked answers: plain ngspice
# and tclsh, no kit models, no signoff. TRIP_TEST_DIR holds the decks and logs.
BUILD ?= build
TRIP_TEST_DIR ?= $(BUILD)/tests/trip

.PHONY: test-trip
test-trip:
	tclsh tests/trip/run.tcl $(TRIP_TEST_DIR)

unit-test: test-trip
