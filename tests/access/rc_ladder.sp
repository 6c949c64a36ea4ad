* access test: a step through RC sections with delays known by hand
*
* One step at 100 ns (1 ps edge), 0 to 1.8 V and 1.8 to 0 V. The word line is a single RC in an
* instance xcore, as in bench access: 1 kOhm, 1 pF, tau 1 ns, 50 % at 100n + ln 2 ns.
* Even columns rise, odd columns fall. A single RC of tau enters its 10 % band at tau ln 10;
* the two-section ladders (R, C, R, C, tau = RC) at the root of the step response worked in
* tests/access/run.tcl.
*   col   tau (ns)   sections        col   tau (ns)   sections
*    0     10        1                1     4         1
*    2     20        1                3     3         2
*    4     5         2                5     12        1
*    6     2         1                7     1         1
*    8     8         1                9     6         2
*   10     3         1               11     2         1
*   12     6         1               13     5         1
*   14     4         2               15     3         1
VUP up 0 PWL(0 0 100n 0 100.001n 1.8 200n 1.8)
VDN dn 0 PWL(0 1.8 100n 1.8 100.001n 0 200n 0)

.subckt wlcore in
RWL in wl5 1k
CWL wl5 0 1p
.ends
xcore up wlcore

.subckt rc1 in out tau=1n
R1 in out 1k
C1 out 0 {tau/1k}
.ends
.subckt rc2 in out tau=1n
R1 in m 1k
C1 m 0 {tau/1k}
R2 m out 1k
C2 out 0 {tau/1k}
.ends

X0  up dout0  rc1 tau=10n
X1  dn dout1  rc1 tau=4n
X2  up dout2  rc1 tau=20n
X3  dn dout3  rc2 tau=3n
X4  up dout4  rc2 tau=5n
X5  dn dout5  rc1 tau=12n
X6  up dout6  rc1 tau=2n
X7  dn dout7  rc1 tau=1n
X8  up dout8  rc1 tau=8n
X9  dn dout9  rc2 tau=6n
X10 up dout10 rc1 tau=3n
X11 dn dout11 rc1 tau=2n
X12 up dout12 rc1 tau=6n
X13 dn dout13 rc1 tau=5n
X14 up dout14 rc2 tau=4n
X15 dn dout15 rc1 tau=3n

.options reltol=1e-5 abstol=1e-15 vntol=1e-9
.control
set num_threads=1
tran 10p 200n 0 10p
wrdata rc_waves.txt v(xcore.wl5) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.endc
.end
