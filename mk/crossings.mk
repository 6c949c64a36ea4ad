# The crossings of the specification's ranges that the five locked corners do not take: each
# block's shortest benches once a corner, nominal (tools/crossings.tcl, corners in
# records/crossings.toml), written to doc/crossings.md. A record, not part of CI:
#   make crossings         runs them (about 15 core-minutes) and rewrites doc/crossings.md
#   make test-crossings    the tool's own tests (no simulation)
CROSSINGS_DIR := $(BUILD)/crossings

.PHONY: crossings test-crossings
crossings: build
	tclsh tools/crossings.tcl records/crossings.toml signoff/otptrim.toml $(CROSSINGS_DIR) doc/crossings.md

test-crossings:
	tclsh tests/crossings/run.tcl $(BUILD)/tests/crossings

unit-test: test-crossings
