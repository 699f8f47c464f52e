* Rail monitor with a slow rail ramp and its ripple
.include ../cells/bandgap.sp
.include ../cells/bias.sp
.param vdd=5.0 iref=10e-6 vripple=0.02 fripple=680e3
.param t_up=2u t_top=142u t_down=282u
* the ramp's times again as vectors, for the edge count below
.csparam t_up={t_up} t_top={t_top}

* rail: fast to 3.6 V, then 10 mV/us up to 5.0 V and back, ripple at the pin
* Start the slow ramp at 3.6 V, because RAIL_OK falls at 3.79 V at ff, 125 C and low resistors.
vramp rail_mean 0 pwl 0 0 {t_up} 3.6 {t_top} 5.0 {t_down} 3.6
vripple rail_src rail_mean sin(0 {vripple} {fripple})
rrail rail_src vrail 0.1
iref 0 iref dc {iref}
ven en 0 dc {vdd}

xbg vrail 0 en vref bandgap
xbias vrail 0 iref en vref ib_lin_out ib_hys_out ib_trim_out rail_ok bias

* output current probes
vib_lin ib_lin ib_lin_out 0
vib_hys ib_hys ib_hys_out 0
vib_trim ib_trim ib_trim_out 0

* next stages: the mirror inputs of linamp, hyscomp and trimcomp
xlin_diode ib_lin ib_lin vrail vrail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ linamp's reference diode
xlin_gates vrail ib_lin vrail vrail sky130_fd_pr__pfet_g5v0d10v5 w=880 l=1 ad=255 as=255 pd=1761 ps=1761 $ gates of linamp's mirrors
xhys_diode ib_hys ib_hys vrail vrail sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ hyscomp's bias diode
xhys_gates vrail ib_hys vrail vrail sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ gates of hyscomp's copies
xtrim_diode ib_trim ib_trim vrail vrail sky130_fd_pr__pfet_g5v0d10v5 w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ trimcomp's bias diode
* RAIL_OK into the enable gates of gatedrv, across the macro
vbat vbat 0 dc 3.6
xok_n ok_n rail_ok 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gatedrv's enable NAND
xok_p ok_n rail_ok vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gatedrv's enable NAND
cw_ok rail_ok 0 0.1p $ wire estimate

.tran 10n {t_down}
.meas tran rail_ok_rise_v find v(rail_mean) when v(rail_ok)=2.2 rise=1 td={t_up}
.meas tran rail_ok_fall_v find v(rail_mean) when v(rail_ok)=2.2 fall=1 td={t_up}
.meas tran rail_ok_hys_mv param='(rail_ok_rise_v-rail_ok_fall_v)*1000'

* output and rail currents at the top of the ramp
.meas tran ib_lin_ua avg par('i(vib_lin)*1e6') from={t_top-10u} to={t_top}
.meas tran ib_hys_ua avg par('i(vib_hys)*1e6') from={t_top-10u} to={t_top}
.meas tran ib_trim_ua avg par('i(vib_trim)*1e6') from={t_top-10u} to={t_top}
.meas tran irail_ua avg par('-i(vramp)*1e6') from={t_top-10u} to={t_top}
.meas tran vref_v avg v(vref) from={t_top-10u} to={t_top}

* count RAIL_OK edges on the slow ramp up
.control
run
let ok = v(rail_ok) gt 2.2
let n = length(ok)
let change = abs(ok[1,n-1] - ok[0,n-2])
let in_ramp = (time[1,n-1] gt t_up) and (time[1,n-1] le t_top)
let ramp_edges = mean(change * in_ramp) * length(change)
echo "ramp_edges = $&ramp_edges"
.endc
.include end.inc
.end
