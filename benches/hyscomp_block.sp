* Hysteretic comparator thresholds and delay
.include ../cells/hyscomp.sp
.include ../cells/bias.sp
.param vdd=5.0 vbat=3.6 iref=10e-6 vout=2.5

* supplies and bias, hyscomp fed from the bias block as in sante
vrail vrail 0 dc {vdd}
vbat vbat 0 dc {vbat}
iref 0 iref dc {iref}
ren vrail en 1k
xbias vrail 0 iref en 0 ib_lin ib_hys ib_trim rail_ok bias
xlin_diode ib_lin ib_lin vrail vrail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ linamp's reference diode
xtrim_diode ib_trim ib_trim vrail vrail sky130_fd_pr__pfet_g5v0d10v5 w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ trimcomp's bias diode

* output held by the linear stage
vvout vout_s 0 dc {vout}
rvout vout_s vout 1
cw_vout vout 0 2p $ wire estimate, output bus

* Replica current into ISENSE, 10 uA for each mA of the output stage, with about the replica's output resistance.
* Both states hold at zero current, so the triangle starts from -200 uA. It gives both thresholds, then a step
* from zero to 120 uA gives the delay at 2 mA of overdrive.
isense 0 isense_src pwl 0 0 0.5u -200u 4.5u 200u 8.5u -200u 9u 0 10u 0 10.002u 120u 11u 120u
vsense_meter isense_src isense dc 0
rreplica isense vout 100k
cw_isense isense 0 0.2p $ wire estimate, sense line across the macro

xhys vrail 0 isense vout ib_hys en comp hyscomp

* next stage: gatedrv's comparator buffer on the battery
cw_comp comp 0 0.1p $ wire estimate, comparator to the driver
xbuf_n comp_b comp 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gatedrv's xmn_compb
xbuf_p comp_b comp vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gatedrv's xmp_compb

.tran 1n 11u
.meas tran ih_rise find i(vsense_meter) when v(comp)={vdd/2} rise=1 td=0.5u
.meas tran ih_fall find i(vsense_meter) when v(comp)={vdd/2} fall=1 td=0.5u
.meas tran ih_rise_ma param='ih_rise*1e5'
.meas tran ih_fall_ma param='ih_fall*1e5'
.meas tran delay_s trig at=10.001u targ v(comp) val={vdd/2} rise=1 td=10u
.meas tran delay_ns param='delay_s*1e9'

.control
run
.endc
.include end.inc
.end
