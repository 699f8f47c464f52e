* Buck gate driver
.subckt gatedrv VBAT VCCD GND EN BUCK_EN RAIL_OK COMP LX GP GN GD GDB WELL GC VOUT HSENSE

* shift enables to the battery
xshift_en VCCD VBAT GND EN en_bat en_bat_b lvlshift
xshift_buck VCCD VBAT GND BUCK_EN buck_bat buck_bat_b lvlshift

* bias
xrbias rbias_top nbias GND sky130_fd_pr__res_high_po w=1 l=300 $ about 25 uA at 3.6 V
xmnbias nbias nbias GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long L for mirror accuracy
xmnpbias pbias nbias GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 copy
xmpbias pbias pbias VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PMOS reference, twice W for mobility

* Trip the battery lockout on one NMOS threshold against a divider. The threshold follows the logic's own
* speed, from about 2.2 V at ss_hot to 2.8 V at ss_cold.
* Short the bottom resistor while the battery is low, so the tap drops once the lockout releases and the
* battery must fall about 120 mV below the rising trip to lock out again.
xruvtop uvtop uvtap GND sky130_fd_pr__res_high_po w=1 l=1373 $ divider of 720 kohm, 5 uA at 3.6 V; ten squares short, for the few mV on the lockout's bias switch
xruvbot uvtap uvbot GND sky130_fd_pr__res_high_po w=1 l=745 $ sets the trip at about 2.5 V at tt
xruvhys uvbot GND GND sky130_fd_pr__res_high_po w=1 l=60 $ about 160 mV of hysteresis
xmnuvhys uvbot uv_ok_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1 kohm against 20 kohm, full gate drive from GND
xmnuv uvdet uvtap uvsrc GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long L, trips near its threshold
xmpuv uvdet pbias VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1.5 uA load
xmn_uvok uv_ok uvdet GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmp_uvok uv_ok uvdet VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for mobility
xmn_uvokb uv_ok_b uv_ok GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmp_uvokb uv_ok_b uv_ok VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for mobility

* combine enables
xmn_enpair0 enpair_s0 en_bat GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked, twice minimum
xmn_enpair1 en_pair_b buck_bat enpair_s0 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked, twice minimum
xmp_enpair0 en_pair_b en_bat VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as an inverter PMOS
xmp_enpair1 en_pair_b buck_bat VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as an inverter PMOS
xmn_enrail0 enrail_s0 RAIL_OK GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked, twice minimum
xmn_enrail1 en_rail_b uv_ok enrail_s0 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked, twice minimum
xmp_enrail0 en_rail_b RAIL_OK VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as an inverter PMOS
xmp_enrail1 en_rail_b uv_ok VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as an inverter PMOS
xmn_enable0 enable en_pair_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmn_enable1 enable en_rail_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmp_enable0 enable_s0 en_pair_b VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked, sized for a balanced edge
xmp_enable1 enable en_rail_b enable_s0 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked, sized for a balanced edge
xmn_disable disable enable GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmp_disable disable enable VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for mobility

* buffer comparator
xmn_compb comp_b COMP compb_s0 GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmp_compb comp_b COMP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for mobility
* Read the comparator as low while disabled. The low side then takes over from the high side as in any cycle,
* and the zero-current detector ends the last cycle.
xmn_comp0 comp_bat comp_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmn_comp1 comp_bat disable GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmp_comp0 comp_s0 comp_b VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked, sized for a balanced edge
xmp_comp1 comp_bat disable comp_s0 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked, sized for a balanced edge

* detect low-side zero current
* Run the zero-current branches at twice the bias, with the trip close to zero. The sense node swings 15 to
* 30 ns after the zero crossing, so the current left grows with the slope. At the bias alone and with the trip
* about 1.3 mV after zero, the low side opened 14 to 17 mA into the reverse current at 0.35 A/us, the steepest
* service slope.
* Read each detector's sense node with a scaled copy of its reference branch, not with a logic inverter. The
* sense branch then trips at the reference's own drain voltages, so neither the stage's finite gain nor the
* battery level moves the trip. An inverter at half the battery put up to 6 mV of offset on LX at 4.2 V.
xmnzref zref zref GND GND sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ reference diode of xmnzsense, 80 um2 against mismatch
xmpzref zref pbias VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ about 50 uA, twice the W/L of xmpbias at twice its area against mismatch
xmnzsense zsense zref LX GND sky130_fd_pr__nfet_g5v0d10v5 w=40.2 l=2 ad=11.658 as=11.658 pd=80.98 ps=80.98 $ 0.5 % wider than xmnzref, trips with LX about 0.3 mV above GND at tt
xmpzload zsense pbias VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as xmpzref

* Hold the detector output low while the low side is open. It then starts from the right state when the
* low side closes, instead of slewing down from VBAT on a few microamps.
xmnzclamp zsense gn_low GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overrides the 50 uA load
* Keep it low through the blanking as well. Released with the low side's edge, zsense rose past zref for about
* 4 ns while zref recovered from LX's fall, and the replica reader takes that for a zero crossing.
xmnzhold zsense blank1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmnzclamp
xmn_zpos_b zpos_b zsense GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ W/L of an eighth of xmnzref, so it trips with zsense near zref; short L loads zsense least
xmp_zpos_b zpos_b pbias VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ an eighth of xmpzref, about 6 uA
* Reset the reader while the detector is blanked. Its few-uA pull-up alone is slow to bring zpos_b back after
* a stop, and the next low-side interval can begin within the shortest high-side period.
xmp_zreset zpos_b blank2 VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, overrides the 6 uA reader at once
xmn_zpos zpos zpos_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmp_zpos zpos zpos_b VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for mobility

* detect high-side reverse current
* Put both devices of the sense pair in the high side's switched well. A sense well of its own at VBAT
* forward-biases the sense source whenever LX is above VBAT, and a switched well on the sense device alone
* hides the reverse current by its body effect. With both in one well the body effect is common to the pair.
* Offset the trip a few mV above VBAT. Tripping at VBAT itself opened MPH on a positive current of a few mA
* with VOUT just below VBAT, and MPH then chattered at 25 MHz.
xmprref rref rref VBAT WELL sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ reference diode of xmprsense, 80 um2 for a 1.7 mV trip sigma
xmnrref rref nbias GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 25 uA, as mnrload
xmprsense rsense rref LX WELL sky130_fd_pr__pfet_g5v0d10v5 w=38.5 l=2 ad=11.165 as=11.165 pd=77.58 ps=77.58 $ 3.75 % narrower than xmprref, trips with LX a few mV above VBAT; more offset leaves more residual current at the stop
xmnrload rsense nbias GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 25 uA, long L for gain
xmn_rpos_b rpos_b nbias GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ an eighth of xmnrload, about 3 uA
xmp_rpos_b rpos_b rsense VBAT WELL sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ W/L of an eighth of xmprref, so it trips with rsense near rref; short L loads rsense least
xmn_rpos rpos rpos_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmp_rpos rpos rpos_b VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for mobility

* sense switch gates
xmn_gp_low gp_low GP GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak pull-down, trips only as the high side turns off
xmp_gp_low gp_low GP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ strong, holds gp_low high until GP nears the high side's threshold
xmn_gn_low gn_low GN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ strong, holds gn_low low until GN nears the low side's threshold
xmp_gn_low gn_low GN VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak pull-up, trips only as the low side turns off
xmn_gn_high gn_high gn_low GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmp_gn_high gn_high gn_low VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for mobility

* Blank the zero-current detector for about 7 ns (ff_cold) after the low side closes, because at light load LX
* may still be falling when the gate rises.
* Time the blanking from the bias current, not from gate delays. When MNL closes on a few mA, it pulls LX down
* from the battery itself, the edge couples into zref through xmnzsense, and zsense rises past zref for about
* 4 ns. Two long-L inverters gave only 2 ns at ff_cold, and the replica reader then opened the low side.
xmn_blank1 blank1 gn_high blank_s0 GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, the source below sets the edge
xmn_blanks blank_s0 nbias GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of xmnbias, about 12 uA into blank2's gates
xmp_blank1 blank1 gn_high VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long L, blanks again within a few ns of the low side opening
xmn_blank2 blank2 blank1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L for a few ns of blanking
xmp_blank2 blank2 blank1 VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for mobility
xmn_zset0 zset_s0 blank2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked, twice minimum
xmn_zset1 zset_b zpos zset_s0 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked, twice minimum
xmp_zset0 zset_b blank2 VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as an inverter PMOS
xmp_zset1 zset_b zpos VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as an inverter PMOS
xmn_zset zset zset_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmp_zset zset zset_b VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for mobility

* hold the low side open until the next high-side request
xmn_lowblock_b0 low_block_b zset GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmn_lowblock_b2 low_block_b low_block GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmp_lowblock_b0 lowblock_b_s0 zset VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked, sized for a balanced edge
xmp_lowblock_b2 low_block_b low_block lowblock_b_s0 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked, sized for a balanced edge
xmn_lowblock0 low_block comp_bat GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmn_lowblock1 low_block low_block_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmp_lowblock0 lowblock_s0 comp_bat VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked, sized for a balanced edge
xmp_lowblock1 low_block low_block_b lowblock_s0 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked, sized for a balanced edge

* requests
* A disable holds the low side open only once the damping switch has closed, that is once both switches have
* been open for longer than the dead time. Within a cycle it leaves the low side to the zero-current detector.
xmn_lowreq0 low_req comp_bat GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmn_lowreq1 low_req low_block GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmn_lowreq2 low_req disable lowreq_n2 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked, twice minimum
xmn_lowreq3 lowreq_n2 GD GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked, twice minimum
xmp_lowreq0 lowreq_s0 comp_bat VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ stacked, sized for a balanced edge
xmp_lowreq1 lowreq_s1 low_block lowreq_s0 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ stacked, sized for a balanced edge
xmp_lowreq2 low_req disable lowreq_s1 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ third in the stack, as xmp_lowreq0
xmp_lowreq3 low_req GD lowreq_s1 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ third in the stack, as xmp_lowreq0
* Hold the high side open after a reverse-current stop until the request ends, or until the detector has been
* clear for about 200 ns. Without the hold MPH closed again as soon as LX rang below VBAT, and the reverse current
* built up again every few hundred ns. Without the timed release the buck stayed off after VOUT fell below VBAT
* while the linear stage still sourced the load.
xmp_rclear0 rclear_s0 rpos VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, open while the detector trips
xmp_rclear1 rclear pbias rclear_s0 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ an eighth of xmpbias, about 3 uA, so the release follows the bias rather than the corner's threshold
xmn_rclear rclear rpos GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic, empties the capacitor at once
xcrclear rclear GND sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ about 0.3 pF, sets the release with the pull-up
xmn_rclear_b rclear_b rclear GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L, slow input edge
xmp_rclear_b rclear_b rclear VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for mobility
xmn_rclear_ok rclear_ok rclear_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmp_rclear_ok rclear_ok rclear_b VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for mobility
xmn_highblock_b0 high_block_b rpos GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmn_highblock_b1 high_block_b high_block GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmp_highblock_b0 highblock_b_s0 rpos VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked, sized for a balanced edge
xmp_highblock_b1 high_block_b high_block highblock_b_s0 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked, sized for a balanced edge
xmn_highblock0 high_block comp_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmn_highblock1 high_block high_block_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmn_highblock2 high_block rclear_ok GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmp_highblock0 highblock_s0 comp_b VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ stacked, sized for a balanced edge
xmp_highblock2 highblock_s1 rclear_ok highblock_s0 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ stacked, sized for a balanced edge
xmp_highblock1 high_block high_block_b highblock_s1 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ stacked, sized for a balanced edge
xmn_highreq0 high_req comp_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmn_highreq1 high_req high_block GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmn_highreq2 high_req disable GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmp_highreq0 highreq_s0 comp_b VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ stacked, sized for a balanced edge
xmp_highreq1 highreq_s1 high_block highreq_s0 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ stacked, sized for a balanced edge
xmp_highreq2 high_req disable highreq_s1 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ stacked, sized for a balanced edge
xmn_lowreq_b low_req_b low_req GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmp_lowreq_b low_req_b low_req VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for mobility

* non-overlap
xmn_highon0 highon_s0 high_req GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked, twice minimum
xmn_highon1 high_on_b gn_low highon_s0 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked, twice minimum
xmp_highon0 high_on_b high_req VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as an inverter PMOS
xmp_highon1 high_on_b gn_low VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as an inverter PMOS
xmn_lowon0 low_on low_req_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmn_lowon1 low_on gp_low GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmp_lowon0 lowon_s0 low_req_b VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked, sized for a balanced edge
xmp_lowon1 low_on gp_low lowon_s0 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked, sized for a balanced edge

* delay turn-on for dead time
* Keep these at L = 1.5 um. At 2 um the dead time reached 4.9 ns at ss_hot against its 5 ns limit.
xmn_gpdly1 gp_delay1 high_on_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L, sets about half the dead time
xmp_gpdly1 gp_delay1 high_on_b VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for mobility
xmn_gpdly2 gp_delay2 gp_delay1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L, sets about half the dead time
xmp_gpdly2 gp_delay2 gp_delay1 VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for mobility
xmn_gndly1 gn_delay1 low_on GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L, sets about half the dead time
xmp_gndly1 gn_delay1 low_on VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for mobility
xmn_gndly2 gn_delay2 gn_delay1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L, sets about half the dead time
xmp_gndly2 gn_delay2 gn_delay1 VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for mobility

* drive high side
* Return the last stage to the switched well, so GP's off level is max(VBAT, LX) and MPH stays off with LX
* above VBAT, the battery flat or unpowered included.
xmn_gp1 gp1 gp_delay2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ first taper stage, twice minimum
xmp_gp1 gp1 gp_delay2 VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS for mobility
xmn_gp2 gp2 gp1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ taper step of four
xmp_gp2 gp2 gp1 VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twice the NMOS for mobility
xmn_gp3 gp3 gp2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=3 ad=8.7 as=8.7 pd=30.87 ps=30.87 $ taper step of about four
xmp_gp3 gp3 gp2 VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 nf=3 ad=17.4 as=17.4 pd=60.87 ps=60.87 $ twice the NMOS for mobility
xmn_gp4 GP gp3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=29 as=29 pd=102.9 ps=102.9 $ about 2 ns edges on the high-side gate
xmp_gp4 GP gp3 WELL WELL sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=58 as=58 pd=202.9 ps=202.9 $ twice the NMOS for mobility

* drive low side
xmn_gn1 gn1 gn_delay2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmp_gn1 gn1 gn_delay2 VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for mobility
xmn_gn2 gn2 gn1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ taper step of four
xmp_gn2 gn2 gn1 VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the NMOS for mobility
xmn_gn3 gn3 gn2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ taper step of about four
xmp_gn3 gn3 gn2 VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ twice the NMOS for mobility
xmn_gn4 GN gn3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=5 ad=14.5 as=14.5 pd=51.45 ps=51.45 $ about 2 ns edges on the low-side gate
xmp_gn4 GN gn3 VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=5 ad=29 as=29 pd=101.45 ps=101.45 $ twice the NMOS for mobility

* close damping switch while both are open
* Delay its closing by about 20 ns with a weak pull-up into a MIM capacitor, and open it at once. Closed
* during the dead time, it passes LX edges into VOUT as 80 mV spikes.
xmn_damp0 damp gp_low GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmn_damp1 damp gn_high GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmp_damp0 damp_s0 gp_low VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak, long L for the delay
xmp_damp1 damp gn_high damp_s0 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak, long L for the delay
* Close it at once after a zero-current or reverse-current stop, where LX would ring for the whole delay.
* Take the reverse-current term from the latch, not from the detector. The detector can trip for a few ns
* while GP rises and draws the switched well down, and the damping switch then closed in the dead time and put
* 60 to 90 mV steps on VOUT.
xmn_hold_b high_hold_b high_block GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmp_hold_b high_hold_b high_block VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for mobility
xmp_dampz0 dampz_s0 low_block_b VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked, closes the damping switch within a few ns
xmp_dampz1 dampz_s1 gn_high dampz_s0 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked, closes the damping switch within a few ns
xmp_dampz2 damp gp_low dampz_s1 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked, closes the damping switch within a few ns
xmp_damph0 damph_s0 high_hold_b VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked, closes the damping switch within a few ns
xmp_damph1 damph_s1 gn_high damph_s0 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked, closes the damping switch within a few ns
xmp_damph2 damp gp_low damph_s1 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked, closes the damping switch within a few ns
xcdamp damp GND sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 130 fF, about 20 ns with the pull-up at tt
xmn_gdb GDB damp GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the 40 um damping PMOS
xmp_gdb GDB damp VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the NMOS for mobility
xmn_gd GD GDB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the 20 um damping NMOS
xmp_gd GD GDB VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the NMOS for mobility

* drive clamp after a reverse-current stop
* Close the clamp only once GP has risen past about half the battery, so MPH hands the residual current over
* to it. Closing it with MPH still on pulled VOUT down through the clamp and MPH into the battery. Take the
* low-side term from the first delay stage, so the clamp opens two stages before MNL can close.
xmn_clamp0 clamp_s0 high_block GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked three high, four times minimum
xmn_clamp1 clamp_s1 GP clamp_s0 GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked three high, four times minimum
xmn_clamp2 clamp_b gn_delay1 clamp_s1 GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked three high, four times minimum
xmp_clamp0 clamp_b high_block VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=7.58 ps=7.58 $ as an inverter PMOS
xmp_clamp1 clamp_b GP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=7.58 ps=7.58 $ as an inverter PMOS
xmp_clamp2 clamp_b gn_delay1 VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=7.58 ps=7.58 $ as an inverter PMOS
xmn_gc2 gc2 clamp_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ taper step of about four
xmp_gc2 gc2 clamp_b VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twice the NMOS for mobility
* Return the last stage to VBAT, not to the switched well. GP's rising edge draws the well down while LX sits at
* VBAT, and a clamp gate on the well then closed the clamp with MPH still on. A clamp that leaks with LX more
* than a threshold above VBAT only helps.
xmn_gc3 GC gc2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=3 ad=8.7 as=8.7 pd=30.87 ps=30.87 $ holds GC against LX edges coupled through the clamp's gate overlap
xmp_gc3 GC gc2 VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 nf=3 ad=17.4 as=17.4 pd=60.87 ps=60.87 $ twice the NMOS for mobility

* gate the comparator buffer
* Read the comparator as low while the peak limit holds, while the output is far below its range, or while
* disabled. The last also keeps the buffer from drawing current on a comparator left floating in standby.
xmn_comprun compb_s0 run GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, so the stack adds little to the comparator's edge
xmp_comprun comp_b run VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmp_compb
xmn_run0 run ilim GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmn_run1 run idle GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmn_run2 run disable GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmp_run0 run_s0 ilim VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ stacked three high
xmp_run1 run_s1 idle run_s0 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ stacked three high
xmp_run2 run disable run_s1 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ stacked three high

* cut the bias and the lockout divider in standby
* Sleep only once EN is low and the damping switch has closed, that is once the zero-current detector has ended
* the last cycle; the detector needs the bias until then. A closed damping switch then holds the low side open
* through the disable with no bias at all.
xmn_sleep0 sleep en_bat GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmn_sleep1 sleep GDB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmp_sleep0 sleep_s0 en_bat VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked, sized for a balanced edge
xmp_sleep1 sleep GDB sleep_s0 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked, sized for a balanced edge
xmn_awake awake sleep GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmp_awake awake sleep VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for mobility
* End the low side's last interval about 0.5 us after EN falls, as a zero-current stop would. With the linear
* stage off, the load drains VOUT and the inductor together, so the current dies out without ever reversing, and
* the detector left MNL closed and the bias running. Time it from the limit reference, which spreads least.
xmp_dtimer_reset dtimer en_bat_b VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds the timer full while EN is high
xmn_dtimer dtimer lim_n GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a sixteenth of xmnlimd, about 1.2 uA
xcdtimer dtimer GND sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ about 0.25 pF, about 0.5 us to half the battery at tt
xmn_dtimer_off dtimer sleep GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds the timer expired asleep
xmn_expire expire dtimer GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L, slow input edge
xmp_expire expire dtimer VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for mobility
xmn_lowblock_exp low_block_b expire GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, sets the low side's block as xmn_lowblock_b0 does
* Cut the divider at its top and hold the lockout tripped, so on waking the enable waits for the lockout. The
* lockout's pull-down runs through a switch on the bias, so it cannot release before the bias is back.
xmpbias_en rbias_top sleep VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1 kohm, 1 % of the bias resistor
xmnbias_off nbias sleep GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, only holds the mirror gates
xmpbias_off pbias awake VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, only holds the mirror gates
xmpuv_en uvtop sleep VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1 kohm against 720 kohm
xmnuv_bias uvsrc nbias GND GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide, about 4 mV in triode at the 1.5 uA load; the divider makes up for it
xmpuv_off uvdet awake VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds the lockout tripped in standby

* peak limit reference
* Set the limit's current by a threshold over a resistor, not by the battery over one. The battery and the
* resistor corner together spread the main bias 2.4:1 over the corners, more than the limit's 2:1 window.
xrlim lim_x GND GND sky130_fd_pr__res_high_po w=1 l=176 $ about 57 kohm, 20 uA at one threshold
xmnlim1 lim_y lim_x GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ its threshold sets the reference
xmnlim2 lim_z lim_y lim_x GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice xmnlim1, holds its threshold across the resistor
xmplimz lim_z lim_z VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long L, mirror diode
xmplimy lim_y lim_z VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 copy into xmnlim1
* Feed the sinks from a diode of their own. Hung on the reference's own node, their gates and the sense node's
* swing set the loop ringing at about 30 MHz.
xmplimo lim_n lim_z VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 copy of the reference
xmnlimd lim_n lim_n GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmnlim1, diode of every limit sink
xclim lim_n GND sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 0.2 pF, holds the sinks' gates against the sense node's swing
* start the reference, then stand aside once the resistor carries current
xmplim_up lim_st lim_off VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrowest and longest, under 2 uA while awake
xmnlim_dn lim_st lim_x GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmnlim1, beats the pull-up tenfold once running
xmnlim_st lim_z lim_st lim_x GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, only has to start the loop
xmplim_off lim_z lim_on VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds the mirror off in standby and lockout
xmnlim_offy lim_y lim_off GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmnlim_offn lim_n lim_off GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmnlim_offs lim_st lim_off GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic

* compare the high side against its sense finger
* The finger carries the reference, and LX falls below HSENSE once the inductor current exceeds 840 times the
* finger's current, since the finger is one of MPH's 840. The pair is common-gate in the switched well, as the
* reverse-current detector's. While the high side is open the sinks pull HSENSE to GND and the reader is off.
xmnlims HSENSE lim_n GND GND sky130_fd_pr__nfet_g5v0d10v5 w=88 l=1 nf=4 ad=25.52 as=25.52 pd=89.16 ps=89.16 $ 22 times xmnlimd, most of the finger's current
xmplref limref limref HSENSE WELL sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reference diode of xmplsense
xmnlref limref lim_n GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmnlimd
xmplsense limsense limref LX WELL sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xmplref
xmnlsense limsense lim_n GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmnlimd
xmpl_hit lim_hit limsense HSENSE WELL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of xmplref, so it trips with limsense near limref
xmnl_hit lim_hit lim_n GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of xmnlimd, pulls the reader down within the blanking

* Blank the limit after the high side closes, until LX has risen from the low side or the output. Time it from
* the limit reference, whose spread the battery partly cancels in the capacitor's swing to half the battery.
* Read the high side's own gate, not gp_low: a load on gp_low lengthened the dead time by 0.07 ns.
xmn_hb1 hblank GP GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets the blanking as the high side opens
xmp_hb1 hblank GP hb_s0 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, the source above sets the edge
xmp_hbs hb_s0 lim_z VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of xmplimz, about 10 uA
xchb hblank GND sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ about 75 fF, about 13 ns at tt
xmn_hb2 hblank_b hblank GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmp_hb2 hblank_b hblank VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for mobility
xmn_armed armed hblank_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmp_armed armed hblank_b VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for mobility

* Latch the limit, and clear it on the zero-current stop that ends the low side's interval or on a disable.
* ilim reads the comparator as low, so MNL takes the current after the dead time as on any falling request.
xmn_lset0 lset_s0 armed GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked, twice minimum
xmn_lset1 set_b lim_hit lset_s0 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked, twice minimum
xmp_lset0 set_b armed VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as an inverter PMOS
xmp_lset1 set_b lim_hit VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as an inverter PMOS
xmn_lclr0 clear_b low_block GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmn_lclr1 clear_b disable GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmp_lclr0 lclr_s0 low_block VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked, sized for a balanced edge
xmp_lclr1 clear_b disable lclr_s0 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked, sized for a balanced edge
xmn_ilim0 ilim_s0 set_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked, twice minimum
xmn_ilim1 ilim ilim_b ilim_s0 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked, twice minimum
xmp_ilim0 ilim set_b VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as an inverter PMOS
xmp_ilim1 ilim ilim_b VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as an inverter PMOS
xmn_ilimb0 ilimb_s0 clear_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked, twice minimum
xmn_ilimb1 ilim_b ilim ilimb_s0 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked, twice minimum
xmp_ilimb0 ilim_b clear_b VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as an inverter PMOS
xmp_ilimb1 ilim_b ilim VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as an inverter PMOS

* Idle the buck while the output is below about one threshold, far under the envelope's range. A short of the
* output then finds the high side open, and the inductor holds no more than it carried when the short began.
xmnvo vout_low VOUT GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trips near its threshold
xmpvo vout_low pbias VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1.5 uA load, as xmpuv
xmn_voutok vout_ok vout_low GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmp_voutok vout_ok vout_low VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for mobility
xmn_idle idle vout_ok GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmp_idle idle vout_ok VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for mobility

* Tie the nodes that float with the bias off in standby. The reverse-current pair is held off from both ends,
* since a sense drain held high with its gate low would conduct from the tie into LX.
xmprref_off rref awake VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds the pair's gates at VBAT
xmnrsense_off rsense sleep GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, reads as no reverse current
xmprclear_off rclear awake VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, reads as the detector long clear
xmnhsense_off HSENSE sleep GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmplref_off limref awake VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds the limit pair's gates at VBAT
xmnlsense_off limsense sleep GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmnlhit_off lim_hit sleep GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmnvo_off vout_low sleep GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, reads as the output in range

* Stop the limit reference in the battery lockout as well as in standby. The buck cannot run there, and the
* reference would otherwise draw about 20 uA from a battery that is already low. Its blanking stays unarmed while
* the reference is off, so the limit cannot trip before it restarts.
xmn_limon0 lim_on sleep GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmn_limon1 lim_on uv_ok_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmp_limon0 limon_s0 sleep VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked, sized for a balanced edge
xmp_limon1 lim_on uv_ok_b limon_s0 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked, sized for a balanced edge
xmn_limoff lim_off lim_on GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmp_limoff lim_off lim_on VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for mobility

.ends gatedrv
