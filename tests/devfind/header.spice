* Test header: what a sign-off header gives the benches, with a level-1 nfet in place of the
* kit's. Like the kit's, sky130_fd_pr__nfet_01v8 is a subcircuit whose device is
* msky130_fd_pr__nfet_01v8, so a probe reads @m.<path>.msky130_fd_pr__nfet_01v8[id].
* In saturation (lambda 0): I_D = KP/2 * W/L * (V_GS - VTO)^2 = 50 uA * W/L at V_GS = 1.5 V.
.temp 27
.param vdd=1.8
.model nlevel1 nmos level=1 vto=0.5 kp=100u
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
msky130_fd_pr__nfet_01v8 d g s b nlevel1 w={w*1u} l={l*1u}
.ends
