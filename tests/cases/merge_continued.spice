* a device continued on a second line, which scripts/merge_parallel.py does not read
.subckt one A G S
X0 A G S S sky130_fd_pr__nfet_g5v0d10v5 ad=1.74 pd=12.29
+ as=1.74 ps=12.29 w=12 l=1
.ends one
