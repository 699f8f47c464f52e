* a drawn array written finger by finger, for scripts/merge_parallel.py
.subckt pair A B G S
X0 A G S S sky130_fd_pr__nfet_g5v0d10v5 ad=1.74 pd=12.29 as=1.74 ps=12.29 w=12 l=1
X1 S G A S sky130_fd_pr__nfet_g5v0d10v5 ad=1.74 pd=12.29 as=1.74 ps=12.29 w=12 l=1
X2 A G S S sky130_fd_pr__nfet_g5v0d10v5 ad=1.74 pd=12.29 as=1.74 ps=12.29 w=12 l=1
X3 A G S S sky130_fd_pr__nfet_g5v0d10v5 ad=1.74 pd=12.29 as=3.48 ps=24.58 w=12 l=1
X4 S G A S sky130_fd_pr__nfet_g5v0d10v5 ad=3.48 pd=24.58 as=1.74 ps=12.29 w=12 l=1
X5 B G S S sky130_fd_pr__nfet_g5v0d10v5 ad=1.74 pd=12.29 as=1.74 ps=12.29 w=12 l=1
X6 A G S S sky130_fd_pr__nfet_g5v0d10v5 ad=1.74 pd=12.29 as=1.74 ps=12.29 w=12 l=2
X7 A B sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X8 B A sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X9 A B sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Cw0 A S 1.5e-15
Cw1 B S 2e-15
.ends pair
