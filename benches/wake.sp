* Sante waking from standby
.include ../cells/sante.sp
.include rig.sp
.include rail.sp

* EN rising with every supply up and the buck enabled
.param en_from=0 t_en=0.2u
vbuck buck_s 0 dc {vccd}
rbuck buck_s buck_en 1k

* envelope at 2.5 V, 50 Ohm load
venv env_s 0 dc 2.5
renvr env_s env {renv}
rl vout 0 {rload}
rkelvin vout vsense 10m

.tran 1n 5u
.meas tran vout_peak_v max v(vout)

.control
run
let settle_sig = v(vout)
let settle_ref = 2.5
let settle_band = 0.05
let settle_t0 = 0.2u
let settle_hold = 1u
.endc
.include measure/settle.inc

.include end.inc
.end
