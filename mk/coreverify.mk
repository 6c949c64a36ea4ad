# Bench core_verify's measurement (tools/coreshift.tcl): `make test-coreverify` runs its tests.
.PHONY: test-coreverify
test-coreverify:
	tclsh tests/coreverify/run.tcl $(BUILD)/tests/coreverify

unit-test: test-coreverify
