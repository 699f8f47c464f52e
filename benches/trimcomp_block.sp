* Trim comparator trip and decision time
.include ../cells/trimcomp.sp
.include ../cells/bias.sp
.include ../cells/lvlshift.sp
.param vdd=5.0 vccd=1.8 iref=10e-6

* supplies and bias, trimcomp fed from the bias block as in sante
vrail vrail 0 dc {vdd}
vccdsrc vccd 0 dc {vccd}
iref 0 iref dc {iref}
ren vrail en 1k
xbias vrail 0 iref en 0 ib_lin ib_hys ib_trim rail_ok bias
xlin_diode ib_lin ib_lin vrail vrail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ linamp's reference diode
xhys_diode ib_hys ib_hys vrail vrail sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ hyscomp's bias diode

* TEST through 1 kohm, raised 4 us before the ramp so that the mirrors settle
vtest test_s 0 pwl 0 0 0.1u 0 0.102u {vccd}
rtest test_s test 1k

* Iq/10 sunk by a copy of linamp's sense device, ten MNO fingers, mirrored from a ramped current. A slow ramp
* from 90 to 110 uA gives the trip, then a step from 85 to 115 uA gives the decision time.
iramp 0 sense_gate pwl 0 90u 4u 90u 24u 110u 25u 85u 28u 85u 28.002u 115u 30u 115u
xmsense_diode sense_gate sense_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=1 m=10 mult=10 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xmnt
xmsense itrim_src sense_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=1 m=10 mult=10 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as linamp's xmnt
vtrim_meter itrim itrim_src dc 0
cw_itrim itrim 0 0.2p $ wire estimate, Iq sense line to trimcomp

xtrc vrail vccd 0 itrim ib_trim test trim_cmp trimcomp

* next stage: the input of trim_ctrl's first flop
xflop_n flop_b trim_cmp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a sky130hd flop input
xflop_p flop_b trim_cmp vccd vccd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ a sky130hd flop input

.tran 2n 30u
.meas tran trip find i(vtrim_meter) when v(trim_cmp)={vccd/2} rise=1 td=4u
.meas tran trip_ua param='trip*1e6'
.meas tran decide_s trig at=28.001u targ v(trim_cmp) val={vccd/2} rise=1 td=28u
.meas tran decide_ns param='decide_s*1e9'

.control
run
.endc
.include end.inc
.end
