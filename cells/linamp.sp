* Linear amplifier, class-AB follower on VRAIL
.subckt linamp VRAIL VCCD GND ENV VSENSE VOUT IBIAS ENR TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ISENSE ITRIM GNDO

* enable
xmeninp enable_b ENR VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
xmeninn enable_b ENR GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
xmoffbias IBIAS ENR VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks the mirror gates at the rail
xmoffp gate_p ENR VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds MPO off
xmoffn gate_n enable_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds MNO off
* Clamp the diode-fed bias nodes too, because they would otherwise leak down for microseconds and keep the tail on.
xmofftail tail_ref enable_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp
xmoffcasc casc_p ENR VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp
xmofffn bias_fn enable_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp
xmofffp bias_fp ENR VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp

* bias mirrors from IBIAS
xmbias IBIAS IBIAS VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ reference diode
* Keep the tail reference wide. The tail share is taken off the folding current, so an error in the tail moves
* the class-AB branch current, and Iq moves about 1.5 times as much.
xmbtail tail_src IBIAS VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 4:1
xmbtailc tail_ref casc_p tail_src VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ cascode, keeps the tail current off the rail
xmbtailn tail_ref tail_ref GND GND sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ NMOS reference diode, four times IBIAS
xmbcn casc_n IBIAS VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1:1
xmbcnd casc_n casc_n GND GND sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sets the low-side cascode headroom, keeps xmmircr saturated at 125 C
xmbcp casc_p casc_n GND GND sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1:1 with xmbcnd, not from tail_ref, which needs casc_p to start
xmbcpd casc_p casc_p VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sets the high-side cascode headroom, keeps xmcascr saturated at 125 C

* input pair and tail
xmtail tail tail_ref GND GND sky130_fd_pr__nfet_g5v0d10v5 w=437 l=1 ad=126.73 as=126.73 pd=874.58 ps=874.58 $ 800 uA tail, sets the pair gm and the slew rate
xminp fold_right ENV tail GND sky130_fd_pr__nfet_05v0_nvt w=30 l=1 m=6 mult=6 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ native pair, six fingers, sets the output inductance at 125 C
xminn fold_left VSENSE tail GND sky130_fd_pr__nfet_05v0_nvt w=30 l=1 m=6 mult=6 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ matched to xminp

* folding sources and cascodes
xmfoldl fold_left IBIAS VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=610 l=1 ad=176.9 as=176.9 pd=1220.58 ps=1220.58 $ 570 uA, tail share plus branch
xmfoldr fold_right IBIAS VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=610 l=1 ad=176.9 as=176.9 pd=1220.58 ps=1220.58 $ matched to xmfoldl
xmcascl float_top casc_p fold_left VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 ad=116 as=116 pd=800.58 ps=800.58 $ 160 uA branch, wide and short so the compensation node stays low impedance
xmcascr gate_p casc_p fold_right VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 ad=116 as=116 pd=800.58 ps=800.58 $ matched to xmcascl

* floating bias source of the mirror branch
xmfloatp mirror_in bias_fp float_top VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.75 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of xmabp
xmfloatn float_top bias_fn mirror_in GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of xmabn

* class-AB control
xmabp gate_n bias_fp gate_p VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.75 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ translinear with MPO, same density as xmtlpb
xmabn gate_p bias_fn gate_n GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ translinear with MNO, same density as xmtlnb

* low-side cascoded mirror
xmmircl mirror_in casc_n mirror_left GND sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58 $ cascode, matched to xmmircr
xmmirl mirror_left mirror_in GND GND sky130_fd_pr__nfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ mirror input
xmmircr gate_n casc_n mirror_right GND sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58 $ cascode, wide and short like xmcascr
xmmirr mirror_right mirror_in GND GND sky130_fd_pr__nfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ mirror output

* translinear bias stacks
* The kit draws mismatch from mult, not from m, so a device of m parallel fingers gives both.
xmtlna stack_n stack_n GND GND sky130_fd_pr__nfet_g5v0d10v5 w=12 l=1 m=4 mult=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ four MNO fingers, MNO density at Iq
xmtlnb bias_fn bias_fn stack_n GND sky130_fd_pr__nfet_g5v0d10v5 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ xmabn density
xmtlca stack_copy stack_n GND GND sky130_fd_pr__nfet_g5v0d10v5 w=12 l=1 m=4 mult=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ copy of xmtlna
xmtlcb bias_fp bias_fn stack_copy GND sky130_fd_pr__nfet_g5v0d10v5 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ copy of xmtlnb, so the sink sees the same drain voltage
xmtlpa stack_p stack_p VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=22.5 l=0.75 m=4 mult=4 ad=6.525 as=6.525 pd=45.58 ps=45.58 $ four MPO fingers, MPO density at Iq
xmtlpb bias_fp bias_fp stack_p VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=13 l=0.75 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ xmabp density

* trim DAC
xmtrimfix dac_sum IBIAS VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=41.3 l=1 ad=11.977 as=11.977 pd=83.18 ps=83.18 $ fixed part of the stack current, sets code 16 to 1 mA
xshift0 VCCD VRAIL GND TRIM0 trim_0 trim_0_b lvlshift
xshift1 VCCD VRAIL GND TRIM1 trim_1 trim_1_b lvlshift
xshift2 VCCD VRAIL GND TRIM2 trim_2 trim_2_b lvlshift
xshift3 VCCD VRAIL GND TRIM3 trim_3 trim_3_b lvlshift
xshift4 VCCD VRAIL GND TRIM4 trim_4 trim_4_b lvlshift
xmtrim0 dac_0 IBIAS VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ binary weight, long L for matching
xmtrimsw0 dac_sum trim_0_b dac_0 VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xmtrim1 dac_1 IBIAS VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=4 m=2 mult=2 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ binary weight, long L for matching
xmtrimsw1 dac_sum trim_1_b dac_1 VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xmtrim2 dac_2 IBIAS VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=4 m=4 mult=4 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ binary weight, long L for matching
xmtrimsw2 dac_sum trim_2_b dac_2 VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xmtrim3 dac_3 IBIAS VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=4 m=8 mult=8 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ binary weight, long L for matching
xmtrimsw3 dac_sum trim_3_b dac_3 VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xmtrim4 dac_4 IBIAS VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=4 m=16 mult=16 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ binary weight, long L for matching
xmtrimsw4 dac_sum trim_4_b dac_4 VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xmtrimcasc bias_fn casc_p dac_sum VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode, holds the DAC drains still against the rail

* output pair, compensation capacitors
xmpo VOUT gate_p VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=22.5 l=0.75 m=100 mult=100 ad=6.525 as=6.525 pd=45.58 ps=45.58 $ saturated at 80 mA, 3.5 V out, 4.75 V rail, ss_hot; L 0.75 halves the gate load
* Return MNO's sources on their own port, so that Iq can be read as that port's current once drawn.
xmno VOUT gate_n GNDO GND sky130_fd_pr__nfet_g5v0d10v5 w=12 l=1 m=100 mult=100 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 100 unit fingers, 60 mA at 1.5 V, narrow for less gate load
* Return the capacitors to the cascode sources, not to the output gates. The gates then carry no Miller
* load, and the follower's output inductance near Iq falls to about Cgate/(gm_pair*gm_out).
xccp fold_right VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=29 m=4 mult=4 $ 6.9 pF in four plates, holds the unloaded phase margin at ff_cold with the output RC
xccn mirror_right VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=29 m=4 mult=4 $ same as xccp

* Damp the output with a series RC to the output stage's return. The follower's output is inductive by design
* (L_out, for the buck's switching steps), and with the load disconnected it rings with the output capacitance,
* which held the loop gain within 6 dB of unity up to about 200 MHz at ss_hot.
xrzob VOUT zob_mid sky130_fd_pr__res_generic_po w=4 l=4.2 $ 51 ohm at tt, 42 to 65 over the corners
xczob zob_mid GNDO sky130_fd_pr__cap_mim_m3_1 w=30 l=29 m=23 mult=23 $ 40 pF, about 24 ohm at the 166 MHz ring, below the resistor, so that the resistor damps it

* source limit with foldback
* Clamp MPO's gate-source voltage at that of a diode replica, whose current rises with VOUT, so that MPO carries
* at most about 10000 times the replica's current. The clamp is a native follower onto gate_p and closes no loop
* through MPO, so it acts within tens of ns and cannot ring; in service gate_p stays above the clamp level and the
* follower is off.
xmlimr limit_ref limit_ref VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ narrowest, twice MPO's length, about 1:10000
xmlims limit_gate IBIAS VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ a quarter of xmbias, 2.5 uA
xmlimd limit_gate limit_gate limit_ref GND sky130_fd_pr__nfet_05v0_nvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ native, so the gate stays below the rail
xmlimf VRAIL limit_gate gate_p GND sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ 100 times xmlimd, small on gate_p

* reference current
xmlimz limit_ref tail_ref GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4.4 l=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ 4.4 uA, 1.9 uA of it through xmlimr, the limit at 0 V
* Take the foldback current from VOUT into a native mirror, so that it starts near 0 V and needs no headroom
* below limit_ref, which falls to about 1.4 V at the limit's top.
xrlim0 VOUT limit_r1 GND sky130_fd_pr__res_high_po_0p35 l=31.4 $ unit of the foldback resistor
xrlim1 limit_r1 limit_r2 GND sky130_fd_pr__res_high_po_0p35 l=31.4 $ unit of the foldback resistor
xrlim2 limit_r2 limit_r3 GND sky130_fd_pr__res_high_po_0p35 l=31.4 $ unit of the foldback resistor
xrlim3 limit_r3 limit_r4 GND sky130_fd_pr__res_high_po_0p35 l=31.4 $ unit of the foldback resistor
xrlim4 limit_r4 limit_r5 GND sky130_fd_pr__res_high_po_0p35 l=31.4 $ unit of the foldback resistor
xrlim5 limit_r5 limit_r6 GND sky130_fd_pr__res_high_po_0p35 l=31.4 $ unit of the foldback resistor
xrlim6 limit_r6 limit_r7 GND sky130_fd_pr__res_high_po_0p35 l=31.4 $ unit of the foldback resistor
xrlim7 limit_r7 limit_in GND sky130_fd_pr__res_high_po_0p35 l=31.4 $ 256 kohm in all, sets the foldback slope
xmlimi limit_in limit_in limit_on GND sky130_fd_pr__nfet_05v0_nvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ native diode, about 0.3 V
xmlimo limit_ref limit_in limit_on GND sky130_fd_pr__nfet_05v0_nvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.5 times xmlimi
xmlimen limit_on ENR GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cuts the foldback mirror in power-down

* replica and Iq sense
xmps ISENSE gate_p VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=22.5 l=0.75 ad=6.525 as=6.525 pd=45.58 ps=45.58 $ one MPO unit finger, 1:100
xmns ISENSE gate_n GND GND sky130_fd_pr__nfet_g5v0d10v5 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one MNO unit finger, 1:100
xmnt ITRIM gate_n GND GND sky130_fd_pr__nfet_g5v0d10v5 w=12 l=1 m=10 mult=10 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ ten MNO fingers
.ends linamp
