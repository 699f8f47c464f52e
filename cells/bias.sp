* Bias currents and rail monitor
.subckt bias VRAIL GND IREF ENR IB_LIN IB_HYS IB_TRIM RAIL_OK

* enable
xmenp enable_b ENR VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
xmenn enable_b ENR GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter

* reference stack
* Draw every mirror unit below the cascodes 20/16 um in place of 10/2 um. At 10/2 um the diode and one copy
* differed by 3 % sigma, which the monitor's trip would carry in full, and at 20/16 um they differ by 0.3 %.
xmrefc IREF IREF ref_mid GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode diode, same as the output cascodes
xmref ref_mid ref_mid GND GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=16 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 uA diode, long L for matching
* Power down by shorting the lower diode, so IREF still has a path and every mirror gate sits at 0 V.
xmoff ref_mid enable_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ takes IREF while disabled

* cascoded sinks
xmlin lin_mid ref_mid GND GND sky130_fd_pr__nfet_g5v0d10v5 w=40 l=16 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 20 uA, 2:1
xmlinc IB_LIN IREF lin_mid GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode
xmhys hys_mid ref_mid GND GND sky130_fd_pr__nfet_g5v0d10v5 w=40 l=16 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 20 uA, 2:1
xmhysc IB_HYS IREF hys_mid GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode
xmtrim trim_mid ref_mid GND GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=16 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 uA, 1:1
xmtrimc IB_TRIM IREF trim_mid GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode

* threshold below the rail
* Drop a copy of IREF across a high-resistance poly resistor hung from the rail. The threshold then collapses
* to ground with the rail, which holds RAIL_OK low while the rail is too low to bias the monitor.
xrref VRAIL threshold GND sky130_fd_pr__res_high_po w=0.35 l=81 $ 0.82 V at 10 uA
xmthn thr_mid ref_mid GND GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=16 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 uA, 1:1
xmthnc threshold IREF thr_mid GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode

* rail divider
* The trip is 0.82 V times the divider's ratio, so it goes as the high-resistance poly squared over the narrow
* plain poly. At the specification's corners the narrow plain poly moves about twice as far, because the poly
* width moves it against the high-resistance poly, and most of the spread cancels. It adds instead where the
* resistors' corner opposes the transistors' (ff with high resistors), which the crossed corners show.
xmdivsw divider_top enable_b VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cuts the divider current while disabled, small against xrtop
xrtopa divider_top divided sky130_fd_pr__res_generic_po w=0.33 l=2270 $ with xrtopb, 200 kOhm, 4 uA at the trip
xrtopb divider_top divided sky130_fd_pr__res_generic_po w=0.33 l=2270 $ second strip halves the plain poly's mismatch
xrbot divided divided_bottom GND sky130_fd_pr__res_high_po w=0.35 l=840 $ trip near 4.3 V
* Short the bottom resistor once RAIL_OK is high. The divider's ratio then drops, so the rail must fall about
* 150 mV below the rising trip before RAIL_OK falls, well beyond the rail's 40 mV of ripple.
xrhyst divided_bottom GND GND sky130_fd_pr__res_high_po w=0.35 l=37 $ about 150 mV of hysteresis
xmhyst divided_bottom RAIL_OK GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small against xrhyst

* comparator
xmtail cmp_tail ref_mid GND GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=16 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 uA tail
xmcmpr cmp_diode threshold cmp_tail GND sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ large area, since the divider multiplies the offset by 5.3 at the trip
xmcmpd VRAIL divided cmp_tail GND sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matched to xmcmpr
xmloadd cmp_diode cmp_diode VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror load, long L for matching
xmload cmp_out cmp_diode VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xmloadd
* Compare the mirrored current with a fixed half-tail sink instead of the other drain, so the
* output is held low whenever the rail is too low to bias the pair.
xmcmpsink cmp_out ref_mid GND GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half the tail
xmcmpoff cmp_out enable_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low while disabled

* output buffer
xmb1p rail_ok_b cmp_out VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L, slow input edge
xmb1n rail_ok_b cmp_out GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L, slow input edge
xmb2p RAIL_OK rail_ok_b VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives gatedrv
xmb2n RAIL_OK rail_ok_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives gatedrv
.ends bias
