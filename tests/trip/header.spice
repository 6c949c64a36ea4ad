* Test header: what a sign-off header sets that the bodies use, with no kit models.
.temp 27
.param vdd=1.8
