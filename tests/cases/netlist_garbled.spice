.subckt flat_blk out vss in
X0 out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 M=four
.ends
