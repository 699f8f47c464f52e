* Sante with a flat or deeply discharged battery
.include ../cells/sante.sp
.include rig.sp
.include rail.sp
.param venv=2.5

* buck enabled
vbuck buck_s 0 dc {vccd}
rbuck buck_s buck_en 1k

* envelope held, 50 ohm load
venv env_s 0 dc {venv}
renvr env_s env {renv}
rl vout 0 {rload}
rkelvin vout vsense 10m

.ic v(vout)={venv}
.tran 1n 3u

* two whole ripple periods of the rail
.meas tran ibat_charge_ma avg par('-i(vbatpin)*1000') from=0.059u to=3u
.meas tran irail_ma avg par('-i(vrail)*1000') from=0.059u to=3u
.meas tran vout_v avg v(vout) from=0.059u to=3u

.control
run
.endc
.include end.inc
.end
