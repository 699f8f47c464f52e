* Hysteretic current comparator
.subckt hyscomp VRAIL GND ISENSE VOUT IBIAS ENR COMP

* Sense with ten of xrthresh's units in parallel, as one instance whose mult=10 draws the mismatch of ten units.
xrsense ISENSE VOUT GND sky130_fd_pr__res_high_po w=1 l=29.6 m=10 mult=10 $ 1 kohm, 100 mV at I_H

* Set the threshold with a current through one unit of the sense resistor. The reference sits about 100 mV above
* VOUT while COMP is low and about 90 mV below it while COMP is high, so I_H follows the resistor ratio and IBIAS.
xrthresh thresh VOUT GND sky130_fd_pr__res_high_po w=1 l=29.6 $ one unit of xrsense, 10 kohm
xmpthresh thresh IBIAS VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA, half of the bias diode, long L against the rail
xmnthresh tsink nbias GND GND sky130_fd_pr__nfet_g5v0d10v5 w=15.2 l=4 ad=4.41 as=4.41 pd=30.98 ps=30.98 $ 19 uA, trims out the comparator offset
xmnswitch thresh COMP tsink GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, small charge injection

* bias
xmpbias IBIAS IBIAS VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 20 uA into IB_HYS
xmpnbias nbias IBIAS VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1:1 copy to the NMOS side
xmnbias nbias nbias GND GND sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 20 uA reference, long L, copies sit at 1 to 4 V

* input pair
xmtail tail nbias GND GND sky130_fd_pr__nfet_g5v0d10v5 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 40 uA, low saturation voltage for 1.4 V inputs
xmin1 mirror ISENSE tail GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ near weak inversion for gm and headroom
xmin2 stage1 thresh tail GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xmin1
xmload1 mirror mirror VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small, keeps the mirror pole high
xmload2 stage1 mirror VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmload1

* second stage
xmgain stage2 stage1 VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice xmload2, balanced with xmsink
xmsink stage2 nbias GND GND sky130_fd_pr__nfet_g5v0d10v5 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 40 uA

* output
xmnout COMP stage2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives one gate and the wire to gatedrv
xmpout COMP stage2 VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS for mobility

* standby
* With ENR low the bias current stops. Tie each gate that would then float to its off rail, so the second stage and
* the output inverter draw no crowbar current as VOUT moves. Grounding stage1 turns xmgain fully on, which holds
* stage2 at the rail and COMP low without a switch on the fast node.
xmenp enable_b ENR VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
xmenn enable_b ENR GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
xmoffp IBIAS ENR VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch, small load on the bias line
xmoffn nbias enable_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch, small load on nbias
xmoff1 stage1 enable_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch, small load on stage1

.ends hyscomp
