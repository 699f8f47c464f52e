* Buck power switches
.subckt pswitch VBAT GND LX VOUT GP GN GD GDB WELL

* high side
xmph LX GP VBAT WELL sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=29 as=29 pd=103 ps=103 m=84 $ 1.2 ohm at ss_hot, 3.0 V drive

* Switch the high-side n-well to the higher of VBAT and LX, so the drain junction of the high side never
* conducts while LX sits above the battery with the switches open.
xmwb WELL LX VBAT WELL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ charges the well capacitance in a few ns
xmwl WELL VBAT LX WELL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ same as xmwb

* low side
xmnl LX GN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=29 as=29 pd=103 ps=103 m=44 $ 0.8 ohm at ss_hot, 3.0 V drive

* damping switch
xrdamp LX damp GND sky130_fd_pr__res_high_po w=2 l=3.1 $ about 850 ohm, plus the gate below
xmdn damp GD VOUT GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ passes the lower half of VOUT, small against the resistor
xmdp damp GDB VOUT WELL sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ passes the upper half of VOUT

.ends pswitch
