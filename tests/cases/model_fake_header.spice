* Test input of bench model (tests/model/run.tcl): the header that signoff would hand it, never
* simulated.
.param vdd=1.8 vpp=3.3
.temp 27
