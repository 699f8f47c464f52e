* Bias currents and rail monitor
.subckt bias VRAIL GND IREF ENR IB_LIN IB_HYS IB_TRIM RAIL_OK

* enable
xmenp enable_b ENR VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
xmenn enable_b ENR GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter

* reference stack
xmrefc IREF IREF ref_mid GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode diode, same size as xmref
xmref ref_mid ref_mid GND GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA diode, long L for matching
* Power down by shorting the lower diode, so IREF still has a path and every mirror gate sits at 0 V.
xmoff ref_mid enable_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ takes IREF while disabled

* cascoded sinks
xmlin lin_mid ref_mid GND GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 uA, 2:1
xmlinc IB_LIN IREF lin_mid GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode
xmhys hys_mid ref_mid GND GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 uA, 2:1
xmhysc IB_HYS IREF hys_mid GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode
xmtrim trim_mid ref_mid GND GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA, 1:1
xmtrimc IB_TRIM IREF trim_mid GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode

* threshold below the rail
* Hang the threshold from the rail, so that it collapses to ground and holds RAIL_OK low while the
* rail is too low to bias it. The diode and resistor spreads across corners partly cancel.
xmthd thr_mid thr_mid VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ diode, 10 uA
xrth thr_mid threshold GND sky130_fd_pr__res_high_po w=0.35 l=90 $ trip near 4.3 V
xmthn threshold ref_mid GND GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA

* rail divider
xmdivsw divider_top enable_b VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cuts the divider current while disabled
xrtop divider_top divided GND sky130_fd_pr__res_high_po w=0.35 l=127 $ trip near 4.3 V
xrbot divided divided_bottom GND sky130_fd_pr__res_high_po w=0.35 l=114 $ with xrhyst, trip near 4.3 V
* Short the bottom resistor once RAIL_OK is high. The divider's ratio then drops, so the rail must fall about
* 150 mV below the rising trip before RAIL_OK falls, well beyond the rail's 40 mV of ripple.
xrhyst divided_bottom GND GND sky130_fd_pr__res_high_po w=0.35 l=9 $ about 150 mV of hysteresis
xmhyst divided_bottom RAIL_OK GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small against xrhyst

* comparator
xmtail cmp_tail ref_mid GND GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA tail
xmcmpr cmp_diode threshold cmp_tail GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long L for offset
xmcmpd VRAIL divided cmp_tail GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xmcmpr
xmloadd cmp_diode cmp_diode VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load
xmload cmp_out cmp_diode VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xmloadd
* Compare the mirrored current with a fixed half-tail sink instead of the other drain, so the
* output is held low whenever the rail is too low to bias the pair.
xmcmpsink cmp_out ref_mid GND GND sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half the tail
xmcmpoff cmp_out enable_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low while disabled

* output buffer
xmb1p rail_ok_b cmp_out VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L, slow input edge
xmb1n rail_ok_b cmp_out GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L, slow input edge
xmb2p RAIL_OK rail_ok_b VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives gatedrv
xmb2n RAIL_OK rail_ok_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives gatedrv
.ends bias
