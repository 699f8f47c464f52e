* Bias currents and rail monitor
.subckt bias VRAIL GND IREF ENR VREF IB_LIN IB_HYS IB_TRIM RAIL_OK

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

* rail divider
* Divide the rail by a ratio of equal units, so the trip is VREF times 28/8, 4.34 V, whatever the resistor corner.
xmdivsw divider_top enable_b VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cuts the divider current while disabled, small against one unit
xrtop1 divider_top top1 GND sky130_fd_pr__res_high_po w=1 l=150 $ unit, 50 kOhm, 3 uA at the trip
xrtop2 top1 top2 GND sky130_fd_pr__res_high_po w=1 l=150 $ unit, 50 kOhm, 3 uA at the trip
xrtop3 top2 top3 GND sky130_fd_pr__res_high_po w=1 l=150 $ unit, 50 kOhm, 3 uA at the trip
xrtop4 top3 top4 GND sky130_fd_pr__res_high_po w=1 l=150 $ unit, 50 kOhm, 3 uA at the trip
xrtop5 top4 top5 GND sky130_fd_pr__res_high_po w=1 l=150 $ unit, 50 kOhm, 3 uA at the trip
xrtop6 top5 top6 GND sky130_fd_pr__res_high_po w=1 l=150 $ unit, 50 kOhm, 3 uA at the trip
xrtop7 top6 top7 GND sky130_fd_pr__res_high_po w=1 l=150 $ unit, 50 kOhm, 3 uA at the trip
xrtop8 top7 top8 GND sky130_fd_pr__res_high_po w=1 l=150 $ unit, 50 kOhm, 3 uA at the trip
xrtop9 top8 top9 GND sky130_fd_pr__res_high_po w=1 l=150 $ unit, 50 kOhm, 3 uA at the trip
xrtop10 top9 top10 GND sky130_fd_pr__res_high_po w=1 l=150 $ unit, 50 kOhm, 3 uA at the trip
xrtop11 top10 top11 GND sky130_fd_pr__res_high_po w=1 l=150 $ unit, 50 kOhm, 3 uA at the trip
xrtop12 top11 top12 GND sky130_fd_pr__res_high_po w=1 l=150 $ unit, 50 kOhm, 3 uA at the trip
xrtop13 top12 top13 GND sky130_fd_pr__res_high_po w=1 l=150 $ unit, 50 kOhm, 3 uA at the trip
xrtop14 top13 top14 GND sky130_fd_pr__res_high_po w=1 l=150 $ unit, 50 kOhm, 3 uA at the trip
xrtop15 top14 top15 GND sky130_fd_pr__res_high_po w=1 l=150 $ unit, 50 kOhm, 3 uA at the trip
xrtop16 top15 top16 GND sky130_fd_pr__res_high_po w=1 l=150 $ unit, 50 kOhm, 3 uA at the trip
xrtop17 top16 top17 GND sky130_fd_pr__res_high_po w=1 l=150 $ unit, 50 kOhm, 3 uA at the trip
xrtop18 top17 top18 GND sky130_fd_pr__res_high_po w=1 l=150 $ unit, 50 kOhm, 3 uA at the trip
xrtop19 top18 top19 GND sky130_fd_pr__res_high_po w=1 l=150 $ unit, 50 kOhm, 3 uA at the trip
xrtop20 top19 divided GND sky130_fd_pr__res_high_po w=1 l=150 $ unit, 50 kOhm, 3 uA at the trip
xrbottom1 divided bottom1 GND sky130_fd_pr__res_high_po w=1 l=150 $ unit
xrbottom2 bottom1 bottom2 GND sky130_fd_pr__res_high_po w=1 l=150 $ unit
xrbottom3 bottom2 bottom3 GND sky130_fd_pr__res_high_po w=1 l=150 $ unit
xrbottom4 bottom3 bottom4 GND sky130_fd_pr__res_high_po w=1 l=150 $ unit
xrbottom5 bottom4 bottom5 GND sky130_fd_pr__res_high_po w=1 l=150 $ unit
xrbottom6 bottom5 bottom6 GND sky130_fd_pr__res_high_po w=1 l=150 $ unit
xrbottom7 bottom6 bottom7 GND sky130_fd_pr__res_high_po w=1 l=150 $ unit
xrbottom8 bottom7 GND GND sky130_fd_pr__res_high_po w=1 l=150 $ unit
* Short the top unit once RAIL_OK is high. The rail must then fall by VREF/8, about 155 mV, before RAIL_OK
* falls, well beyond the rail's 40 mV of ripple.
xmhyst divider_top rail_ok_b top1 VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small against one unit

* comparator
xmtail cmp_tail ref_mid GND GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=16 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 uA tail
* Take the pair as natives. With 5 V devices the pair's sources sat at 0.2 to 0.37 V with VREF at its gate, and the
* tail fell into triode, which moved the trip by about 0.1 V.
xmcmpr cmp_diode divided cmp_tail GND sky130_fd_pr__nfet_05v0_nvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ large area, since the divider multiplies the offset by 3.5 at the trip
xmcmpd VRAIL VREF cmp_tail GND sky130_fd_pr__nfet_05v0_nvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matched to xmcmpr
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
