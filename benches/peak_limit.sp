* Peak current limit of the buck
.include ../cells/gatedrv.sp
.include ../cells/pswitch.sp
.include ../cells/lvlshift.sp
.param vdd=5.0 vbat=3.6 vccd=1.8
.param t_end=11.5u t_short=1.5u vout_low=1.5 vout_short=0.05
.csparam t_end={t_end} t_short={t_short} vout_short={vout_short}

* battery through its wiring
vbatsrc vbats 0 dc {vbat}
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

* Hold the comparator high throughout, as the replica does with the linear stage at its source limit.
vcomp comp_s 0 pwl 0 0 0.3u 0 0.302u {vdd}
rcomp comp_s comp 1k
cw_comp comp 0 0.1p $ wire estimate, comparator to the driver

* Give the inductor its DC resistance alone, so nothing but the switches and the output drains it.
lbuck lx lr 10u
rind lr vout 0.15
cw_lx lx 0 1p $ wire estimate, switch node to the pad

* output held at the foot of the envelope by the linear stage
vvout vout_s sweep_s dc {vout_low}
vsweep sweep_s 0 pwl 0 0 1 0
rvout vout_s vout 1
cw_vout vout 0 2p $ wire estimate, output bus

xdrv vbat vccd 0 en buck_en rail_ok comp lx gp gn gd gdb well gc vout hsense gatedrv
xsw vbat 0 lx vout gp gn gd gdb well gc hsense pswitch

.control
tran 1n $&t_end

* blanking, from the high side's gate crossing mid-battery to the limit being armed
meas tran vbat_on find v(vbat) at=0.3u
let mid = vbat_on / 2
set vmid = $&mid
meas tran blank trig v(gp) val=$&mid fall=1 td=0.3u targ v(xdrv.armed) val=$&mid rise=1 td=0.3u
let blank_ns = blank * 1e9
echo "blank_ns = $&blank_ns"

* Read the inductor's peak at the first limit stop and again once the zero-current stop has re-armed it.
meas tran t_stop1 when v(xdrv.ilim)=$&mid rise=1
meas tran t_clear1 when v(xdrv.ilim)=$&mid fall=1
meas tran t_stop2 when v(xdrv.ilim)=$&mid rise=2
let t_after1 = t_stop1 + 0.2u
let t_after2 = t_stop2 + 0.2u
meas tran ilim_first max i(lbuck) from=0 to=$&t_after1
meas tran ilim_again max i(lbuck) from=$&t_clear1 to=$&t_after2
echo "ilim_a = $&ilim_first"
echo "ilim_a = $&ilim_again"

* LX while the low side holds the limit's current, from 20 ns after the stop, past the dead time's own step
* through MNL's body diode
let t_held = t_stop1 + 20n
meas tran lx_held_min_v min v(lx) from=$&t_held to=$&t_clear1
echo "lx_held_min_v = $&lx_held_min_v"

* output near 0 V: the buck idles, so the inductor gains nothing
alter vvout dc = $&vout_short
tran 1n $&t_short
meas tran ilim_short_a max i(lbuck)
let ilim_short_ma = ilim_short_a * 1000
echo "ilim_short_ma = $&ilim_short_ma"

* output swept up from 0 V at 0.5 V/us: the level at which the buck stops idling
alter vvout dc = 0
alter @vsweep[pwl] = [ 0 0 4u 2 ]
tran 1n 4u
meas tran idle_release_v find v(vout) when v(xdrv.idle)=$vmid fall=1
echo "idle_release_v = $&idle_release_v"
.endc
.include end.inc
.end
