* Level shifter, VCCD to a 5 V domain
.subckt lvlshift VCCD VHI GND IN OUT OUTB

* input inverter on VCCD
xmip inb IN VCCD VCCD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, the PMOS sees only 1.6 V of drive at ss_cold
xmin inb IN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum useful width

* pull-down pair
xmn1 na IN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ overpowers the latch at 1.6 V gate drive, ss_cold
xmn2 nb inb GND GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as xmn1

* cross-coupled latch
* The side that holds OUT low is made stronger, so that the latch wakes up with OUT low when VHI rises while
* VCCD is still off and both pull-downs are open.
xmp1 na nb VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ weak, twice xmp2 for the power-up state
xmp2 nb na VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, so xmn2 flips it

* VCCD-loss reset
* No static stage in the 5 V domain can invert VCCD without a pull-up from VHI, so the chain leaks about 80 nA
* at ff_cold and 5.25 V while VCCD is up. With VCCD gone it lifts lost, which pulls nb low, so OUT falls
* whatever the latch held and stays low until VCCD returns.
xmld chain0 chain0 VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drops a threshold, which halves the leak at 5.25 V
xml1 chain1 VCCD chain0 VHI sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ ten in series at the longest binned L set the leak
xml2 chain2 VCCD chain1 VHI sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xml1
xml3 chain3 VCCD chain2 VHI sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xml1
xml4 chain4 VCCD chain3 VHI sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xml1
xml5 chain5 VCCD chain4 VHI sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xml1
xml6 chain6 VCCD chain5 VHI sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xml1
xml7 chain7 VCCD chain6 VHI sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xml1
xml8 chain8 VCCD chain7 VHI sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xml1
xml9 chain9 VCCD chain8 VHI sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xml1
xml10 lost VCCD chain9 VHI sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xml1
xmlv lost VCCD GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds lost within mV of GND at VCCD 1.6 V
xmlr nb lost GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ beats xmp2 with lost near 1.5 V at ss_cold, VHI 3.0 V

* output buffers on VHI
xmop OUT na VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives a few gates
xmon OUT na GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a few gates
xmobp OUTB nb VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives a few gates
xmobn OUTB nb GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a few gates
.ends lvlshift
