* Sante start-up from the rail, buck enabled from the start
.include ../cells/sante.sp
.include rig.sp

* rail ramping from 0 in 2 us, with its ripple at the pin
vramp vramp 0 pwl 0 0 2u {vdd}
vrail vrail vramp dc 0 sin(0 {vripple} {fripple})

* buck enabled from the start
vbuck buck_s 0 dc {vccd}
rbuck buck_s buck_en 1k

* envelope at 2.5 V, 50 Ohm load
venv env_s 0 dc 2.5
renvr env_s env {renv}
rl vout 0 {rload}
rkelvin vout vsense 10m

.tran 1n 13u
.meas tran vout_peak_v max v(vout)
.meas tran vref_v avg v(xdut.vref) from=12u to=13u

.control
run
let v95 = 0.95 * vecmax(v(vramp))
meas tran t95 when v(vramp)=$&v95 rise=1
let settle_sig = v(vout)
let settle_ref = 2.5
let settle_band = 0.05
let settle_t0 = t95
let settle_hold = 1u
.endc
.include measure/settle.inc

.include end.inc
.end
