* Buck power switches
.subckt pswitch VBAT GND LX VOUT GP GN GD GDB WELL GC HSENSE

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

* Clamp LX to VOUT while the high side is held open after a reverse-current stop. The residual current then
* circulates through the inductor and the clamp, and LX stays within I*R of VOUT instead of ringing above it.
* The clamp has its own well, switched to the higher of LX and VOUT, because VOUT can sit above VBAT.
xmclamp LX GC VOUT CWELL sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=29 as=29 pd=103 ps=103 m=6 $ about 16 ohm at ss_hot, so 10 mA of residual current moves LX by 160 mV; wider couples LX's hard-switched rising edge into VOUT
xmcwl CWELL VOUT LX CWELL sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ charges the clamp's well from LX
xmcwo CWELL LX VOUT CWELL sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ same as xmcwl, from VOUT

* sense finger for the peak limit
xmphs HSENSE GP VBAT WELL sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one finger of MPH's 840, so its Ron follows MPH's over the corners

.ends pswitch
