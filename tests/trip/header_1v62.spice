* Test header at the low supply, with no kit models.
.temp -40
.param vdd=1.62
