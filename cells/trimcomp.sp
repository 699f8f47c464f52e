* Iq trim comparator
.subckt trimcomp VRAIL VCCD GND ITRIM IBIAS TEST TRIM_CMP

* Shift TEST to the rail
xshift VCCD VRAIL GND TEST en enb lvlshift

* Pass 10 uA to the bias sink
xmd1 g1 g1 VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=28 l=12 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ mirror reference, L for 0.3 % sigma and a 2 us start
xmd2 g2 g2 g1 VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode diode, sets the output's drain
* Break the sink's path with an NMOS. A PMOS here sits two diode drops below the rail with its body on VRAIL,
* and at sf its 1.59 V threshold leaves it nearly off, so bias's IB_TRIM cascode falls into triode.
xmsw g2 en IBIAS GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 3 V of gate drive at every corner
xmu1 g1 en VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the mirrors off
xmu2 g2 en VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the cascodes off

* Source the target into ITRIM
* The source carries 100 uA plus 1.5 uA, so TRIM_CMP trips 1.5 uA above the target of Iq/10 and the trim search ends
* on the last code below that trip, which is the code nearest the target or the one next to it.
xmo1 n1 g1 VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=280 l=12 nf=40 ad=40.6 as=42.63 pd=291.6 ps=306.2 $ 10:1 to the reference, 100 uA
xmh n1 g1 VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ trip offset, 1.5 uA
xmo2 ITRIM g2 n1 VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=101.5 l=1 nf=10 ad=14.72 as=17.66 pd=104.4 ps=125.3 $ cascode at 10.15 times xmd2's density

* Hold vref at half the rail
* ITRIM meets vref through rsense, so the pair sees the current error as a voltage and ITRIM swings little.
xmrt rtop enb VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ divider switch, small drop at 60 uA
xrtop rtop vref GND sky130_fd_pr__res_high_po w=1 l=120 $ 40k, 20k source impedance holds vref within 0.4 V at full error
xrbot vref rbot GND sky130_fd_pr__res_high_po w=1 l=120 $ 40k, matched to xrtop
xmrb rbot en GND GND sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ divider switch
xrsense ITRIM vref GND sky130_fd_pr__res_high_po w=1 l=300 $ 100k, 100 mV per uA of error

* Compare ITRIM with vref
xmt tail g1 VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=28 l=12 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ tail 10 uA, copy of xmd1
xm1 d1 ITRIM tail VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ pair, 3 mV sigma is 30 nA through rsense
xm2 o1 vref tail VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ pair
xm3 d1 d1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load
xm4 o1 d1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load

* Amplify to rail levels
xm5 x o1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice xm4 for 10 uA at balance
xm6 x g1 VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=28 l=12 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ load 10 uA, copy of xmd1
xm7 x enb GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds x low when off

* Gate with TEST on VCCD
xmna1 nand x mid GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand, takes the rail-level x directly
xmna2 mid TEST GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand
xmpa1 nand x VCCD VCCD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand
xmpa2 nand TEST VCCD VCCD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand
xmni TRIM_CMP nand GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output inverter
xmpi TRIM_CMP nand VCCD VCCD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output inverter, pfet twice for VCCD 1.6 V

.ends trimcomp
