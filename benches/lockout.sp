* Battery lockout swept down and up
.include ../cells/gatedrv.sp
.include ../cells/pswitch.sp
.include ../cells/lvlshift.sp
.param vdd=5.0 vbat=3.6 vccd=1.8

* battery through its wiring, swept down to 1.6 V in 24.5 us and up to 3.2 V in 14 us
* Hold the floor below the lockout's lowest fall, 1.76 V at sf and 125 C.
.param t_hold=1u t_floor=25.5u t_end=39.5u
.csparam t_hold={t_hold} t_floor={t_floor} t_end={t_end}
vbatsrc vbats 0 pwl 0 {vbat} {t_hold} {vbat} {t_floor} 1.6 {t_end} 3.2
rbat vbats vbat 0.1
cbat vbat 0 100n
vccdsrc vccd 0 dc {vccd}

* enables at VCCD level and RAIL_OK at rail level through 1 kohm
ven en_s 0 pwl 0 0 0.1u 0 0.101u {vccd}
ren en_s en 1k
vbuck buck_s 0 pwl 0 0 0.1u 0 0.101u {vccd}
rbuck buck_s buck_en 1k
vrailok ok_s 0 dc {vdd}
rrailok ok_s rail_ok 1k

* comparator low, so the zero-current detector opens the low side and both switches stay open
vcomp comp_s 0 dc 0
rcomp comp_s comp 1k
cw_comp comp 0 0.1p $ wire estimate, comparator to the driver

* LX 0.2 V above VOUT through 10 ohm, as after a cycle
vlx lx_s 0 dc 2.7
rlx lx_s lx 10
cw_lx lx 0 1p $ wire estimate, switch node to the pad

* output held by the linear stage
vvout vout_s 0 dc 2.5
rvout vout_s vout 1
cw_vout vout 0 2p $ wire estimate, output bus

xdrv vbat vccd 0 en buck_en rail_ok comp lx gp gn gd gdb well gc vout hsense gatedrv
xsw vbat 0 lx vout gp gn gd gdb well gc hsense pswitch

.control
tran 10n $&t_end 0 10n

* lockout trips, falling and rising
meas tran uvlo_fall_v find v(vbat) when v(xdrv.uv_ok)=1.0 fall=1 td=$&t_hold
meas tran uvlo_rise_v find v(vbat) when v(xdrv.uv_ok)=1.0 rise=1 td=$&t_floor
let uvlo_hys_mv = (uvlo_rise_v - uvlo_fall_v) * 1000
echo "uvlo_fall_v = $&uvlo_fall_v"
echo "uvlo_rise_v = $&uvlo_rise_v"
echo "uvlo_hys_mv = $&uvlo_hys_mv"
.endc
.include end.inc
.end
