# The crossings of the specification's ranges that the five locked corners do not take: signoff's
# own verdicts there (tools/crossings.tcl). records/crossings.toml includes the sign-off
# configuration and adds the crossing corners; the record is written to doc/crossings.md.
# A record, not part of CI:
#   make crossings         the column's, the macro's access and the decoder's benches at the nine
#                          corners with each row's own samples (about 300 core-minutes by the
#                          benches' costs in the README), CROSSINGS_JOBS ngspice runs at once
#   make test-crossings    the tool's own tests (no simulation)
CROSSINGS_DIR := $(BUILD)/crossings
CROSSINGS_JOBS ?= 2

.PHONY: crossings test-crossings
crossings: build
	tclsh tools/crossings.tcl run records/crossings.toml $(CROSSINGS_DIR) doc/crossings.md -jobs $(CROSSINGS_JOBS)

test-crossings:
	tclsh tests/crossings/run.tcl $(BUILD)/tests/crossings

unit-test: test-crossings
