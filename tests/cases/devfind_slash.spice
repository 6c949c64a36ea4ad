* devfind test: the column stand-in flat with the hierarchy separator kept (xcl/x), lower case.
.subckt col vd vg vss
x7 vd vg xsa/md vss sky130_fd_pr__nfet_01v8 w=1 l=1
x3 vd vg xsa/mx vss sky130_fd_pr__nfet_01v8 w=1 l=1
x5 xcl/x vg vd vss sky130_fd_pr__nfet_01v8 w=2 l=1
r0 vd xsa/a 1k
r1 xsa/a vss 1k
.ends
