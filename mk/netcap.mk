# Wire capacitance of nets in an extracted netlist (tools/netcap.tcl).
#   make test-netcap    the tool's tests on hand-written netlists (tests/cases/netcap_*.spice):
#                       plain tclsh, no kit, no signoff; NETCAP_TEST_DIR holds their scratch
#   make slice-pairs    the drawn slice's matched pairs of nets from its extraction, each pair
#                       held to 3 % or 0.2 fF (the larger), with the coupling of each side to the
#                       switching lines; exits 3 when a pair is over. Reads SLICE_EXTRACTED, which
#                       `signoff extract signoff/otp_slice.toml otp_slice` writes (or a signoff
#                       run's build/signoff/otp_slice/netlists/otp_slice.spice); fails without it.
NETCAP_TEST_DIR ?= $(BUILD)/tests/netcap
SLICE_EXTRACTED ?= $(BUILD)/extracted/otp_slice.spice
SLICE_PAIRS := -pair xsa_A xsa_B -pair xsa_KA xsa_KB -pair SN xsa_SR -pair xcl_X xsa_MX \
  -pair xsa_Y1 xsa_Y2 -pair xsa_N1 xsa_N2
SLICE_LINES := PRE_N SAE LAT RSEL xsa_ISO xsa_TEN xsa_T xsa_RSN

.PHONY: test-netcap slice-pairs
test-netcap:
	tclsh tests/netcap/run.tcl $(NETCAP_TEST_DIR)

unit-test: test-netcap

slice-pairs:
	tclsh tools/netcap.tcl $(SLICE_EXTRACTED) -within 3 0.2 $(SLICE_PAIRS) -to "$(SLICE_LINES)"
