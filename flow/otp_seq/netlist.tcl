# The routed otp_seq as CDL (mk/flow.mk): every instance, fill, tap and decap cells included,
# each cell's pins in the order of the kit's cell SPICE, which the benches simulate.
# Environment: OTP_RESULTS (the flow's results folder), OTP_KIT_SPICE, OTP_CDL (the output).
read_db $::env(OTP_RESULTS)/6_final.odb
write_cdl -include_fillers -masters $::env(OTP_KIT_SPICE) $::env(OTP_CDL)
