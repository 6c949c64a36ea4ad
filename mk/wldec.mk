# otp_wldec, the word-line decoder: its bench benches/wldec.sp is a bench of
# signoff/otptrim.toml, and its rows (wldec_rise, wldec_fall, wldec_delay, wldec_selected,
# wldec_unselected, wldec_idle) are judged there at every corner.
#   make test-wldec    the bench at tt, nominal, while working (not part of unit-test)

.PHONY: test-wldec
test-wldec: $(BUILD)/netlist/otp_wldec.spice
	signoff sim signoff/otptrim.toml wldec --corner tt --samples 0
