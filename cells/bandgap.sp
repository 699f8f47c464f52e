* Bandgap reference
.subckt bandgap VRAIL GND ENR VREF

* enable
xmenp enable_b ENR VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
xmenn enable_b ENR GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter

* PNP array, one unit in the centre of eight
xq1 GND GND emit_one sky130_fd_pr__pnp_05v5_W3p40L3p40 $ unit, centre of the 3x3 array
xq8a GND GND emit_eight sky130_fd_pr__pnp_05v5_W3p40L3p40 $ unit, ring of the array
xq8b GND GND emit_eight sky130_fd_pr__pnp_05v5_W3p40L3p40 $ unit, ring of the array
xq8c GND GND emit_eight sky130_fd_pr__pnp_05v5_W3p40L3p40 $ unit, ring of the array
xq8d GND GND emit_eight sky130_fd_pr__pnp_05v5_W3p40L3p40 $ unit, ring of the array
xq8e GND GND emit_eight sky130_fd_pr__pnp_05v5_W3p40L3p40 $ unit, ring of the array
xq8f GND GND emit_eight sky130_fd_pr__pnp_05v5_W3p40L3p40 $ unit, ring of the array
xq8g GND GND emit_eight sky130_fd_pr__pnp_05v5_W3p40L3p40 $ unit, ring of the array
xq8h GND GND emit_eight sky130_fd_pr__pnp_05v5_W3p40L3p40 $ unit, ring of the array

* Build both strings and the PTAT resistor from one unit, so VREF follows their count alone: twenty units above
* each emitter and two across the PNPs' difference, 2 uA in each string.
* unit string
xrone1 VREF one1 GND sky130_fd_pr__res_high_po w=2 l=80 $ unit, 13 kOhm
xrone2 one1 one2 GND sky130_fd_pr__res_high_po w=2 l=80 $ unit, 13 kOhm
xrone3 one2 one3 GND sky130_fd_pr__res_high_po w=2 l=80 $ unit, 13 kOhm
xrone4 one3 one4 GND sky130_fd_pr__res_high_po w=2 l=80 $ unit, 13 kOhm
xrone5 one4 one5 GND sky130_fd_pr__res_high_po w=2 l=80 $ unit, 13 kOhm
xrone6 one5 one6 GND sky130_fd_pr__res_high_po w=2 l=80 $ unit, 13 kOhm
xrone7 one6 one7 GND sky130_fd_pr__res_high_po w=2 l=80 $ unit, 13 kOhm
xrone8 one7 one8 GND sky130_fd_pr__res_high_po w=2 l=80 $ unit, 13 kOhm
xrone9 one8 one9 GND sky130_fd_pr__res_high_po w=2 l=80 $ unit, 13 kOhm
xrone10 one9 one10 GND sky130_fd_pr__res_high_po w=2 l=80 $ unit, 13 kOhm
xrone11 one10 one11 GND sky130_fd_pr__res_high_po w=2 l=80 $ unit, 13 kOhm
xrone12 one11 one12 GND sky130_fd_pr__res_high_po w=2 l=80 $ unit, 13 kOhm
xrone13 one12 one13 GND sky130_fd_pr__res_high_po w=2 l=80 $ unit, 13 kOhm
xrone14 one13 one14 GND sky130_fd_pr__res_high_po w=2 l=80 $ unit, 13 kOhm
xrone15 one14 one15 GND sky130_fd_pr__res_high_po w=2 l=80 $ unit, 13 kOhm
xrone16 one15 one16 GND sky130_fd_pr__res_high_po w=2 l=80 $ unit, 13 kOhm
xrone17 one16 one17 GND sky130_fd_pr__res_high_po w=2 l=80 $ unit, 13 kOhm
xrone18 one17 one18 GND sky130_fd_pr__res_high_po w=2 l=80 $ unit, 13 kOhm
xrone19 one18 one19 GND sky130_fd_pr__res_high_po w=2 l=80 $ unit, 13 kOhm
xrone20 one19 emit_one GND sky130_fd_pr__res_high_po w=2 l=80 $ unit, 13 kOhm
* eight string
xreight1 VREF eight1 GND sky130_fd_pr__res_high_po w=2 l=80 $ unit, 13 kOhm
xreight2 eight1 eight2 GND sky130_fd_pr__res_high_po w=2 l=80 $ unit, 13 kOhm
xreight3 eight2 eight3 GND sky130_fd_pr__res_high_po w=2 l=80 $ unit, 13 kOhm
xreight4 eight3 eight4 GND sky130_fd_pr__res_high_po w=2 l=80 $ unit, 13 kOhm
xreight5 eight4 eight5 GND sky130_fd_pr__res_high_po w=2 l=80 $ unit, 13 kOhm
xreight6 eight5 eight6 GND sky130_fd_pr__res_high_po w=2 l=80 $ unit, 13 kOhm
xreight7 eight6 eight7 GND sky130_fd_pr__res_high_po w=2 l=80 $ unit, 13 kOhm
xreight8 eight7 eight8 GND sky130_fd_pr__res_high_po w=2 l=80 $ unit, 13 kOhm
xreight9 eight8 eight9 GND sky130_fd_pr__res_high_po w=2 l=80 $ unit, 13 kOhm
xreight10 eight9 eight10 GND sky130_fd_pr__res_high_po w=2 l=80 $ unit, 13 kOhm
xreight11 eight10 eight11 GND sky130_fd_pr__res_high_po w=2 l=80 $ unit, 13 kOhm
xreight12 eight11 eight12 GND sky130_fd_pr__res_high_po w=2 l=80 $ unit, 13 kOhm
xreight13 eight12 eight13 GND sky130_fd_pr__res_high_po w=2 l=80 $ unit, 13 kOhm
xreight14 eight13 eight14 GND sky130_fd_pr__res_high_po w=2 l=80 $ unit, 13 kOhm
xreight15 eight14 eight15 GND sky130_fd_pr__res_high_po w=2 l=80 $ unit, 13 kOhm
xreight16 eight15 eight16 GND sky130_fd_pr__res_high_po w=2 l=80 $ unit, 13 kOhm
xreight17 eight16 eight17 GND sky130_fd_pr__res_high_po w=2 l=80 $ unit, 13 kOhm
xreight18 eight17 eight18 GND sky130_fd_pr__res_high_po w=2 l=80 $ unit, 13 kOhm
xreight19 eight18 eight19 GND sky130_fd_pr__res_high_po w=2 l=80 $ unit, 13 kOhm
xreight20 eight19 sense_eight GND sky130_fd_pr__res_high_po w=2 l=80 $ unit, 13 kOhm
* PTAT resistor
xrptat1 sense_eight ptat1 GND sky130_fd_pr__res_high_po w=2 l=80 $ unit, 13 kOhm
xrptat2 ptat1 emit_eight GND sky130_fd_pr__res_high_po w=2 l=80 $ unit, 13 kOhm

* error amplifier
* Take the pair as natives, whose threshold sits near zero, so their sources stay above the tail's saturation with the
* inputs one PNP drop above ground, 0.45 V at 125 C. Their threshold mismatch is also half that of the 5 V devices.
xminp drive emit_one amp_tail GND sky130_fd_pr__nfet_05v0_nvt w=40 l=20 m=4 mult=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ large area, its offset gains elevenfold into VREF
xminn amp_mirror sense_eight amp_tail GND sky130_fd_pr__nfet_05v0_nvt w=40 l=20 m=4 mult=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matched to xminp
xmloadm amp_mirror amp_mirror load_mirror VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, low gm against the pair, small gate for a fast mirror
xmloadms load_mirror amp_mirror VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmloadm
xmloadd drive amp_mirror load_drive VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xmloadm
xmloadds load_drive amp_mirror VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xmloadms
xmtail amp_tail tail_bias GND GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 uA, weak inversion for a low saturation voltage

* dominant pole
xcc VRAIL drive sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 2.5 pF, holds the output's gate to the rail's ripple

* output and tail bias
xmout VREF drive VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 uA into both strings, eight times the load's W/L
xmcopy tail_bias drive VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA, a quarter of xmout
xmbias tail_bias tail_bias GND GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to xmtail

* start-up
* Pull the output's gate down until the tail is biased, the only way out of the zero-current state. While the kick
* lasts, also hold VREF near the rail: bias's comparator then reads the rail as low, so RAIL_OK cannot rise on a
* dead or rising VREF, and VREF settles from above.
xmkickp1 kick enable_b kick1 VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ four in series, about 1 uA
xmkickp2 kick1 enable_b kick2 VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmkickp1
xmkickp3 kick2 enable_b kick3 VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmkickp1
xmkickp4 kick3 enable_b VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmkickp1
* Couple the kick to the rail, since the weak pull-up alone lags a fast ramp below 2 V, where bias's comparator
* already works.
xckick VRAIL kick sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, lifts the kick with the rail
xmkickt kick tail_bias GND GND sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ four times xmbias, sinks far more than the pull-up
xmkick drive kick GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the output's gate down
xmkbp kick_b kick VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
xmkbn kick_b kick GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
xmkickr VREF kick_b VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lifts VREF to the rail against both strings

* power down
xmoffd drive ENR VRAIL VRAIL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xmoffk kick enable_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xmofft tail_bias enable_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xmoffr VREF enable_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
.ends bandgap
