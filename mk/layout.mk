# otp_slice, the drawn column: layout/otp_slice.tcl run by Magic, headless.
#
#   make layout        build/gds/otp_slice.gds and the .mag files in build/mag/ (part of build)
#   make layout-png    doc/otp_slice_layout.png from that GDS (tools/layout_png.py, klayout module)
#
# DRC, LVS and extraction are signoff's: signoff run signoff/otp_slice.toml --only drc,lvs,pex
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
SLICE_GDS := $(BUILD)/gds/otp_slice.gds

.PHONY: layout layout-png
build: layout
layout: $(SLICE_GDS)

# Magic exits 0 on a script error, so the log is searched and the GDS is removed on a failure.
$(SLICE_GDS): layout/otp_slice.tcl
	@mkdir -p $(@D) $(BUILD)/mag
	rm -f $@ $(BUILD)/mag/*.mag
	cd $(BUILD)/mag && GDS=$(abspath $@) MAG=. magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(abspath layout/otp_slice.tcl) </dev/null >layout.log 2>&1 || { cat layout.log; exit 1; }
	@if grep -q 'Error parsing\|^Error\|invalid command' $(BUILD)/mag/layout.log || [ ! -s $@ ]; then \
	  grep -B2 -A8 'Error parsing\|^Error\|invalid command' $(BUILD)/mag/layout.log; \
	  echo "layout/otp_slice.tcl failed: see $(BUILD)/mag/layout.log"; rm -f $@; exit 1; fi

layout-png: doc/otp_slice_layout.png
doc/otp_slice_layout.png: $(SLICE_GDS) tools/layout_png.py
	$(PYTHON_EXE) tools/layout_png.py $< $@ \
	  --source "drawn by layout/otp_slice.tcl of commit $$(git log -1 --format=%h -- layout/otp_slice.tcl 2>/dev/null || echo unknown)"
