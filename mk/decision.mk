# Bench decision's measurement (tools/decision.tcl) and the bench run whole on a stand-in for
# ngspice: `make test-decision` runs their tests.
.PHONY: test-decision
test-decision:
	tclsh tests/decision/run.tcl $(BUILD)/tests/decision

unit-test: test-decision

# The decision's worst corner, a record outside CI: bench decision at the fifteen corners of
# records/decision_sweep.toml (two runs of 16 slices each, 30 runs of 4-8 core-minutes, with
# `signoff sim`, which runs the corners side by side),
# signoff's own table copied to doc/decision-sweep.md with the commit it ran on.
DECISION_SWEEP_DIR := $(BUILD)/decision_sweep
.PHONY: decision-sweep
decision-sweep: build
	signoff sim records/decision_sweep.toml decision --corner $$(grep -A1 '^\[\[corner\]\]' records/decision_sweep.toml | sed -n 's/^name = "\(.*\)"$$/\1/p' | paste -sd,) \
	  --samples 2 --out $(DECISION_SWEEP_DIR) $(if $(DECISION_JOBS),-j $(DECISION_JOBS))
	@{ echo "# The read decision across the ranges (records/decision_sweep.toml)"; echo; \
	  echo "\`make decision-sweep\` on commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':!doc' || echo ' (with uncommitted changes)'), $$(date -u +%Y-%m-%d):"; \
	  echo "signoff's table, copied unchanged (build/decision_sweep/spec/table.md)."; echo; \
	  cat $(DECISION_SWEEP_DIR)/spec/table.md; } > doc/decision-sweep.md
