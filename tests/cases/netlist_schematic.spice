* Block for the netlist tests

.subckt blk in out
+ vss
XM1 out in mid vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=4
.ends blk
