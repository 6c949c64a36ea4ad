# otp_wldec, the word-line decoder: its bench benches/wldec.sp at the project's corners.
#
#   make test-wldec            the bench at tt; fails if a figure is over budget or a measure failed
#   make test-wldec-corners    the same at tt, ss, ff, sf and fs (make -j2 at most: ngspice jobs)
#   make build/wldec/wldec_ss.log     one corner's run; its deck is build/wldec/wldec_ss.sp
#   make build/wldec/wldec.sp         the deck with no header, for the sign-off tool
#
# Each corner's deck is benches/wldec.sp with the block between "* >>> header" and
# "* <<< header" replaced by that corner's supply, temperature, models and cells. The
# sign-off tool drops a deck's model and cell includes but keeps its .param vdd and .temp
# (and then refuses a run whose temperature is not the corner's): it takes the deck with the
# whole block dropped.
# Budgets: WL 10-90 % rise and fall <= 1 ns at every corner; WL 50 % within one 10 ns state
# of the read sequence after WLEN 50 %; a selected row reaches >= 90 % of vdd; an unselected
# row stays < 10 % of vdd; decoder idle current < 100 nA at tt (other corners: printed only).

WLDEC_DIR := $(BUILD)/wldec
WLDEC_CORNERS := tt ss ff sf fs
WLDEC_COMBINED := $(PDK_ROOT)/sky130A/libs.tech/combined
WLDEC_HD_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

# corner: process, vdd, temperature (C), res and cap corner, as in the locked corner table
WLDEC_tt := tt 1.80 27 typical
WLDEC_ss := ss 1.62 -40 low
WLDEC_ff := ff 1.98 125 high
WLDEC_sf := sf 1.62 125 high
WLDEC_fs := fs 1.98 -40 low
# the crossings of the ranges that the locked corners do not take (records/crossings.toml)
WLDEC_XCORNERS := ss_cold_rhi ss_hot_lowv ff_hot_lowv_rlo ff_cold_highv tt_rlo tt_rhi ff_rlo sf_rlo fs_rhi
WLDEC_ss_cold_rhi := ss 1.62 -40 high
WLDEC_ss_hot_lowv := ss 1.62 125 high
WLDEC_ff_hot_lowv_rlo := ff 1.62 125 low
WLDEC_ff_cold_highv := ff 1.98 -40 typical
WLDEC_tt_rlo := tt 1.80 27 low
WLDEC_tt_rhi := tt 1.80 27 high
WLDEC_ff_rlo := ff 1.98 125 low
WLDEC_sf_rlo := sf 1.62 125 low
WLDEC_fs_rhi := fs 1.98 -40 high

WLDEC_CHECKS := $(addprefix wldec-check-,$(WLDEC_CORNERS) $(WLDEC_XCORNERS))
.PHONY: test-wldec test-wldec-corners $(WLDEC_CHECKS)

test-wldec: wldec-check-tt

test-wldec-corners: $(addprefix wldec-check-,$(WLDEC_CORNERS))

.PRECIOUS: $(WLDEC_DIR)/wldec_%.sp $(WLDEC_DIR)/wldec_%.log

$(WLDEC_DIR)/wldec.sp: benches/wldec.sp mk/wldec.mk
	@mkdir -p $(@D)
	@test "$$(grep -c '^\* >>> header$$' $<)" = 1 -a "$$(grep -c '^\* <<< header$$' $<)" = 1 || \
	  { echo "wldec: $< needs one '* >>> header' and one '* <<< header' line"; exit 1; }
	@sed '/^\* >>> header$$/,/^\* <<< header$$/d' $< > $@.tmp && mv $@.tmp $@

$(WLDEC_DIR)/wldec_%.sp: benches/wldec.sp mk/wldec.mk
	@mkdir -p $(@D)
	@set -- $(WLDEC_$*); \
	test $$# -eq 4 || { echo "wldec: no corner named '$*' (corners: $(WLDEC_CORNERS))"; exit 1; }; \
	case $$4 in typical) r=nom;; *) r=$$4;; esac; \
	test "$$(grep -c '^\* >>> header$$' $<)" = 1 -a "$$(grep -c '^\* <<< header$$' $<)" = 1 || \
	  { echo "wldec: $< needs one '* >>> header' and one '* <<< header' line"; exit 1; }; \
	for f in $(WLDEC_COMBINED)/continuous/parameters_fet_$$1.spice $(WLDEC_COMBINED)/corners/$$1.spice \
	  $(WLDEC_COMBINED)/rescap/res_$$4__cap_$$4.spice $(WLDEC_HD_SPICE); do \
	  test -f $$f || { echo "wldec: missing kit file $$f"; exit 1; }; done; \
	{ sed -n '1,/^\* >>> header$$/p' $<; \
	  echo ".param vdd=$$2"; \
	  echo ".temp $$3"; \
	  echo ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"; \
	  echo ".include $(WLDEC_COMBINED)/continuous/parameters_fet_$$1.spice"; \
	  echo ".include $(WLDEC_COMBINED)/continuous/parameters_res_$$r.spice"; \
	  echo ".include $(WLDEC_COMBINED)/continuous/parameters_cap_$$r.spice"; \
	  echo ".include $(WLDEC_COMBINED)/continuous/models_global.spice"; \
	  echo ".include $(WLDEC_COMBINED)/continuous/models_fet.spice"; \
	  echo ".include $(WLDEC_COMBINED)/continuous/models_resistors.spice"; \
	  echo ".include $(WLDEC_COMBINED)/continuous/models_capacitors.spice"; \
	  echo ".include $(WLDEC_COMBINED)/corners/$$1.spice"; \
	  echo ".include $(WLDEC_COMBINED)/corners/$$1/specialized_cells.spice"; \
	  echo ".include $(WLDEC_COMBINED)/rescap/res_$$4__cap_$$4.spice"; \
	  echo ".include $(WLDEC_COMBINED)/rescap/res_$$4__cap_$$4__lin.spice"; \
	  echo ".include $(CURDIR)/$(BUILD)/netlist/otp_wldec.spice"; \
	  echo ".include $(WLDEC_HD_SPICE)"; \
	  sed -n '/^\* <<< header$$/,$$p' $<; } > $@.tmp && mv $@.tmp $@

# ngspice exits 1 when a measure failed (the deck then prints no figure). It runs in
# $(WLDEC_DIR), where the models leave their bsim4v5.out.
$(WLDEC_DIR)/wldec_%.log: $(WLDEC_DIR)/wldec_%.sp $(BUILD)/netlist/otp_wldec.spice
	@command -v ngspice >/dev/null || { echo "wldec: ngspice not found"; exit 1; }
	@echo "wldec: ngspice at corner $*"
	@cd $(@D) && ngspice -b $(<F) > $(@F).run 2>&1 || \
	  { tail -n 30 $(@F).run; echo "wldec: ngspice failed at corner $* (log $@.run)"; exit 1; }
	@mv $@.run $@

# Every figure must be printed once, as a number, and within its budget.
$(WLDEC_CHECKS): wldec-check-%: $(WLDEC_DIR)/wldec_%.log
	@awk -v corner=$* ' \
	  function num(s) { return s ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$$/ } \
	  function has(n) { if (n in v) return 1; print "wldec: " n " not printed"; bad = 1; return 0 } \
	  function fail(n, why) { print "wldec: " n " = " v[n] ": " why; bad = 1 } \
	  /^(wl_rise_ns|wl_fall_ns|wl_delay_ns|wl_sel_high_pct|wl_unsel_peak_v|wl_unsel_peak_pct|i_idle_na) = / { \
	    if (($$1 in v) || !num($$3) || NF != 3) { print "wldec: bad or repeated line: " $$0; bad = 1 } \
	    v[$$1] = $$3 + 0; print "  " corner ": " $$0 } \
	  /measure.*failed|[Ee]rror/ { print "wldec: " $$0; bad = 1 } \
	  END { \
	    if (has("wl_rise_ns") && !(v["wl_rise_ns"] > 0 && v["wl_rise_ns"] <= 1)) fail("wl_rise_ns", "not in (0, 1] ns"); \
	    if (has("wl_fall_ns") && !(v["wl_fall_ns"] > 0 && v["wl_fall_ns"] <= 1)) fail("wl_fall_ns", "not in (0, 1] ns"); \
	    if (has("wl_delay_ns") && !(v["wl_delay_ns"] > 0 && v["wl_delay_ns"] <= 10)) fail("wl_delay_ns", "not in (0, 10] ns"); \
	    if (has("wl_sel_high_pct") && !(v["wl_sel_high_pct"] >= 90)) fail("wl_sel_high_pct", "selected row below 90 % of vdd"); \
	    if (has("wl_unsel_peak_pct") && !(v["wl_unsel_peak_pct"] < 10)) fail("wl_unsel_peak_pct", "unselected row reached 10 % of vdd"); \
	    has("wl_unsel_peak_v"); \
	    if (has("i_idle_na") && corner == "tt" && !(v["i_idle_na"] > 0 && v["i_idle_na"] < 100)) fail("i_idle_na", "not in (0, 100) nA"); \
	    if (bad) { print "wldec: FAIL at corner " corner; exit 1 } \
	    print "wldec: pass at corner " corner }' $<
