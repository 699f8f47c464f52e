* Buck power switches
.subckt pswitch VBAT GND LX VOUT GP GN GD GDB WELL GC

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

* clamp LX to the battery after a reverse-current stop
* Hold the clamp's gate one replica Vsg below VOUT, so it carries the residual current into VBAT only once LX
* is above VOUT and the inductor current decays. The inductor keeps drawing from VOUT as it did through MPH, so
* the linear stage sees no step when MPH opens. A clamp into VOUT instead put a 0.17 V step on VOUT.
xmcsw LX GC clamp_mid WELL sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=29 as=29 pd=103 ps=103 m=24 $ switch, about 4 ohm at ss_hot
xmclamp clamp_mid clamp_gate VBAT WELL sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=29 as=29 pd=103 ps=103 m=48 $ 80 times the replica, about 1.6 mA with LX at VOUT
xmcrep clamp_gate clamp_gate VOUT WELL sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 nf=6 ad=17.4 as=17.4 pd=61.74 ps=61.74 $ replica of xmclamp at a fortieth of its width
xrcrep clamp_gate GND GND sky130_fd_pr__res_high_po w=1 l=240 $ about 20 uA from VOUT at 3.5 V
xccrep clamp_gate VOUT sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ about 10 pF, holds the gate to VOUT against the clamp's own Cgd as LX rises

.ends pswitch
