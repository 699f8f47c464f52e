* Gate driver and power switches with LX driven through a source
.include ../cells/gatedrv.sp
.include ../cells/pswitch.sp
.include ../cells/lvlshift.sp
.param vdd=5.0 vbat=3.6 vccd=1.8

* battery through its wiring
.param t_end=5.8u
.csparam t_end={t_end} comp_mid={vdd/2}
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

* comparator output as hyscomp drives it, through about its output resistance
vcomp comp_s 0 pwl 0 0 0.5u 0 0.502u {vdd} 1.2u {vdd} 1.202u 0 1.7u 0 1.702u {vdd} 1.9u {vdd} 1.902u 0
+ 3u 0 3.002u {vdd} 4.6u {vdd} 4.602u 0 5u 0 5.002u {vdd} 5.2u {vdd} 5.202u 0
rcomp comp_s comp 1k
cw_comp comp 0 0.1p $ wire estimate, comparator to the driver

* LX through 10 ohm: high-side on resistance, low-side on resistance, then a zero-current ramp of 0.15 A/us
* with the low side on, a reverse-current ramp of 0.1 A/us up to 100 mA with the high side on, LX 0.2 V above
* VOUT through the damping switch once both switches are open, and a last cycle with a zero-current ramp of
* 0.375 A/us
* The ramps bracket the service slopes VOUT/L, 1.5 and 3.5 V over 10 uH. Both count the 10 ohm alone, so the
* low side's own resistance makes them 3 to 7 % gentler.
vlx lx_s 0 pwl 0 2.5 0.5u 2.5 0.52u {vbat-0.6} 1.18u {vbat-0.6} 1.19u -0.5 2.1u -0.5 2.6u 0.25
+ 2.8u 0.25 2.82u {vbat-0.3} 3.1u {vbat-0.3} 4.4u {vbat+1.0} 4.6u {vbat+1.0} 4.62u 2.7
+ 4.98u 2.7 5u {vbat-0.6} 5.18u {vbat-0.6} 5.19u -0.5 5.4u -0.5 5.6u 0.25
rlx lx_s lx 10
cw_lx lx 0 1p $ wire estimate, switch node to the pad

* output held by the linear stage
vvout vout_s 0 dc 2.5
rvout vout_s vout 1
cw_vout vout 0 2p $ wire estimate, output bus

* Feed the driver through its own meters, so its switching energy is read apart from the switches' current.
* The high side's gate driver runs from the switched well, so that supply is metered too.
vdrvmeter vbat vbat_drv dc 0
vwellmeter well well_drv dc 0
xdrv vbat_drv vccd 0 en buck_en rail_ok comp lx gp gn gd gdb well_drv gc vout hsense gatedrv
xsw vbat 0 lx vout gp gn gd gdb well gc hsense pswitch

.control

* switching part at a fine step
tran 0.5n $&t_end

* on resistances
meas tran vlx_high find v(lx) at=1.1u
meas tran vbat_high find v(vbat) at=1.1u
meas tran ilx_high find i(vlx) at=1.1u
let ron_high = (vbat_high - vlx_high) / ilx_high
meas tran vlx_low find v(lx) at=1.6u
meas tran ilx_low find i(vlx) at=1.6u
let ron_low = -vlx_low / ilx_low
echo "ron_high = $&ron_high"
echo "ron_low = $&ron_low"

* dead times, high to low and low to high
let mid = vbat_high / 2
meas tran dead_hl trig v(gp) val=$&mid rise=1 td=1.2u targ v(gn) val=$&mid rise=1 td=1.2u
meas tran dead_lh trig v(gn) val=$&mid fall=1 td=1.7u targ v(gp) val=$&mid fall=1 td=1.7u
let dead_hl_ns = dead_hl * 1e9
let dead_lh_ns = dead_lh * 1e9
echo "dead_ns = $&dead_hl_ns"
echo "dead_ns = $&dead_lh_ns"

* request to the high side's gate, opening from the high side and closing from the low side
meas tran drv_off trig v(comp) val=$&comp_mid fall=1 td=1.1u targ v(gp) val=$&mid rise=1 td=1.1u
meas tran drv_on trig v(comp) val=$&comp_mid rise=1 td=1.6u targ v(gp) val=$&mid fall=1 td=1.6u
let drv_off_ns = drv_off * 1e9
let drv_on_ns = drv_on * 1e9
echo "drv_off_ns = $&drv_off_ns"
echo "drv_on_ns = $&drv_on_ns"

* detector trips: LX where each detector's output crosses mid-rail, and the current left when the low side opens,
* on the gentle ramp
meas tran zcd_lx find v(lx) when v(xdrv.zpos)=$&mid rise=1 td=2.1u
meas tran zcd_i find i(vlx) when v(gn)=$&mid fall=1 td=2.1u
meas tran rcd_lx find v(lx) when v(xdrv.rpos)=$&mid rise=1 td=3.1u
meas tran rcd_vbat find v(vbat) when v(xdrv.rpos)=$&mid rise=1 td=3.1u
let zcd_trip_mv = zcd_lx * 1000
let zcd_left_ma = zcd_i * 1000
let rcd_trip_mv = (rcd_lx - rcd_vbat) * 1000
echo "zcd_trip_mv = $&zcd_trip_mv"
echo "zcd_left_ma = $&zcd_left_ma"
echo "rcd_trip_mv = $&rcd_trip_mv"

* zero-current trip and current left at the steep ramp
meas tran zcd_lx_steep find v(lx) when v(xdrv.zpos)=$&mid rise=1 td=5.4u
meas tran zcd_i_steep find i(vlx) when v(gn)=$&mid fall=1 td=5.4u
let zcd_trip_steep_mv = zcd_lx_steep * 1000
let zcd_left_steep_ma = zcd_i_steep * 1000
echo "zcd_trip_steep_mv = $&zcd_trip_steep_mv"
echo "zcd_left_steep_ma = $&zcd_left_steep_ma"

* driver energy for one whole cycle of both gates (request from 1.7 to 1.9 us), less its standing draw
let drv_power = v(vbat) * i(vdrvmeter) + v(well) * i(vwellmeter)
meas tran drv_standing avg drv_power from=1.3u to=1.65u
meas tran drv_cycle integ drv_power from=1.65u to=2.05u
let esw_nj = (drv_cycle - drv_standing * 0.4e-6) * 1e9
let ibat_standing_ua = drv_standing / vbat_high * 1e6
echo "esw_nj = $&esw_nj"
echo "ibat_standing_ua = $&ibat_standing_ua"

* damping path from LX to VOUT
meas tran vlx_damp find v(lx) at=4.95u
meas tran vout_damp find v(vout) at=4.95u
meas tran ilx_damp find i(vlx) at=4.95u
let damp_kohm = (vlx_damp - vout_damp) / (-ilx_damp) / 1000
echo "damp_kohm = $&damp_kohm"
.endc
.include end.inc
.end
