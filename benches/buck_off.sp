* Sante buck disabled while the low side carries current
.include ../cells/sante.sp
.include rig.sp
.include rail.sp
.param t_step=3u t_low=100n

* buck enabled after the start
vbuck buck_on 0 pwl 0 0 0.2u 0 0.201u {vccd}

* Disable the buck once the low side has been closed for t_low after the envelope step, counting only while
* GN is high. A fixed time fell after the low side had already opened at ff_cold, so nothing was tested there.
btrig 0 trig i = u(time - {t_step}) * 0.5 * (1 + tanh((v(xdut.gn) - 1.5) / 0.05)) / {t_low}
ctrig trig 0 1
rtrig trig 0 1e12
bbuck buck_s 0 v = v(buck_on) * 0.5 * (1 - tanh((v(trig) - 1) / 0.01))
rbuck buck_s buck_en 1k

* envelope steps from 2.5 to 1.5 V, so the low side closes with the inductor near the load current
venv env_s 0 pwl 0 2.5 {t_step} 2.5 {t_step+5n} 1.5
renvr env_s env {renv}
rl vout 0 {rload}
rkelvin vout vsense 10m

.ic v(vout)=2.5
.tran 1n 4u

.control
run

* inductor current and low-side gate as BUCK_EN falls, then LX's lowest point
meas tran t_off when v(trig)=1 rise=1
meas tran il_off find i(lbuck) when v(trig)=1 rise=1
let il_off_ma = il_off * 1000
echo "il_off_ma = $&il_off_ma"
meas tran gn_off_v find v(xdut.gn) when v(trig)=1 rise=1
meas tran lx_min_v min v(lx) from=$&t_off to=4u
.endc
.include end.inc
.end
