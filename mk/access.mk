# Access times of bench access (tools/access.tcl, which reads the waves with tools/wrdata.tcl, as
# tools/pattern.tcl does). `make test-access` runs its tests: hand-made wave files with
# hand-worked answers, one short ngspice run of PWL sources, and a step through RC sections
# (tests/access/rc_ladder.sp) whose delays are worked by hand (no kit models, no signoff).
# ACCESS_TEST_DIR holds the decks, their logs and waves.
BUILD ?= build
ACCESS_TEST_DIR ?= $(BUILD)/tests/access

.PHONY: test-access
test-access:
	tclsh tests/access/run.tcl $(ACCESS_TEST_DIR)

unit-test: test-access
