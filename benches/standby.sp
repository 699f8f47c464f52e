* Sante standby draw with EN low
.include ../cells/sante.sp
.include rig.sp
.include rail.sp

* EN falling from a running macro, buck enabled
* IREF is fed from its own source into the pin and returns to GND, so no supply pin carries it.
.param en_to=0 t_en=0.3u t_from=2u
vbuck buck_s 0 dc {vccd}
rbuck buck_s buck_en 1k

* envelope at 2.5 V, 50 Ohm load
venv env_s 0 dc 2.5
renvr env_s env {renv}
rl vout 0 {rload}
rkelvin vout vsense 10m

.ic v(vout)=2.5
.tran 1n 3.5u

* one whole ripple period of the rail after the nodes settle
.meas tran ibat_ua avg par('i(vbatpin)*1e6') from={t_from} to={t_from+1/fripple}
.meas tran irail_ua avg par('-i(vrail)*1e6') from={t_from} to={t_from+1/fripple}
.meas tran iccd_ua avg par('-i(vccdsrc)*1e6') from={t_from} to={t_from+1/fripple}

.control
run
.endc

.include end.inc
.end
