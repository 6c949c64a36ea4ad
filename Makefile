# Otptrim build.
#   make             build everything, then read both patterns at 27 C (the main job): the words
#                    read are printed against the expected ones
#   make build       netlists from the schematics, the drawn slice (Magic), the sequencer for
#                    d_cosim, the sequencer through the stock ORFS flow and its routed netlist
#                    (mk/flow.mk), the bench cases
#   make test        what CI runs: build, the project's own tests, then `signoff run` on each
#                    configuration in signoff/, and the pending list
#   make unit-test   the project's own tests only (measurements, sequencer, flow report
#                    reader); the decoder's bench is a bench of signoff/otptrim.toml
# Records, not part of CI (mk/*.mk): make crossings, trip-history, probe-compare, slice-pairs,
# layout-png, model-sweep; make model-params rewrites tests/cases/model_tt.params.
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build

# Leaf cells drawn in xschem; each becomes one .subckt in build/netlist.
LEAVES := otp_cell otp_wldec otp_clamp otp_refgen otp_sa otp_btdiv
NETLISTS := $(patsubst %,$(BUILD)/netlist/%.spice,$(LEAVES))

.PHONY: all build netlists test unit-test signoff-run read-tt clean
all: build
	$(MAKE) --no-print-directory read-tt

build: netlists

netlists: $(NETLISTS)

# xschem writes the top schematic as a .subckt whose ports follow the pin order in the file.
# A device pin with no label gets a net named netN: that is a wiring slip, and fails the build.
$(BUILD)/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $< >$(@D)/$*.log 2>&1 || { cat $(@D)/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* in $@"; exit 1; }
	@! grep -nwE 'net[0-9]+' $@ || { echo "$<: a device pin has no label (xschem named it netN)"; rm -f $@; exit 1; }

-include mk/*.mk

# CI: the project's tests, then every configuration in signoff/ (not the limits files), then
# the pending list. signoff's last line is its verdict; only SIGNOFF PASS is signed off, and
# SIGNOFF OPEN (exit 0) means that all that failed stands in signoff/pending.
test: build unit-test
	$(MAKE) --no-print-directory signoff-run

# otptrim's runs are the longest, so they start once the slice's checks have passed, on all cores
# but one; signoff/otp_decision.toml runs beside them on that one (its log is printed when it ends).
signoff-run: build
	@set -e; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml|signoff/otptrim.toml|signoff/otp_decision.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c; \
	done
	@n=$$(nproc); j=$$(( n > 1 ? n - 1 : 1 )); mkdir -p $(BUILD); \
	echo "== signoff run signoff/otptrim.toml -j $$j, beside signoff run signoff/otp_decision.toml -j 1"; \
	signoff run signoff/otp_decision.toml -j 1 > $(BUILD)/signoff-otp_decision.log 2>&1 & side=$$!; \
	rc=0; signoff run signoff/otptrim.toml -j $$j || rc=$$?; \
	rc2=0; wait $$side || rc2=$$?; \
	echo "== signoff run signoff/otp_decision.toml -j 1 (exit $$rc2)"; cat $(BUILD)/signoff-otp_decision.log; \
	[ $$rc -eq 0 ] && [ $$rc2 -eq 0 ]
	@echo "== signoff/pending"; cat signoff/pending

# The main job: both patterns read by the whole macro at 27 C, every word against the expected
# one (the benches' post command prints them).
read-tt: build
	@set -e; for b in read_checker read_mixed; do \
	  signoff sim signoff/otptrim.toml $$b --corner tt --samples 0; \
	  grep -h '^# read ' $(BUILD)/signoff/otptrim.sim.$$b/spec/$$b/tt/*.log || true; \
	done

clean:
	rm -rf $(BUILD)
