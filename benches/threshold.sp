* Hysteretic comparator thresholds through the replica
.include ../cells/lvlshift.sp
.include ../cells/bias.sp
.include ../cells/hyscomp.sp
.include ../cells/trimcomp.sp
.include ../cells/linamp.sp
.param vout=2.5

* apply the supplies and reference
vrail vrail 0 dc {vdd}
vccdsrc vccd 0 dc {vccd}
iref 0 iref dc {iref}

* drive the enable and the mid-scale trim code through source resistance
ven en_s 0 dc {vccd}
ren en_s en 1k
vtest test_s 0 dc 0
rtest test_s test 1k
vt4 trim4_s 0 dc {vccd}
rt4 trim4_s trim4 1k
rt3 0 trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k

* place the linear stage of the macro, its sense outputs loaded by the comparators
xlsen vccd vrail 0 en enr enr_b lvlshift
xbias vrail 0 iref enr 0 ib_lin ib_hys ib_trim rail_ok bias
xlin vrail vccd 0 env vout vout_pin ib_lin enr trim4 trim3 trim2 trim1 trim0 isense itrim 0 linamp
xhys vrail 0 isense vout ib_hys enr comp hyscomp
xtrc vrail vccd 0 itrim ib_trim test trim_cmp trimcomp

* meter the output current, positive when linamp sources it
vout_meter vout_pin vout dc 0

* load the output bus
cw_vout vout 0 2p $ wire estimate, output bus to the pad
cw_isense isense 0 0.2p $ wire estimate, sense line across the macro

* hold the envelope at the level under test
venv env_s 0 dc {vout}
renvr env_s env {renv}

* Take the output current to -18 mA first, so that COMP starts low, then sweep it through each threshold at
* 1 mA/us, from 2 to 18 mA and from -2 to -18 mA, and move fast between. hyscomp decides more slowly as its
* overdrive shrinks, so a faster sweep reads later. At 1 mA/us the readings lie within 0.35 mA of a DC sweep's
* (tt at 2.5 V, ss_hot and ff_cold at 1.5 V), against 1.1 mA at 10 mA/us.
iload vout 0 pwl 0 0 1u -18m 3u 2m 19u 18m 21u -2m 37u -18m

.save v(comp) i(vout_meter)

.tran 20n 37u
.meas tran ih_rise find i(vout_meter) when v(comp)={vdd/2} rise=1 td=1u
.meas tran ih_fall find i(vout_meter) when v(comp)={vdd/2} fall=1 td=19u
.meas tran ih_rise_ma param='ih_rise*1e3'
.meas tran ih_fall_ma param='ih_fall*1e3'

.control
run
.endc
.include end.inc
.end
